* ------------------------------------------------------------------------------
* ota1_offset.sp   first integrator offset, chopper straight and crossed
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

vdda  vdda  0     {vdd}
vddd  vddd  0     {vddd}
ibias vdda  ibias 5u
vcm   cm0   0     {vdd/2}
rcm   cm0   vcm   10
vrp   rp0   0     {vdd/2+0.3}
rrp   rp0   vrefp 10
vrn   rn0   0     {vdd/2-0.3}
rrn   rn0   vrefn 10

xbias ibias mode modeb vbp vbpc vbnc vbn vcmi vdda 0 bias

* ==============================================================================
* Switch controls
* ==============================================================================

vlow  low0  0     0
vhigh high0 0     {vddd}

* Integrating phase with y = +1
rp1   low0  p1    1k
rp1b  high0 p1b   1k
rp1e  low0  p1e   1k
rp1eb high0 p1eb  1k
rp2   high0 p2    1k
rp2b  low0  p2b   1k
rp2e  high0 p2e   1k
rp2eb low0  p2eb  1k
rp2y  high0 p2y   1k
rp2yb low0  p2yb  1k
rp2n  low0  p2n   1k
rp2nb high0 p2nb  1k

* Mode resonator units and reset switches off
rp1m  low0  p1m   1k
rp1mb high0 p1mb  1k
rp2m  low0  p2m   1k
rp2mb high0 p2mb  1k
rrst  low0  rst   1k
rrstb high0 rstb  1k

* Chopper and mode, swept by the measurement, with their complements
vch   ch0   0     0
rch   ch0   ch    1k
echb  chb0  0     vddd ch0 1
rchb  chb0  chb   1k
vmode mode0 0     0
rmode mode0 mode  1k
emodb modeb0 0    vddd mode0 1
rmodb modeb0 modeb 1k

* ==============================================================================
* First integrator
* ==============================================================================

xsc   vcm vcm vrefp vrefn vcm vcmi vcm vcm sump sumn outp outn ampinp ampinn ampoutp ampoutn
+     p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb p1m p1mb p2m p2mb ch chb ch chb rst rstb vddd 0 int1_sc
xota  ampinp ampinn ampoutp ampoutn vcm vbp vbpc vbnc vbn mode modeb p1 p1b p2 p2b vdda 0 ota1

* Ci carries no DC, so the summing nodes follow the integrator outputs in
* unity gain about VCMI. The differential feedback has the sign that Ci gives.
esp   sp0   0     value={v(vcmi) + (v(outp) - v(outn)) / 2}
rsp   sp0   sump  1k
esn   sn0   0     value={v(vcmi) - (v(outp) - v(outn)) / 2}
rsn   sn0   sumn  1k

* The CMFB control node keeps the charge that the switched capacitors give
* it, a level shift of VBN - VCM from the output common mode at DC.
ecm   kcm   0     value={(v(ampoutp) + v(ampoutn)) / 2 + v(vbn) - v(vcm)}
rctl  kcm   xota.ctrl 1k

.csparam high = {vddd}
.nodeset v(sump)=0.3 v(sumn)=0.3 v(outp)={vdd/2} v(outn)={vdd/2}

* ==============================================================================
* Measurement
* ==============================================================================

* Every figure is the differential summing-node voltage that the loop holds.
* The residual is the DC part that chopping leaves. Charge injection of the
* chopper switches adds to it in operation and is not seen by an operating point.
.control
save sump sumn outp outn vcm

* Each point starts from the one before, which spares three of the four
* operating-point searches. Points: quiet straight, quiet crossed, fast
* straight, fast crossed.
dc vch 0 $&high $&high vmode 0 $&high $&high
let offset = (v(sump) - v(sumn)) * 1e3
let cm_error = abs((v(outp) + v(outn)) / 2 - v(vcm))
if vecmax(cm_error) > 0.05
  echo "error: the integrator outputs are not at their common mode"
end

let raw_quiet = abs(offset[0])
let raw_fast = abs(offset[2])
let residual_quiet = abs((offset[0] + offset[1]) / 2)
let residual_fast = abs((offset[2] + offset[3]) / 2)

* figures of the worse mode
let worse = 0
if raw_fast > raw_quiet
  let worse = 2
end
let straight = offset[worse]
let crossed = offset[worse + 1]
let raw = abs(straight)
let residual = residual_quiet
if residual_fast > residual
  let residual = residual_fast
end

echo "offset_raw_quiet_mv = $&raw_quiet"
echo "offset_raw_fast_mv = $&raw_fast"
echo "offset_straight_mv = $&straight"
echo "offset_crossed_mv = $&crossed"
echo "offset_raw_mv = $&raw"
echo "offset_residual_mv = $&residual"
.endc

.end
