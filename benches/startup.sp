* ------------------------------------------------------------------------------
* startup.sp   whole modulator from a supply ramp, quiet mode
* ------------------------------------------------------------------------------
.include ../spice/modulator.spice
.include refs.spice

.param fclk=1.28e6 tramp=2u tclk={tramp+0.5u}

* supplies, reference and bias ramp together
xref  vdda vddd vcm vrefp vrefn ibias refs tramp={tramp}
vinp  inp0  0     pwl(0 0 {tramp} {vdd/2})
rinp  inp0  vinp  100
vinn  inn0  0     pwl(0 0 {tramp} {vdd/2})
rinn  inn0  vinn  100

* clock after the ramp, reset released before its first edge
vclk  clk0  0     pulse(0 {vddd} {tclk} 150p 150p {0.5/fclk-150p} {1/fclk} 193)
rclk  clk0  clk   50
vmode mode0 0     0
rmode mode0 mode  1k
vrst  rst0  0     pwl(0 0 {tclk-0.2u} 0 {tclk-0.2u+200p} {vddd})
rrst  rst0  rstn  1k
xdut  vinp vinn vrefp vrefn vcm ibias clk mode rstn bit vdda vddd 0 modulator

.tran 20n 153.8u 0 2n uic
.save v(clk) v(bit) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* Each integrator's output common mode is sampled at the end of p2 of every
* clock; the figure is the last clock at which either is more than 20 mV off.
.control
run
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm)
let k = 1
let last = 0
while k <= 192
  let ts = 2.5u + k/1.28e6 - 2n
  meas tran cm1k find cm1 at=$&ts
  meas tran cm2k find cm2 at=$&ts
  if abs(cm1k) > 20m
    let last = k
  end
  if abs(cm2k) > 20m
    let last = k
  end
  let k = k + 1
end
let clocks = last
print clocks
set wr_singlescale
set wr_vecnames
wrdata dclevel_quiet_0.txt v(clk) v(bit)
.endc
.end
