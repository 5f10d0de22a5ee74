* ------------------------------------------------------------------------------
* clkgen_phases.sp   clock phases, non-overlap gaps and early-phase lead
* ------------------------------------------------------------------------------

.param tclk = 195.3125n

* ==============================================================================
* Supply and inputs
* ==============================================================================

Vdd    vddd     0  {vddd}
Vclk   clk_src  0  pulse(0 {vddd} 0 150p 150p {tclk/2-150p} {tclk})
Rclk   clk_src  clk   200
Vmode  mode_src 0  {vddd}
Rmode  mode_src mode  1k

* Y changes 10 ns into p1, as the comparator output does, and toggles every clock.
Vy     y_src    0  pulse(0 {vddd} 10n 150p 150p {tclk-150p} {2*tclk})
Ry     y_src    y     1k

* reset held for the first two clocks, so that the chopper starts known
Vrst   rst_src  0  pwl(0 0 {1.6*tclk} 0 {1.6*tclk+200p} {vddd})
Rrst   rst_src  rstn  1k

Xdut clk mode y rstn p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb
+    p1m p1mb p2m p2mb strobe modeb ch chb cix cis rst rstb arm vddd 0 clkgen

* ==============================================================================
* Loads
* ==============================================================================

* switch gates of both integrators and both CMFB networks, 150 fF
XCp1    p1    0  cap_cmim w=10u    l=10u    m=1
XCp1b   p1b   0  cap_cmim w=10u    l=10u    m=1
XCp1e   p1e   0  cap_cmim w=10u    l=10u    m=1
XCp1eb  p1eb  0  cap_cmim w=10u    l=10u    m=1
XCp2    p2    0  cap_cmim w=10u    l=10u    m=1
XCp2b   p2b   0  cap_cmim w=10u    l=10u    m=1
XCp2e   p2e   0  cap_cmim w=10u    l=10u    m=1
XCp2eb  p2eb  0  cap_cmim w=10u    l=10u    m=1

* DAC switches, 100 fF
XCp2y   p2y   0  cap_cmim w=8.16u  l=8.16u  m=1
XCp2yb  p2yb  0  cap_cmim w=8.16u  l=8.16u  m=1
XCp2n   p2n   0  cap_cmim w=8.16u  l=8.16u  m=1
XCp2nb  p2nb  0  cap_cmim w=8.16u  l=8.16u  m=1

* resonator units 20 fF, comparator clock 30 fF, mode legs 50 fF
XCp1m   p1m   0  cap_cmim w=3.65u  l=3.65u  m=1
XCp1mb  p1mb  0  cap_cmim w=3.65u  l=3.65u  m=1
XCp2m   p2m   0  cap_cmim w=3.65u  l=3.65u  m=1
XCp2mb  p2mb  0  cap_cmim w=3.65u  l=3.65u  m=1
XCstb   strobe 0 cap_cmim w=4.47u  l=4.47u  m=1
XCmodeb modeb 0  cap_cmim w=5.77u  l=5.77u  m=1

* output chopper gates 0.45 pF, input chopper gates 0.12 pF, reset switches 30 fF
XCch    ch    0  cap_cmim w=17.3u  l=17.3u  m=1
XCchb   chb   0  cap_cmim w=17.3u  l=17.3u  m=1
XCcix   cix   0  cap_cmim w=8.9u   l=8.9u   m=1
XCcis   cis   0  cap_cmim w=8.9u   l=8.9u   m=1
XCrst   rst   0  cap_cmim w=4.47u  l=4.47u  m=1
XCrstb  rstb  0  cap_cmim w=4.47u  l=4.47u  m=1

* ==============================================================================
* Measurements
* ==============================================================================

