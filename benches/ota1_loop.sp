* ------------------------------------------------------------------------------
* ota1_loop.sp   first OTA, loop gain in the integrator network
* ------------------------------------------------------------------------------

* ==============================================================================
* First integrator around the OTA
* ==============================================================================

* The choppers of int1_sc with their sizes, held straight: each path passes
* one switch that is on, and sees the switch of the crossed path, off.
.subckt chopper ap an yp yn on off vddd vss
xsp   ap  on  yp  vss  sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xsn   an  on  yn  vss  sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xxp   ap  off yn  vss  sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xxn   an  off yp  vss  sg13_lv_nmos w=20u l=0.3u ng=4 m=1
.ends chopper
.subckt outchopper ap an yp yn on off vddd vss
xspn  ap  on  yp  vss  sg13_lv_nmos w=48u l=0.3u ng=8 m=1
xspp  ap  off yp  vddd sg13_lv_pmos w=48u l=0.3u ng=8 m=1
xsnn  an  on  yn  vss  sg13_lv_nmos w=48u l=0.3u ng=8 m=1
xsnp  an  off yn  vddd sg13_lv_pmos w=48u l=0.3u ng=8 m=1
xxpn  ap  off yn  vss  sg13_lv_nmos w=48u l=0.3u ng=8 m=1
xxpp  ap  on  yn  vddd sg13_lv_pmos w=48u l=0.3u ng=8 m=1
xxnn  an  off yp  vss  sg13_lv_nmos w=48u l=0.3u ng=8 m=1
xxnp  an  on  yp  vddd sg13_lv_pmos w=48u l=0.3u ng=8 m=1
.ends outchopper

* Each copy has its own bias bank so that common-mode injection in one copy
* cannot reach another through the shared bias lines.
.subckt integrator mode modeb p1 p1b p2 p2b vdda vddd vss
+ params: crw=1.29u vinj=0 iinj=0 ictl=0 iout=0
ibias vdda  ibias 5u
vcm   cm0   vss   {vdd/2}
rcm   cm0   vcm   10
vrp   rp0   vss   {vdd/2+0.3}
rrp   rp0   vrefp 10
vrn   rn0   vss   {vdd/2-0.3}
rrn   rn0   vrefn 10
xbias ibias mode modeb vbp vbpc vbnc vbn vcmi vdda vss bias
xota  inp inn aoutp aoutn vcm vbp vbpc vbnc vbn mode modeb p1 p1b p2 p2b vdda vss ota1
xchi  sump sumn cinp cinn chon choff vddd vss chopper
xcho  aoutp aoutn outp outn chon choff vddd vss outchopper
vchon chon  vss   {vddd}
vchof choff vss   0

* Break at the OTA inputs, behind the input chopper
vtp   inp   cinp  dc 0 ac {vinj}
vtn   inn   cinn  dc 0 ac {vinj} 180
itp   vss   inp   dc 0 ac {iinj}
itn   vss   inn   dc 0 ac {iinj} 180

* Integrating capacitors, Ci = 5 pF
xcip  sumn  outp  cap_cmim w=57.74u l=57.74u m=1
xcin  sump  outn  cap_cmim w=57.74u l=57.74u m=1
xcwp  sump  vss   cparasitic C=250f
xcwn  sumn  vss   cparasitic C=250f

* Sampling capacitors, Cs = 1 pF, on the summing nodes in p2 only. Their
* bottom plates sit on the references as the DAC leaves them for y = +1.
xcsp  tsp   bsp   cap_cmim w=25.82u l=25.82u m=1
xmsp  sump  p2    tsp   vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmcp  vcmi  p1    tsp   vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmbp  bsp   vss   vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcsn  tsn   bsn   cap_cmim w=25.82u l=25.82u m=1
xmsn  sumn  p2    tsn   vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmcn  vcmi  p1    tsn   vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmbn  bsn   vddd  vrefn vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* Resonator units, one in the quiet mode and four in the fast mode
xcrp  trp   vss   cap_cmim w={crw} l=1.29u m=1
xmrsp sump  p2    trp   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmrcp vcmi  p1    trp   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xcrn  trn   vss   cap_cmim w={crw} l=1.29u m=1
xmrsn sumn  p2    trn   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmrcn vcmi  p1    trn   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* Sampling capacitors of the second integrator, Cs2a = 0.2 pF
xclp  outp  vss   cap_cmim w=11.55u l=11.55u m=1
xcln  outn  vss   cap_cmim w=11.55u l=11.55u m=1

* Common-mode injection at the control node and at the outputs
ictl  vss   xota.ctrl dc 0 ac {ictl}
iop   vss   outp  dc 0 ac {iout}
ion   vss   outn  dc 0 ac {iout}

* The summing nodes and the control node keep the charge that the clock
* gives them. Inductors of 1 GH set that charge at DC and open above 10 Hz.
lsp   sump  vcmi  1e9
lsn   sumn  vcmi  1e9
ecm   kcm   vss   value={(v(outp)+v(outn))/2 + v(vbn) - v(vcm)}
lcm   kcm   xota.ctrl 1e9
.ends integrator

* ==============================================================================
* Supplies, clocks and the four copies
* ==============================================================================

vdda  vdda  0     {vdd}
vddd  vddd  0     {vddd}

