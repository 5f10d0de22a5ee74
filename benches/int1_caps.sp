* ------------------------------------------------------------------------------
* int1_caps.sp   first integrator capacitor ratios, plate to plate
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and analog ports
* ==============================================================================

vddd   vddd   0      {vddd}

vinp   inp0   0      {vdd/2}
rinp   inp0   vinp   100
vinn   inn0   0      {vdd/2}
rinn   inn0   vinn   100
vrp    rp0    0      {vdd/2+0.3}  ac 0
rrp    rp0    vrefp  100
vrn    rn0    0      {vdd/2-0.3}
rrn    rn0    vrefn  100
vcm    cm0    0      {vdd/2}      ac 0
rcm    cm0    vcm    100
vcmi   cmi0   0      0.3
rcmi   cmi0   vcmi   100
vx2p   x2p0   0      {vdd/2}      ac 0
rx2p   x2p0   x2p    100
vx2n   x2n0   0      {vdd/2}      ac 0
rx2n   x2n0   x2n    100

vsump  sump0  0      0.3
rsump  sump0  sump   100
vsumn  sumn0  0      0.3
rsumn  sumn0  sumn   100
voutp  outp0  0      {vdd/2}      ac 0
routp  outp0  outp   100
voutn  outn0  0      {vdd/2}      ac 0
routn  outn0  outn   100
vaip   aip0   0      0.3
raip   aip0   ampinp 100
vain   ain0   0      0.3
rain   ain0   ampinn 100
vaop   aop0   0      {vdd/2}
raop   aop0   ampoutp 100
vaon   aon0   0      {vdd/2}
raon   aon0   ampoutn 100

* ==============================================================================
* Switches held in p1 or p2
* ==============================================================================

* In p2 every top plate is on its summing node and both DAC switches on
* VREFP, so Cs and Ci are read as the current into a summing node. In p1
* the resonator units sit between X2P or X2N and VCMI, each side on its
* own port.
.param ph1 = 0
vp1    p10    0      {vddd*ph1}
rp1    p10    p1     1k
vp1b   p1b0   0      {vddd*(1-ph1)}
rp1b   p1b0   p1b    1k
vp2    p20    0      {vddd*(1-ph1)}
rp2    p20    p2     1k
vp2b   p2b0   0      {vddd*ph1}
rp2b   p2b0   p2b    1k
vdacb  dacb0  0      {vddd*ph1}
rdacb  dacb0  dacb   1k
vlow   low0   0      0
rlow   low0   low    1k
vhigh  high0  0      {vddd}
rhigh  high0  high   1k

xdut   vinp vinn vrefp vrefn vcm vcmi x2p x2n sump sumn outp outn
+      ampinp ampinn ampoutp ampoutn
+      p1 p1b p1 p1b p2 p2b p2 p2b low dacb low dacb
+      p1 p1b p2 p2b high low high low low high vddd 0 int1_sc

* ==============================================================================
* Measurement
* ==============================================================================

* The nominal Cr / Ci is the kit model's (area and sidewall terms) for the
* drawn units at the corner's MIM density, which this resistor carries into
* the control block in fF/um2.
rcarea carea  0      {cap_carea*1e15}

.control
let carea = @rcarea[resistance]*1e-15
let cunit = carea*25.82*25.82 + 40e-18*4*25.82
let crunit = carea*1.29*1.29 + 40e-18*4*1.29
let ratio = 4*crunit/(5*cunit)
set cr_ci = "$&ratio"

* Each drive in its own analysis; plate to plate in fF from the current
* into a summing node at 10 kHz. With CH high the input chopper joins SUMP
* to AMPINP and SUMN to AMPINN, so both resistors carry that current.
alter @vrp[acmag] = 1
ac lin 1 10k 10k
let c = imag((v(sump)+v(ampinp))/100/(v(vrefp)-v(sump)))/(2*pi*10e3)*1e15
set cs_p = "$&c"
let c = imag((v(sumn)+v(ampinn))/100/(v(vrefp)-v(sumn)))/(2*pi*10e3)*1e15
set cs_n = "$&c"
alter @vrp[acmag] = 0

alter @voutp[acmag] = 1
ac lin 1 10k 10k
let c = imag((v(sump)+v(ampinp))/100/(v(outp)-v(sump)))/(2*pi*10e3)*1e15
set ci_p = "$&c"
alter @voutp[acmag] = 0
alter @voutn[acmag] = 1
ac lin 1 10k 10k
let c = imag((v(sumn)+v(ampinn))/100/(v(outn)-v(sumn)))/(2*pi*10e3)*1e15
set ci_n = "$&c"
alter @voutn[acmag] = 0

* Cr in p1, each side from its own X2 into VCMI
alterparam ph1 = 1
reset
alter @vx2p[acmag] = 1
ac lin 1 10k 10k
let c = imag(v(vcmi)/100/(v(x2p)-v(vcmi)))/(2*pi*10e3)*1e15
set cr_p = "$&c"
alter @vx2p[acmag] = 0
alter @vx2n[acmag] = 1
ac lin 1 10k 10k
let c = imag(v(vcmi)/100/(v(x2n)-v(vcmi)))/(2*pi*10e3)*1e15
set cr_n = "$&c"

* Ratios, worse side
let error_p = abs($cs_p/$ci_p/0.2 - 1)*100
let error_n = abs($cs_n/$ci_n/0.2 - 1)*100
let cs_ci_error_pct = max(error_p, error_n)
let error_p = abs($cr_p/$ci_p/$cr_ci - 1)*100
let error_n = abs($cr_n/$ci_n/$cr_ci - 1)*100
let cr_ci_error_pct = max(error_p, error_n)
let cs_match_pct = abs($cs_p/$cs_n - 1)*100
let ci_match_pct = abs($ci_p/$ci_n - 1)*100

* Resonator sides against the four drawn units, and against each other
let cr_drawn = 4*crunit*1e15
let error_p = abs($cr_p/cr_drawn - 1)*100
let error_n = abs($cr_n/cr_drawn - 1)*100
let cr_error_pct = max(error_p, error_n)
let cr_match_pct = abs($cr_p/$cr_n - 1)*100

echo "cs_p_ff = $cs_p"
echo "cs_n_ff = $cs_n"
echo "ci_p_ff = $ci_p"
echo "ci_n_ff = $ci_n"
echo "cr_p_ff = $cr_p"
echo "cr_n_ff = $cr_n"
echo "cs_ci_error_pct = $&cs_ci_error_pct"
echo "cr_ci_error_pct = $&cr_ci_error_pct"
echo "cs_match_pct = $&cs_match_pct"
echo "ci_match_pct = $&ci_match_pct"
echo "cr_drawn_ff = $&cr_drawn"
echo "cr_error_pct = $&cr_error_pct"
echo "cr_match_pct = $&cr_match_pct"
.endc
.end
