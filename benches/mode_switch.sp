* ------------------------------------------------------------------------------
* mode_switch.sp   bias and integrator settling after quiet to fast
* ------------------------------------------------------------------------------
.include ../spice/modulator.spice
.include refs.spice

.param fq=1.28e6 ff=5.12e6 tramp=1u tsw={tramp+0.5/fq+24/fq}

* supplies ramp from 0 V as in the rig
xref  vdda vddd vcm vrefp vrefn ibias refs tramp={tramp}
vinp  inp0  0     pwl(0 0 {tramp} {vdd/2})
rinp  inp0  vinp  100
vinn  inn0  0     pwl(0 0 {tramp} {vdd/2})
rinn  inn0  vinn  100

* 24 quiet clocks, then the fast clock and MODE together
vclkq clkq  0     pulse(0 {vddd} {tramp+0.5/fq} 150p 150p {0.5/fq-150p} {1/fq} 24)
vclkf clk0  clkq  pulse(0 {vddd} {tsw+0.5/ff} 150p 150p {0.5/ff-150p} {1/ff} 81)
rclk  clk0  clk   50
vmode mode0 0     pwl(0 0 {tsw} 0 {tsw+200p} {vddd})
rmode mode0 mode  1k
vrst  rst0  0     pwl(0 0 {tramp+0.25/fq} 0 {tramp+0.25/fq+200p} {vddd})
rrst  rst0  rstn  1k
xdut  vinp vinn vrefp vrefn vcm ibias clk mode rstn bit vdda vddd 0 modulator

.tran 10n 36u 0 2n uic
.save v(clk) v(vcm) v(xdut.vbn) v(xdut.vbp) v(xdut.vcmi) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* A node has settled once it stays within 2 mV of its value over the last
* microsecond; integrator outputs are sampled at the end of each p2.
.control
run
let tsw = 1u + 0.5/1.28e6 + 24/1.28e6
let worst = 0
foreach node xdut.vbn xdut.vbp xdut.vcmi
  meas tran final avg v($node) from=35u to=36u
  let err = abs(v($node) - final)
  let tlast = tsw
  meas tran tlast when err=2m cross=last from=$&tsw to=36u
  if tlast - tsw > worst
    let worst = tlast - tsw
  end
end
let bias_settle_us = worst*1e6

let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
let last1 = 0
let last2 = 0
let ts = tsw + 80/5.12e6 - 2n
meas tran end1 find cm1 at=$&ts
meas tran end2 find cm2 at=$&ts
let k = 1
while k <= 80
  let ts = tsw + k/5.12e6 - 2n
  meas tran c1 find cm1 at=$&ts
  meas tran c2 find cm2 at=$&ts
  if abs(c1 - end1) > 2m
    let last1 = ts - tsw
  end
  if abs(c2 - end2) > 2m
    let last2 = ts - tsw
  end
  let k = k + 1
end
let cm1_settle_us = last1*1e6
let cm2_settle_us = last2*1e6
print bias_settle_us cm1_settle_us cm2_settle_us
.endc
.end
