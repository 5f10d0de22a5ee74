* ------------------------------------------------------------------------------
* ota1_slew.sp   first OTA, slew rate of a full-scale integrator step
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

vdda  vdda  0     {vdd}
vddd  vddd  0     {vddd}
ibias vdda  ibias 5u
vcm   cm0   0     {vdd/2}
rcm   cm0   vcm   10

xbias ibias 0 vddd vbp vbpc vbnc vbn vcmi vdda 0 bias

* Integrating phase, held
vp1   p10   0     0
rp1   p10   p1    1k
vp1b  p1b0  0     {vddd}
rp1b  p1b0  p1b   1k
vp2   p20   0     {vddd}
rp2   p20   p2    1k
vp2b  p2b0  0     0
rp2b  p2b0  p2b   1k

* Mode levels
vlow  low0  0     0
rlow  low0  low   1k
vhigh high0 0     {vddd}
rhigh high0 high  1k

* ==============================================================================
* Quiet and fast integrators
* ==============================================================================

* The bottom plates of Cs step from +0.6 to -0.6 V differential, so the
* output steps by Cs / Ci x 1.2 V = 0.24 V, the full-scale step of p2.
vstep step  0     pwl(0 0.6 100n 0.6 101n -0.6)
einp  ip0   vcm   step 0  0.5
einn  in0   vcm   step 0 -0.5
rinp  ip0   bp    100
rinn  in0   bn    100

* Cs 1 pF and Ci 5 pF a side, the second integrator's 0.2 pF as the load.
* The summing nodes hold VCMI at DC through 1 GOhm, far slower than the run.
.subckt slewcopy bp bn outp outn vcm vcmi vbp vbpc vbnc vbn modep moden p1 p1b p2 p2b vdda
xcsp  bp    sump  cap_cmim w=25.82u l=25.82u m=1
xcsn  bn    sumn  cap_cmim w=25.82u l=25.82u m=1
xcip  sump  outn  cap_cmim w=57.74u l=57.74u m=1
xcin  sumn  outp  cap_cmim w=57.74u l=57.74u m=1
xclp  outp  0     cap_cmim w=11.55u l=11.55u m=1
xcln  outn  0     cap_cmim w=11.55u l=11.55u m=1
rsp   sump  vcmi  1g
rsn   sumn  vcmi  1g
xota  sump sumn outp outn vcm vbp vbpc vbnc vbn modep moden p1 p1b p2 p2b vdda 0 ota1

* The control node keeps the charge that the switched capacitors give it.
* At DC that charge is a level shift of VBN - VCM from the output common
* mode, so a controlled source writes it onto the node.
ecm   k     0     value={(v(outp)+v(outn))/2 + v(vbn) - v(vcm)}
rcm   k     xota.ctrl 1k
.ends slewcopy

xq    bp bn outpq outnq vcm vcmi vbp vbpc vbnc vbn low high p1 p1b p2 p2b vdda slewcopy
xf    bp bn outpf outnf vcm vcmi vbp vbpc vbnc vbn high low p1 p1b p2 p2b vdda slewcopy

* ==============================================================================
* Measurement
* ==============================================================================

* The slew rate is read between 20% and 80% of the step, which reads a
* step that settles linearly as 0.43 of its initial rate, so a linear
* step is never taken for a faster one.
.tran 0.1n 600n 0 0.5n
.save v(outpq) v(outnq) v(outpf) v(outnf)

.control
run
foreach copy q f
  let vod = v(outp$copy) - v(outn$copy)
  meas tran before find vod at=99n
  meas tran after find vod at=599n
  let step = after - before
  let low = before + 0.2*step
  let high = before + 0.8*step
  meas tran t20 when vod=$&low cross=1 from=100n
  meas tran t80 when vod=$&high cross=1 from=100n
  let rate = 0.6*abs(step)/(t80 - t20)
  let rate_vus = rate*1e-6
  let step_mv = abs(step)*1e3
  set rate_$copy = "$&rate_vus"
  set step_$copy = "$&step_mv"
end
echo "sr_quiet_vus = $rate_q"
echo "sr_fast_vus = $rate_f"
echo "step_quiet_mv = $step_q"
echo "step_fast_mv = $step_f"
.endc
.end
