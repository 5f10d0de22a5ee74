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

* The four circuits below share one operating point, which each analysis
* solves again. With ngspice's 100 Newton iterations it depended on the
* order of the extracted wiring: at ss one order gave no operating point and
* another took source stepping to a wrong one, with a 7 MHz p2 pole where
* the others give 25 MHz. With 1000, dynamic gmin stepping ends on the same
* point at every order tried (design notes, section 1.48).
.option itl1=1000

* ngspice has no periodic noise analysis, so each phase is frozen with its
* switches on or off and its output noise integrated up to 10 GHz. p1 leaves
* the noise sampled across Cs, p2 the noise held on Ci at its end. The
* figures are an estimate, put together by measure.noise.
*
* The integrating phase starts at fs/(2 pi^2), not at 1 kHz. Shot noise of
* the gate and junction currents charges the frozen summing node as a
* random walk, whose held noise grows as 1/f^2 towards the lower limit. In
* the modulator only each clock's charge counts, with variance S_i T/2 for
* a one-sided density S_i, and that equals the frozen integral from
* fs/(2 pi^2) up. Noise that is white below the loop pole does not move.
.subckt phase X1P X1N HELD
+ P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB MODE MODEB CH CHB RST RSTB
vdda  vdda  0     {vdd}
vddd  vddd  0     {vddd}
vcm   cm0   0     {vdd/2}
rcm   cm0   vcm   10 noisy=0
vrp   rp0   0     {vdd/2+0.3} ac 1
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
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB CH CHB CH CHB RST RSTB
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
xsc   vinp vinn vrefp vrefn vcm vcmi vcm vcm vcmi vcmi vcm vcm vcmi vcmi vcm vcm
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB P2 P2B P2 P2B P2 P2B vddd 0 int1_sc

* differential voltage across both Cs
etop  sa    0     xsc.topp xsc.botp 1
ebot  SENSE sa    xsc.topn xsc.botn -1
.ends sample

* ota1 alone in the quiet mode, open loop, for its input-referred flicker.
* The chopper moves that flicker to fs/2 and its odd multiples, so the
* estimate needs the density there (measure.noise, chopped_flicker_power).
.subckt amp OUTP OUTN
vdda  vdda  0     {vdd}
vddd  vddd  0     {vddd}
ibias vdda  ibias 5u
vcm   cm0   0     {vdd/2}
rcm   cm0   vcm   10 noisy=0
vlow  low   0     0
vhigh high  0     {vddd}
xbias ibias low high vbp vbpc vbnc vbn vcmi vdda 0 bias
vid   d     0     0 ac 1
einp  ip0   vcmi  d 0  0.5
einn  in0   vcmi  d 0 -0.5
rinp  ip0   inp   100 noisy=0
rinn  in0   inn   100 noisy=0
xota  inp inn OUTP OUTN vcm vbp vbpc vbnc vbn low high low high high low vdda 0 ota1
xclp  OUTP  0     cap_cmim w=11.55u l=11.55u m=1
xcln  OUTN  0     cap_cmim w=11.55u l=11.55u m=1
ecm   k     0     value={(v(OUTP)+v(OUTN))/2 + v(vbn) - v(vcm)}
rcmk  k     xota.ctrl 1k noisy=0
.ends amp

xa    ap    an    amp

vdd   hi0   0     {vddd}
rhi   hi0   hi    1k
vss   lo0   0     0
rlo   lo0   lo    1k

* sampling phase, and the integrating phase with y = +1 in each mode
*      X1P   X1N   HELD P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB MODE MODEB CH CHB RST RSTB
xq     q1p   q1n   qh   lo hi  lo  hi   hi lo  hi  lo   hi  lo   lo  hi   lo  hi   lo  hi   lo   hi    lo hi lo hi phase
xf     f1p   f1n   fh   lo hi  lo  hi   hi lo  hi  lo   hi  lo   lo  hi   lo  hi   hi  lo   hi   lo    lo hi lo hi phase
*      SENSE P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB
xs     ss    hi lo  hi  lo   lo hi  lo  hi   lo  hi   lo  hi   lo  hi   lo  hi    sample

.control
noise v(ss) v.xs.vinp dec 20 1k 10g 1
setplot noise2
print all > noise_sample.txt
noise v(qh) v.xq.vinp dec 20 64.85k 10g 1
setplot noise4
print all > noise_quiet.txt
noise v(fh) v.xf.vinp dec 20 259.4k 10g 1
setplot noise6
print all > noise_fast.txt
noise v(ap,an) v.xa.vid dec 20 10 5k 1
setplot noise8
print all > noise_amp_band.txt
noise v(ap,an) v.xa.vid lin 41 635k 645k 1
setplot noise10
print all > noise_amp_half.txt
noise v(ap,an) v.xa.vid lin 41 19.835meg 19.845meg 1
setplot noise12
print all > noise_amp_high.txt

* closed-loop p2 pole of the quiet integrator, from the reference input
ac dec 40 10k 1g
let gain = db(v(qh))
meas ac flat find gain at=100k
let corner = flat - 3
meas ac p2_pole_hz when gain=$&corner fall=1
print p2_pole_hz > p2_pole.txt
.endc
.end
