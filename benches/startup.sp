* ------------------------------------------------------------------------------
* startup.sp   whole modulator from a supply ramp, quiet mode
* ------------------------------------------------------------------------------
.include ../spice/modulator.spice
.include refs.spice

.param fclk=1.28e6 tramp=2u tclk={tramp+0.5u} nrst=24

* supplies, reference and bias ramp together
xref  vdda vddd vcm vrefp vrefn ibias refs tramp={tramp}
vinp  inp0  0     pwl(0 0 {tramp} {vdd/2})
rinp  inp0  vinp  100
vinn  inn0  0     pwl(0 0 {tramp} {vdd/2})
rinn  inn0  vinn  100

* clock after the ramp; RST_N held for nrst clocks, released within p2
vclk  clk0  0     pulse(0 {vddd} {tclk} 150p 150p {0.5/fclk-150p} {1/fclk} 49)
rclk  clk0  clk   50
vmode mode0 0     0
rmode mode0 mode  1k
vrst  rst0  0     pwl(0 0 {tclk+(nrst-0.25)/fclk} 0 {tclk+(nrst-0.25)/fclk+200p} {vddd})
rrst  rst0  rstn  1k
xdut  vinp vinn vrefp vrefn vcm ibias clk mode rstn bit vdda vddd 0 modulator

.tran 20n 40.8u 0 2n uic
.save v(clk) v(vcm) v(xdut.vcmi) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn)

* Each integrator's output common mode is sampled at the end of p2 of every
* clock; clocks is the last clock at which either is more than 20 mV off.
* The summing-node common mode of both integrators is sampled at the end of
* every p1 after the release, against VCMI.
.control
run
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm)
let sm1 = (v(xdut.xint1.sump) + v(xdut.xint1.sumn))/2 - v(xdut.vcmi)
let sm2 = (v(xdut.xint2.sump) + v(xdut.xint2.sumn))/2 - v(xdut.vcmi)
let last = 0
let sum_worst = 0
let k = 1
while k <= 48
  let ts = 2.5u + k/1.28e6 - 2n
  meas tran cm1k find cm1 at=$&ts
  meas tran cm2k find cm2 at=$&ts
  if abs(cm1k) > 20m
    let last = k
  end
  if abs(cm2k) > 20m
    let last = k
  end
  if k > 24
    let tp = ts - 0.5/1.28e6
    meas tran sm1k find sm1 at=$&tp
    meas tran sm2k find sm2 at=$&tp
    if abs(sm1k) > sum_worst
      let sum_worst = abs(sm1k)
    end
    if abs(sm2k) > sum_worst
      let sum_worst = abs(sm2k)
    end
  end
  let k = k + 1
end
let clocks = last
let sum_cm_mv = sum_worst*1e3
print clocks sum_cm_mv
.endc
.end
