* ------------------------------------------------------------------------------
* mode_switch.sp   bias and integrator settling after quiet to fast
* ------------------------------------------------------------------------------
.include ../spice/modulator.spice
.include refs.spice

.param fq=1.28e6 ff=5.12e6 tramp=1u nrst=24 tsw={tramp+0.5/fq+28/fq}

* supplies ramp from 0 V as in the rig
xref  vdda vddd vcm vrefp vrefn ibias refs tramp={tramp}
vinp  inp0  0     pwl(0 0 {tramp} {vdd/2})
rinp  inp0  vinp  100
vinn  inn0  0     pwl(0 0 {tramp} {vdd/2})
rinn  inn0  vinn  100

* 28 quiet clocks, the first nrst in reset, then the fast clock and MODE together
vclkq clkq  0     pulse(0 {vddd} {tramp+0.5/fq} 150p 150p {0.5/fq-150p} {1/fq} 28)
vclkf clk0  clkq  pulse(0 {vddd} {tsw+0.5/ff} 150p 150p {0.5/ff-150p} {1/ff} 62)
rclk  clk0  clk   50
vmode mode0 0     pwl(0 0 {tsw} 0 {tsw+200p} {vddd})
rmode mode0 mode  1k
vrst  rst0  0     pwl(0 0 {tramp+(nrst+0.25)/fq} 0 {tramp+(nrst+0.25)/fq+200p} {vddd})
rrst  rst0  rstn  1k
xdut  vinp vinn vrefp vrefn vcm ibias clk mode rstn bit vdda vddd 0 modulator

* A bias bank held in the fast mode from the start gives the settled value
* of each static bias line.
ibref vdda  ibref pwl(0 0 {tramp} 5u)
vhi   hi    0     {vddd}
xbref ibref hi 0 rbp rbpc rbnc rbn rcmi vdda 0 bias

.tran 10n 35.7u 0 2n uic
.save v(clk) v(vcm) v(xdut.vbn) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vcmi)
+ v(rbn) v(rbp) v(rbpc) v(rbnc) v(rcmi)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* Every line is read at the end of p1 of each fast clock. The static bias
* lines are judged against the fast-mode bank. VCMI and both output common
* modes carry a ripple that follows the bitstream, so each is read as its
* mean over the last four clocks and judged against its mean over the last
* two microseconds; they fail if that mean still moves by more than 0.5 mV
* from the microsecond before. A line still more than 2 mV off at the last
* clock reads as the whole window.
.control
run
let tsw = 1u + 0.5/1.28e6 + 28/1.28e6
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
let e_vbn = v(xdut.vbn) - v(rbn)
let e_vbp = v(xdut.vbp) - v(rbp)
let e_vbpc = v(xdut.vbpc) - v(rbpc)
let e_vbnc = v(xdut.vbnc) - v(rbnc)
let tend = tsw + 61/5.12e6 - 2n
let tmid = tend - 1u
let tbeg = tend - 2u
meas tran late_vcmi avg v(xdut.vcmi) from=$&tmid to=$&tend
meas tran early_vcmi avg v(xdut.vcmi) from=$&tbeg to=$&tmid
meas tran late_cm1 avg cm1 from=$&tmid to=$&tend
meas tran early_cm1 avg cm1 from=$&tbeg to=$&tmid
meas tran late_cm2 avg cm2 from=$&tmid to=$&tend
meas tran early_cm2 avg cm2 from=$&tbeg to=$&tmid
meas tran ref_vcmi avg v(xdut.vcmi) from=$&tbeg to=$&tend
meas tran ref_cm1 avg cm1 from=$&tbeg to=$&tend
meas tran ref_cm2 avg cm2 from=$&tbeg to=$&tend
let e_vcmi = v(xdut.vcmi) - ref_vcmi
let e_cm1 = cm1 - ref_cm1
let e_cm2 = cm2 - ref_cm2
let drift = abs(late_vcmi - early_vcmi)
if abs(late_cm1 - early_cm1) > drift
  let drift = abs(late_cm1 - early_cm1)
end
if abs(late_cm2 - early_cm2) > drift
  let drift = abs(late_cm2 - early_cm2)
end

let worst = 0
foreach line e_vbn e_vbp e_vbpc e_vbnc
  let last = 0
  let k = 1
  while k <= 61
    let ts = tsw + k/5.12e6 - 2n
    meas tran err find $line at=$&ts
    if abs(err) > 2m
      let last = ts - tsw
    end
    let k = k + 1
  end
  if last > worst
    let worst = last
  end
  let settle_$line = last*1e6
end
foreach line e_vcmi e_cm1 e_cm2
  let last = 0
  let k = 4
  while k <= 61
    let ts = tsw + k/5.12e6 - 2n
    let tf = ts - 4/5.12e6
    meas tran err avg $line from=$&tf to=$&ts
    if abs(err) > 2m
      let last = ts - tsw
    end
    let k = k + 1
  end
  if last > worst
    let worst = last
  end
  let settle_$line = last*1e6
end
let settle_us = worst*1e6
if drift > 0.5m
  let settle_us = (tend - tsw)*1e6
end
let drift_mv = drift*1e3
print settle_us drift_mv settle_e_vbn settle_e_vbp settle_e_vbpc settle_e_vbnc settle_e_vcmi settle_e_cm1 settle_e_cm2
.endc
.end
