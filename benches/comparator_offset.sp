* ------------------------------------------------------------------------------
* comparator_offset.sp   comparator input offset by bisection
* ------------------------------------------------------------------------------

.param tclk   = 195.3125n
.param t0     = 5n
.csparam tclk = {tclk}
.csparam t0   = {t0}

* ==============================================================================
* Supplies and inputs
* ==============================================================================

Vdda   vdda     0  {vdd}
Vddd   vddd     0  {vddd}

* strobes rise at t0 and t0 + tclk
Vstb   stb_src  0  pulse(0 {vddd} {t0} 150p 150p {tclk/2-150p} {tclk})
Rstb   stb_src  strobe  200

Vrst   rst_src  0  pwl(0 0 {t0-2n} 0 {t0-2n+150p} {vddd})
Rrst   rst_src  rst_n  1k

* The first strobe sees vfirst, which sets the previous decision, and the
* second sees vtrial. The change falls in the reset phase between them.
Vcm    vcm      0  {vdd/2}
Vfirst first    0  -0.2
Vtrial trial    0  0
Vstep  step     0  pwl(0 1 {t0+0.75*tclk} 1 {t0+0.75*tclk+1n} 0)
Bvid   vid      0  v = v(step) * v(first) + (1 - v(step)) * v(trial)
Einp   inp_src  vcm  vid  0   0.5
Einn   inn_src  vcm  vid  0  -0.5
Rinp   inp_src  inp  100
Rinn   inn_src  inn  100

Xdut inp inn strobe rst_n y yb vdda vddd 0 comparator

* ==============================================================================
* Loads
* ==============================================================================

* gating gates in clkgen and 20 fF of wiring, 25 fF in all
XCy    y        0  cap_cmim w=4.08u  l=4.08u  m=1
XCyb   yb       0  cap_cmim w=4.08u  l=4.08u  m=1

* ==============================================================================
* Measurements
* ==============================================================================

.control
save v(vddd) v(y)
let stop = t0 + tclk + 20n

* Bisection over +-256 mV in steps of 0.5 mV, once after a low and once
* after a high first decision, which stand for a rising and a falling ramp.
* The span is wide so that a gross offset is measured, not clipped. Y is
* read 20 ns after the second strobe.
set thresholds = ( )
foreach first -0.2 0.2
  alter @vfirst[dc] = $first
  let low = -256e-3
  let high = 256e-3
  repeat 10
    let trial = (low + high) / 2
    alter @vtrial[dc] = trial
    tran 1n $&stop 0 5n
    let half = v(vddd)[0] / 2
    let ylast = v(y)[length(v(y)) - 1]
    if ylast > half
      let high = trial
    else
      let low = trial
    end
    destroy
  end
  let threshold = (low + high) / 2 * 1e3
  set thresholds = ( $thresholds "$&threshold" )
end

let rise_mv = $thresholds[1]
let fall_mv = $thresholds[2]
let offset_mv = abs(rise_mv)
if abs(fall_mv) > offset_mv
  let offset_mv = abs(fall_mv)
end

echo "offset_rise_mv = $&rise_mv"
echo "offset_fall_mv = $&fall_mv"
echo "offset_mv = $&offset_mv"
.endc

.end