.control
save v(vddd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
+ v(p2y) v(p2yb) v(p2n) v(p2nb) v(p1m) v(p2m) v(strobe) v(ch) v(chb) v(cix) v(cis) v(rst) i(vdd)

set gaps = ( )
set leads = ( )
set lags = ( )
set dacgaps = ( )
set edges = ( )
set chops = ( )
set orders = ( )
set chopgaps = ( )
set failed = 0

* fast and quiet clocks
foreach period 195.3125e-9 781.25e-9
  alterparam tclk = $period
  reset
  let period = $period
  let stop = 7 * period
  set stop = "$&stop"
  tran 10p $stop 0 500p uic

  let half = v(vddd)[0] / 2
  let low = v(vddd)[0] * 0.1
  let high = v(vddd)[0] * 0.9
  set half = "$&half"
  set low = "$&low"
  set high = "$&high"

  * two clocks, one with Y low and one with Y high
  foreach cycle 0 1
    let start = (4 + $cycle) * period + period / 4
    set start = "$&start"

    * non-overlap on the late phases
    let p1fall = -1
    let p2rise = -1
    let p2fall = -1
    let p1rise = -1
    meas tran p1fall when v(p1)=$half fall=1 td=$start
    set mark = "$&p1fall"
    meas tran p2rise when v(p2)=$half rise=1 td=$mark
    set mark = "$&p2rise"
    meas tran p2fall when v(p2)=$half fall=1 td=$mark
    set mark = "$&p2fall"
    meas tran p1rise when v(p1)=$half rise=1 td=$mark
    if p1fall < 0 | p2rise < 0 | p2fall < 0 | p1rise < 0
      set failed = 1
    end
    let gap_a = (p2rise - p1fall) * 1e9
    let gap_b = (p1rise - p2fall) * 1e9
    set gaps = ( $gaps "$&gap_a" "$&gap_b" )

    * every chopper phase turns over once p2 has fallen, every clock
    set mark = "$&p2rise"
    foreach node cix cis ch chb
      let turn = -1
      meas tran turn when v($node)=$half cross=1 td=$mark
      if turn < 0 | turn > p1rise + period / 4
        set failed = 1
      end
      let chop_lag = (turn - p2fall) * 1e9
      set chops = ( $chops "$&chop_lag" )
    end

    * The input chopper's phases never overlap, and the output chopper
    * starts only when the input chopper's rising phase has reached 90%.
    let in_done = 0
    let in_rise_start = 0
    let in_fall_end = 0
    let out_start = 1
    foreach node cix cis ch chb
      let at_low = -1
      let at_high = -1
      meas tran at_low when v($node)=$low cross=1 td=$mark
      meas tran at_high when v($node)=$high cross=1 td=$mark
      if at_low < 0 | at_high < 0
        set failed = 1
      end
      if $node = cix | $node = cis
        if at_high > at_low
          let in_done = at_high
          let in_rise_start = at_low
        else
          let in_fall_end = at_low
        end
      else
        if at_low < out_start
          let out_start = at_low
        end
        if at_high < out_start
          let out_start = at_high
        end
      end
    end
    let order = (out_start - in_done) * 1e9
    let chop_gap = (in_rise_start - in_fall_end) * 1e9
    set orders = ( $orders "$&order" )
    set chopgaps = ( $chopgaps "$&chop_gap" )

    * early phases fall first and rise no later
    let e1fall = -1
    let l1fall = -1
    let e2fall = -1
    let l2fall = -1
    let e1rise = -1
    let e2rise = -1
    meas tran e1fall when v(p1e)=$half fall=1 td=$start
    set mark = "$&e1fall"
    meas tran l1fall when v(p1)=$half fall=1 td=$mark
    set mark = "$&l1fall"
    meas tran e2fall when v(p2e)=$half fall=1 td=$mark
    set mark = "$&e2fall"
    meas tran l2fall when v(p2)=$half fall=1 td=$mark
    set mark = "$&p1fall"
    meas tran e2rise when v(p2e)=$half rise=1 td=$mark
    set mark = "$&p2fall"
    meas tran e1rise when v(p1e)=$half rise=1 td=$mark
    if e1fall < 0 | l1fall < 0 | e2fall < 0 | l2fall < 0 | e1rise < 0 | e2rise < 0
      set failed = 1
    end
    let lead_1 = (l1fall - e1fall) * 1e9
    let lead_2 = (l2fall - e2fall) * 1e9
    let lag_1 = (p1rise - e1rise) * 1e9
    let lag_2 = (p2rise - e2rise) * 1e9
    set leads = ( $leads "$&lead_1" "$&lead_2" )
    set lags = ( $lags "$&lag_1" "$&lag_2" )
  end

  * DAC drives against p1, one pulse each in the two clocks
  foreach node p2y p2n
    let dacrise = -1
    let dacfall = -1
    let before = -1
    let after = -1
    let from = 4 * period
    set from = "$&from"
    meas tran dacrise when v($node)=$half rise=1 td=$from
    set mark = "$&dacrise"
    meas tran dacfall when v($node)=$half fall=1 td=$mark
    let back = dacrise - period / 2
    set back = "$&back"
    meas tran before when v(p1)=$half fall=1 td=$back
    set mark = "$&dacfall"
    meas tran after when v(p1)=$half rise=1 td=$mark
    if dacrise < 0 | dacfall < 0 | before < 0 | after < 0
      set failed = 1
    end
    let dacgap_a = (dacrise - before) * 1e9
    let dacgap_b = (after - dacfall) * 1e9
    set dacgaps = ( $dacgaps "$&dacgap_a" "$&dacgap_b" )
  end

  * 10 to 90 % edges at the loads
  let from = 4 * period
  set from = "$&from"
  foreach node p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb p1m p2m strobe ch chb cix cis
    let edge_r = -1
    let edge_f = -1
    meas tran edge_r trig v($node) val=$low rise=1 td=$from targ v($node) val=$high rise=1 td=$from
    meas tran edge_f trig v($node) val=$high fall=1 td=$from targ v($node) val=$low fall=1 td=$from
    if edge_r < 0 | edge_f < 0
      set failed = 1
    end
    let edge_r = edge_r * 1e9
    let edge_f = edge_f * 1e9
    set edges = ( $edges "$&edge_r" "$&edge_f" )
  end

  * supply current over two clocks
  let iavg = 0
  let to = 6 * period
  set to = "$&to"
  meas tran iavg avg i(vdd) from=$from to=$to
  let iavg = -iavg * 1e6
  if period < 3e-7
    set idd_fast = "$&iavg"
  else
    set idd_quiet = "$&iavg"
  end
end

* idle current with the clock held high
alterparam tclk = 1m
reset
tran 10p 400n 0 1n uic
let istatic = 0
meas tran istatic avg i(vdd) from=300n to=400n
let istatic = -istatic * 1e6

* ==============================================================================
* Figures
* ==============================================================================

compose gap_list values $gaps
compose lead_list values $leads
compose lag_list values $lags
compose dacgap_list values $dacgaps
compose edge_list values $edges
compose chop_list values $chops
compose order_list values $orders
compose chopgap_list values $chopgaps
let gap_min = vecmin(gap_list)
let gap_max = vecmax(gap_list)
let lead_min = vecmin(lead_list)
let lead_max = vecmax(lead_list)
let lag_min = vecmin(lag_list)
let dacgap_min = vecmin(dacgap_list)
let edge_max = vecmax(edge_list)
let chop_min = vecmin(chop_list)
let chop_max = vecmax(chop_list)
let order_min = vecmin(order_list)
let chopgap_min = vecmin(chopgap_list)

* A measure that did not run leaves the row figures out, so the rows fail.
if $failed = 0
  echo "gap_min_ns = $&gap_min"
  echo "gap_max_ns = $&gap_max"
  echo "lead_min_ns = $&lead_min"
  echo "lead_max_ns = $&lead_max"
  echo "chop_lag_min_ns = $&chop_min"
  echo "chop_lag_max_ns = $&chop_max"
  echo "chop_order_min_ns = $&order_min"
  echo "chop_gap_min_ns = $&chopgap_min"
end
echo "early_rise_lag_min_ns = $&lag_min"
echo "dac_gap_min_ns = $&dacgap_min"
echo "edge_max_ns = $&edge_max"
echo "idd_fast_ua = $idd_fast"
echo "idd_quiet_ua = $idd_quiet"
echo "idd_static_ua = $&istatic"
.endc

.end