vlow  low0  0     0
rlow  low0  low   1k
vhigh high0 0     {vddd}
rhigh high0 high  1k

* Quiet and fast in the integrating phase, then in the sampling phase
xq2   low  high  low  high high low  vdda vddd 0 integrator
xf2   high low   low  high high low  vdda vddd 0 integrator crw=5.16u
xq1   low  high  high low  low  high vdda vddd 0 integrator
xf1   high low   high low  low  high vdda vddd 0 integrator crw=5.16u

* Start points for the operating point, which otherwise can fall back on a
* transient search that the 1 GH inductors make meaningless
.nodeset v(xq2.sump)={vdd/4} v(xq2.sumn)={vdd/4} v(xq2.outp)={vdd/2} v(xq2.outn)={vdd/2}
.nodeset v(xf2.sump)={vdd/4} v(xf2.sumn)={vdd/4} v(xf2.outp)={vdd/2} v(xf2.outn)={vdd/2}
.nodeset v(xq1.sump)={vdd/4} v(xq1.sumn)={vdd/4} v(xq1.outp)={vdd/2} v(xq1.outn)={vdd/2}
.nodeset v(xf1.sump)={vdd/4} v(xf1.sumn)={vdd/4} v(xf1.outp)={vdd/2} v(xf1.outn)={vdd/2}

* ==============================================================================
* Measurement
* ==============================================================================

.control
set copies = ( q2 f2 q1 f1 )

* Every copy must sit at its working point
op
foreach c $copies
  let cm_error = abs((v(x{$c}.outp) + v(x{$c}.outn)) / 2 - v(x{$c}.vcm))
  let sum_error = abs(v(x{$c}.sump) - v(x{$c}.vcmi))
  if (cm_error > 0.05) or (sum_error > 0.01)
    echo "error: copy $c is not at its operating point"
  end
end
foreach c $copies
  save x{$c}.sump x{$c}.sumn x{$c}.cinp x{$c}.cinn x{$c}.inp x{$c}.inn x{$c}.outp x{$c}.outn x{$c}.xota.ctrl
  save i(v.x{$c}.vtp) i(v.x{$c}.vtn)
end

* Differential loop by Tian's method, voltage then current injection
alterparam integrator vinj=1
reset
ac dec 20 100 10g
set voltage = $curplot
alterparam integrator vinj=0
alterparam integrator iinj=1
reset
ac dec 20 100 10g

* T = (Tv Ti - 1) / (Tv + Ti + 2) from the two return ratios. The DC gain is
* the plateau below the dominant pole, because junction leakage at 85 C rolls
* the loop off below about 1 kHz.
foreach c $copies
  let tv = -({$voltage}.v(x{$c}.cinp) - {$voltage}.v(x{$c}.cinn)) / ({$voltage}.v(x{$c}.inp) - {$voltage}.v(x{$c}.inn))
  let id = i(v.x{$c}.vtp) - i(v.x{$c}.vtn)
  let ti = id / (2 - id)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf_$c when loop_db=0 fall=1
  let ugf = ugf_$c
  meas ac phase_$c find loop_deg at=$&ugf
  meas ac gain_$c max loop_db from=100 to=1e4
  let pm = 180 + phase_$c
  let mhz = ugf / 1e6
  let gain = gain_$c
  set pm_$c = "$&pm"
  set ugf_$c = "$&mhz"
  set gain_$c = "$&gain"
end

* The control node is inside the cell, so the common-mode loop gain comes
* from current injected at that node and at both outputs, as the return
* ratio of the two-node network, T = -Z12 Z21 / (Z11 Z22).
alterparam integrator iinj=0
alterparam integrator ictl=1
reset
ac dec 20 100 10g
set control = $curplot
alterparam integrator ictl=0
alterparam integrator iout=1
reset
ac dec 20 100 10g

set cm_worst = 180
foreach c $copies
  let z11 = {$control}.v(x{$c}.xota.ctrl)
  let z21 = ({$control}.v(x{$c}.outp) + {$control}.v(x{$c}.outn)) / 2
  let z12 = v(x{$c}.xota.ctrl) / 2
  let z22 = (v(x{$c}.outp) + v(x{$c}.outn)) / 4
  let loop = -z12 * z21 / (z11 * z22)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac cm_ugf_$c when loop_db=0 fall=1
  let ugf = cm_ugf_$c
  meas ac cm_phase_$c find loop_deg at=$&ugf
  let pm = 180 + cm_phase_$c
  if pm < $cm_worst
    set cm_worst = "$&pm"
  end
end

echo "pm_quiet_deg = $pm_q2"
echo "pm_fast_deg = $pm_f2"
echo "pm_quiet_p1_deg = $pm_q1"
echo "pm_fast_p1_deg = $pm_f1"
echo "cm_pm_deg = $cm_worst"
echo "ugf_quiet_mhz = $ugf_q2"
echo "ugf_fast_mhz = $ugf_f2"
echo "ugf_quiet_p1_mhz = $ugf_q1"
echo "ugf_fast_p1_mhz = $ugf_f1"
echo "dc_loop_gain_quiet_db = $gain_q2"
echo "dc_loop_gain_fast_db = $gain_f2"
.endc
.end
