* ------------------------------------------------------------------------------
* int1_settle_final.sp   fast full-scale step settling to the final value
* ------------------------------------------------------------------------------
.include steprig.spice

* The rig of int1_settle in the fast mode, with the clock slowed fourfold
* (1.28 MHz) so that x1 reaches its final value well inside p2: each phase
* lasts four times as long, and the tail of the step that the real p2 cuts
* off counts here. The reset is held for 8 of these clocks, 6.25 us against
* the 4.7 us of 24 fast clocks, and the clock stops after 16.
.param fast=1 fclk=1.28e6
xs x1p x1n p2 steprig fast={fast} fclk={fclk} nrst=8 nclk=16
.save v(x1p) v(x1n) v(p2)

* Settling runs from the rising edge of p2 to the last exit from a band of
* 0.1% of the 0.24 V step about the value at the end of p2, 390 ns later, on
* four steps, two up and two down: clocks 12 to 15, the fourth to the
* seventh after the release. A step that never enters the band counts as
* settling through the whole of p2. The run stops half a clock after clock
* 16.
.control
let per = 1/1.28e6
let tstop = 1u + 16.5*per
tran 1n $&tstop 0 2n uic
let band = 0.24m
let x1 = v(x1p) - v(x1n)
let worst = 0
foreach clock 12 13 14 15
  let tlo = 1u + ($clock - 0.1)*per
  let thi = 1u + ($clock + 0.5)*per - 1n
  meas tran t0 when v(p2)=0.6 rise=1 from=$&tlo
  meas tran final find x1 at=$&thi
  meas tran before find x1 at=$&tlo
  let err = abs(x1 - final)
  let tin = thi
  meas tran tin when err=$&band cross=last from=$&t0 to=$&thi
  if tin - t0 > worst
    let worst = tin - t0
  end
  let step_mv = (final - before)*1e3
  echo step_{$clock}_mv = $&step_mv
end
let settle_fast_final_ns = worst*1e9
echo settle_fast_final_ns = $&settle_fast_final_ns
.endc
.end
