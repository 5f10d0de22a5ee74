* ------------------------------------------------------------------------------
* int1_settle.sp   first integrator full-scale step settling, both modes
* ------------------------------------------------------------------------------
.include steprig.spice

* One copy of the rig runs each mode in turn: the fast mode first, then the
* quiet mode after alterparam and reset. Two copies side by side cost each
* time point twice (doc/design_notes.rst, section 1.24).
.param fast=1 fclk=5.12e6
xs x1p x1n p2 steprig fast={fast} fclk={fclk}
.save v(x1p) v(x1n) v(p2)

* Settling runs from the rising edge of p2 to the last entry into a band of
* 0.1% of the 0.24 V step about the value at the end of p2, on an up step
* and the down step after it, clocks 28 and 29, the fourth and fifth after
* the release. A step that never enters the band counts as settling
* through the whole of p2. Each run stops half a clock after clock 30.
.control
foreach fclk 5.12e6 1.28e6
  set mode = fast
  if $fclk < 2e6
    set mode = quiet
    alterparam fast=0
    alterparam fclk=$fclk
    reset
  end
  let per = 1/$fclk
  let tstop = 1u + 30.5*per
  tran 1n $&tstop 0 2n uic
  let band = 0.24m
  let x1 = v(x1p) - v(x1n)
  let worst = 0
  foreach clock 28 29
    let tlo = 1u + ($clock - 0.1)*per
    let thi = 1u + ($clock + 0.5)*per - 1n
    meas tran t0 when v(p2)=0.6 rise=1 from=$&tlo
    meas tran final find x1 at=$&thi
    let err = abs(x1 - final)
    let tin = thi
    meas tran tin when err=$&band cross=last from=$&t0 to=$&thi
    if tin - t0 > worst
      let worst = tin - t0
    end
  end
  meas tran before find x1 at=$&tlo
  let settle_ns = worst*1e9
  let step_mv = (before - final)*1e3
  echo settle_{$mode}_ns = $&settle_ns
  echo step_{$mode}_mv = $&step_mv
end
.endc
.end
