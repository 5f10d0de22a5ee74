* ------------------------------------------------------------------------------
* comparator_decide.sp   1 mV decision time and preset of the comparator
* ------------------------------------------------------------------------------

.param tclk = 195.3125n
.param vcm  = 0.6
.param vdif = 1m

* ==============================================================================
* Supplies and inputs
* ==============================================================================

Vdda   vdda     0  {vdd}
Vddd   vddd     0  {vddd}

* strobe rises at 20 ns plus whole clocks
Vstb   stb_src  0  pulse(0 {vddd} 20n 150p 150p {tclk/2-150p} {tclk})
Rstb   stb_src  strobe  200

* The input flips sign in the middle of each reset phase: -, -, +, -, +.
* The first decision is made with RST_N low and must leave Y high.
Vinp   inp_src  0  pwl(0 {vcm-vdif/2}
+                      {20n+1.75*tclk} {vcm-vdif/2} {20n+1.75*tclk+200p} {vcm+vdif/2}
+                      {20n+2.75*tclk} {vcm+vdif/2} {20n+2.75*tclk+200p} {vcm-vdif/2}
+                      {20n+3.75*tclk} {vcm-vdif/2} {20n+3.75*tclk+200p} {vcm+vdif/2})
Vinn   inn_src  0  pwl(0 {vcm+vdif/2}
+                      {20n+1.75*tclk} {vcm+vdif/2} {20n+1.75*tclk+200p} {vcm-vdif/2}
+                      {20n+2.75*tclk} {vcm-vdif/2} {20n+2.75*tclk+200p} {vcm+vdif/2}
+                      {20n+3.75*tclk} {vcm+vdif/2} {20n+3.75*tclk+200p} {vcm-vdif/2})
Rinp   inp_src  inp  1k
Rinn   inn_src  inn  1k

* int2 output node, 0.5 pF
XCinp  inp      0  cap_cmim w=18.26u l=18.26u m=1
XCinn  inn      0  cap_cmim w=18.26u l=18.26u m=1

Vrst   rst_src  0  pwl(0 0 {20n+0.75*tclk} 0 {20n+0.75*tclk+150p} {vddd})
Rrst   rst_src  rst_n  1k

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
save v(vddd) v(strobe) v(y) v(yb) i(vdda) i(vddd)
let wrong = 0
let delay_max = 0
let preset_low = 1e3

* fast and quiet strobe rates
foreach period 195.3125e-9 781.25e-9
  alterparam tclk = $period
  reset
  let period = $period
  let stop = 20e-9 + 5.2 * period
  set stop = "$&stop"
  tran 10p $stop 0 20p uic

  let half = v(vddd)[0] / 2
  set half = "$&half"

  * preset holds Y high and YB low through a strobe that decides Y = 0
  let sample = 20e-9 + 0.5 * period
  set sample = "$&sample"
  meas tran preset_y find v(y) at=$sample
  meas tran preset_yb find v(yb) at=$sample
  if preset_y < half | preset_yb > half
    let wrong = 1
  end
  let margin = (preset_y - preset_yb) / v(vddd)[0]
  if margin < preset_low
    let preset_low = margin
  end

  * decisions 1 to 4 expect Y = 0, 1, 0, 1
  foreach decision 1 2 3 4
    let rise = 20e-9 + $decision * period - 1e-9
    let sample = rise + 0.5 * period
    set rise = "$&rise"
    set sample = "$&sample"
    let edge = -1
    meas tran edge when v(strobe)=$half rise=1 td=$rise
    meas tran yend find v(y) at=$sample
    meas tran ybend find v(yb) at=$sample
    let high = 0
    if $decision = 2 | $decision = 4
      let high = 1
    end
    let right = 0
    if high > 0 & yend > half & ybend < half
      let right = 1
    end
    if high < 1 & yend < half & ybend > half
      let right = 1
    end
    if right = 0
      let wrong = 1
    else
      set start = "$&edge"
      let ycross = -1
      let ybcross = -1
      meas tran ycross when v(y)=$half cross=1 td=$start
      meas tran ybcross when v(yb)=$half cross=1 td=$start
      if edge < 0 | ycross < 0 | ybcross < 0
        let wrong = 1
      end
      let delay = (ycross - edge) * 1e9
      let delay_b = (ybcross - edge) * 1e9
      if delay_b > delay
        let delay = delay_b
      end
      if delay > delay_max
        let delay_max = delay
      end
    end
  end

  * average currents over the four decisions
  let from = 20e-9 + period
  let to = 20e-9 + 5 * period
  set from = "$&from"
  set to = "$&to"
  meas tran ia avg i(vdda) from=$from to=$to
  meas tran id avg i(vddd) from=$from to=$to
  let ia = -ia * 1e6
  let id = -id * 1e6
  if period < 3e-7
    set ia_fast = "$&ia"
    set id_fast = "$&id"
  else
    set ia_quiet = "$&ia"
    set id_quiet = "$&id"
  end
end

* ==============================================================================
* Figures
* ==============================================================================

* A wrong or missing decision is reported as 1 us.
if wrong > 0
  let delay_max = 1e3
end
echo "delay_ns = $&delay_max"
echo "preset_margin = $&preset_low"
echo "ivdda_fast_ua = $ia_fast"
echo "ivdda_quiet_ua = $ia_quiet"
echo "ivddd_fast_ua = $id_fast"
echo "ivddd_quiet_ua = $id_quiet"
.endc

.end
