* ------------------------------------------------------------------------------
* noise.sp   first integrator sampled thermal noise, .noise estimate
* ------------------------------------------------------------------------------
.include ../spice/int1.spice

* Resonator units that are off in a phase float, held only by the junction
* leakage of their transmission gates. At ff and 85 C the operating point of
* the three frozen circuits together then fails, and every node comes out as
* NaN; a 100 GOhm shunt on every node gives them a DC level. It is a matrix
* conductance without noise, 3000 times the impedance of 5 pF at 1 kHz, where
* the thermal band starts.
.option rshunt=1e11

* ngspice has no periodic noise analysis, so each phase is frozen with its
* switches on or off and its output noise integrated from 1 kHz to 10 GHz.
* p1 leaves the noise sampled across Cs, p2 the noise held on Ci at its end.
* The figures are an estimate, put together by measure.noise.
.subckt phase X1P X1N HELD
+ P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB MODE MODEB
vdda  vdda  0     {vdd}
vddd  vddd  0     {vddd}
vcm   cm0   0     {vdd/2}
rcm   cm0   vcm   10 noisy=0
vrp   rp0   0     {vdd/2+0.3}
rrp   rp0   vrefp 10 noisy=0
vrn   rn0   0     {vdd/2-0.3}
rrn   rn0   vrefn 10 noisy=0
ibias vdda  ibias 5u
vinp  inp0  0     {vdd/2} ac 1
rinp  inp0  vinp  100 noisy=0
vinn  inn0  0     {vdd/2}
rinn  inn0  vinn  100 noisy=0
vx2p  x2p   0     {vdd/2}
vx2n  x2n   0     {vdd/2}

xbias ibias MODE MODEB vbp vbpc vbnc vbn vcmi vdda 0 bias
xint1 vinp vinn vrefp vrefn vcm vcmi x2p x2n X1P X1N
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB
+     vbp vbpc vbnc vbn MODE MODEB vdda vddd 0 int1
xcl1  X1P   0     cap_cmim w=11.55u l=11.55u m=1
xcl2  X1N   0     cap_cmim w=11.55u l=11.55u m=1

* The summing nodes and the CMFB control node hold charge, so inductors of
* 1 GH set them at DC and leave them open over the band integrated.
lsp   xint1.sump vcmi 1e9
lsn   xint1.sumn vcmi 1e9
ecm   kcm   0     value={(v(X1P)+v(X1N))/2 + v(vbn) - v(vcm)}
lcm   kcm   xint1.xota.ctrl 1e9

* The charge held on Ci when p2 ends is the state that the next clock keeps,
* so the output is the differential voltage across both Ci.
ecip  ha    0     X1P xint1.sump 1
ecin  HELD  ha    X1N xint1.sumn -1
.ends phase

* In p1 the OTA is cut off from Cs, so the sampling network is simulated alone
* with its summing and output nodes held by the bench.
.subckt sample SENSE P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB
vddd  vddd  0     {vddd}
vcm   vcm   0     {vdd/2}
vcmi  vcmi  0     0.3
vrp   vrefp 0     {vdd/2+0.3}
vrn   vrefn 0     {vdd/2-0.3}
vinp  inp0  0     {vdd/2} ac 1
rinp  inp0  vinp  100 noisy=0
vinn  inn0  0     {vdd/2}
rinn  inn0  vinn  100 noisy=0
xsc   vinp vinn vrefp vrefn vcm vcmi vcm vcm vcmi vcmi vcm vcm
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB vddd 0 int1_sc

* differential voltage across both Cs
etop  sa    0     xsc.topp xsc.botp 1
ebot  SENSE sa    xsc.topn xsc.botn -1
.ends sample

vdd   hi0   0     {vddd}
rhi   hi0   hi    1k
vss   lo0   0     0
rlo   lo0   lo    1k

* sampling phase, and the integrating phase with y = +1 in each mode
*      X1P   X1N   HELD P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB MODE MODEB
xq     q1p   q1n   qh   lo hi  lo  hi   hi lo  hi  lo   hi  lo   lo  hi   lo  hi   lo  hi   lo   hi    phase
xf     f1p   f1n   fh   lo hi  lo  hi   hi lo  hi  lo   hi  lo   lo  hi   lo  hi   hi  lo   hi   lo    phase
*      SENSE P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB
xs     ss    hi lo  hi  lo   lo hi  lo  hi   lo  hi   lo  hi   lo  hi   lo  hi    sample

.control
noise v(ss) v.xs.vinp dec 20 1k 10g 1
setplot noise2
print all > noise_sample.txt
noise v(qh) v.xq.vinp dec 20 1k 10g 1
setplot noise4
print all > noise_quiet.txt
noise v(fh) v.xf.vinp dec 20 1k 10g 1
setplot noise6
print all > noise_fast.txt
noise v(qh) v.xq.vinp dec 20 10 5k 1
setplot noise8
print all > noise_band.txt
.endc
.end
