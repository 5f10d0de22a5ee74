.. ------------------------------------------------------------------------------
.. design_notes.rst   design failures, their causes and fixes
.. ------------------------------------------------------------------------------

==================================
speedswitch-modulator design notes
==================================

Each entry gives a failure met while the circuit was built, its cause and the
fix. Attempts at a missed limit are recorded under section 2 with what was
changed and what it gave.

1 Design failures
=================

1.1 Integrator sign
-------------------

The first wiring of int1_sc placed each Ci from the summing node of the
positive path to the negative output, as for an inverting integrator. A
scratch run of the loop with behavioural stand-ins for the OTAs, clock
generator and comparator (not kept in the project) drove both integrators
away from zero at +50% input. With bottom-plate sampling in p1 and transfer
in p2 the charge Cs (VINP - VDACP) lands on the summing node, so the output
on the same side rises by (Cs/Ci) (VINP - VDACP). Both integrators were
therefore inverted, which turns the second-order loop unstable. Each Ci now
runs from its summing node to the output of the same side, and the summing
node of the positive path drives the inverting input of the OTA.

1.2 Operating point of the latches
----------------------------------

The first whole-modulator runs computed an operating point with the clocks
at rest. The cross-coupled NAND gates of clkgen and the SR latch of the
comparator have two stable states, and gmin and source stepping both failed.
ngspice then fell back to a transient operating point, which converged for
one copy of the modulator but not for two (the power and int1_settle decks).
Every transistor run of the whole circuit now starts from 0 V with uic, the
supplies, references and bias current ramp in 1 us, and RST_N is released
and the clock started once they are up. The block benches of the clock
generator and the comparator start with uic for the same reason.

1.3 Nodes with no DC path
-------------------------

The resonator units that are switched off in the quiet mode, and every
capacitor plate behind an open switch, have no DC path. The operating point
of the noise bench failed on them, even for int1_sc alone. The simulator
option rshunt = 1e12 puts 1 TOhm on every node, which moves the summing
nodes by about 9 uV over a 150 us run and adds no noise in the band that is
integrated.

1.4 Relative tolerance of the long runs
---------------------------------------

A relative tolerance of 1e-3 halved the run time of a 193-clock transient,
and the fast-mode DC level at +50% moved by only 0.05 mV against 1e-4. The
quiet-mode run at 0% then stopped at 20.7 us with a time step too small at
the common-mode reference. Every run keeps reltol = 1e-4 with the gear
method, and the four runs of modulator_tt are started side by side instead.

1.5 Noise held at the end of p2
-------------------------------

The first noise bench took the noise of the integrator output x1 in p2 and
referred it to the input through a1. That gave 92.5 uVrms in band at tt,
because it counts the noise of the virtual ground, which is not kept: in p1
the summing node is driven again by the OTA. The state that the next clock
keeps is the charge on Ci, so the bench now integrates the voltage across
both Ci, which is (Cs + Cp) / Ci times the summing-node noise. The same
circuit then gives 20.1 uVrms.

1.6 Gain of the first OTA
-------------------------

A plain folded cascode reached only 52 to 55 dB, because the intrinsic gain
of an sg13_lv NMOS is about 20 to 30 at the lengths that fit the headroom.
Each NMOS cascode got a two-transistor booster (a PMOS level shift and an
NMOS common-source stage), which holds the fold node near 0.2 V. The first
sizing still gave 45 dB in the fast mode at ss and 85 C, a crossing outside
CI, so the cascodes were resized for 56 dB there.

1.7 Mode change and the CMFB
----------------------------

With every sink leg of the fast mode switched onto the CMFB control node,
the charge shared on each change of MODE upset the output common mode for
about 6 us. Only the quiet leg is now under CMFB control, and the three fast
legs take VBN from the bias bank.

1.8 Clock generator delays
--------------------------

The first delay elements discharged cap_cmim capacitors through long NMOS
devices. The capacitor's corner spread of 10% added to that of the NMOS,
and the early-phase lead varied by a factor of 1.68 from ss to ff, too much
for the window of 0.5 to 1 ns. NMOS gate capacitors track the oxide of the
long devices, and the ratio fell to about 1.3.

1.9 Comparator offset
---------------------

The first StrongARM sizing had an offset of 8.1 mV rms in 20 mismatch
samples at tt. A larger input pair and latch brought it to 4.2 mV rms
(largest 9.5 mV), against the 20 mV that the loop shapes away.

1.10 Noise and flicker of the first OTA
---------------------------------------

With the first sizing the noise bench gave 20.1 uVrms at tt against the
limit of 20, and 75 uVrms of in-band flicker against 5 in the budget. The
booster devices (a PMOS source of 1.2/1 um and an NMOS of 0.15/2.4 um) gave
about half of the flicker and 15% of the white noise, because booster noise
reaches the input through the low intrinsic gain of the kit. The boosters
got devices of 8/5 um and 0.5/6 um, the sinks and sources moved to gm/ID 10
with L of 4 and 2 um, and the input pair to L = 0.35 um at gm/ID 25. The
bench then gave 15.1, 12.3 and 19.4 uVrms at tt, ss and ff, and 35 uVrms of
flicker at tt. The flicker record at ff (267 uVrms) is not trusted: at 85 C
junction leakage rolls the integrator off below about 1 kHz, so the band
record is not the charge held on Ci there.

1.11 Time step at the common-mode reference
-------------------------------------------

In the whole CI run the fast-mode run of modulator_tt at -50% stopped at
22.6 us, and startup at ss at 3.3 us, with a time step too small at the VCM
node of the bench. That node had only the 10 ohm source resistance against
the charge that the CMFB and resonator switches take from it every phase.
The references and VCM now carry 100 pF of decoupling, as the output of a
reference buffer would. The fast-mode run at -50% then ran through at tt and gave
0.051% FS.

That was not enough. The next whole CI run stopped the quiet-mode run of
modulator_tt at 0% at 82.6 us and startup at tt at 101.7 us, each on the
first point of a rising clock edge, again with the trouble at VCM. The
startup deck of that run, with its netlist unchanged, was rerun alone in
ngspice with one change at a time: itl4 = 100 stopped at the same 101.719
us; a maximum step of 5 ns, the KLU solver, VCM from 100 ohm, and abstol =
100 pA with vntol = 10 uV each ran through with 5 clocks. VCM from 100 ohm
together with the looser tolerances then stopped the fast-mode runs of
modulator_tt at 0% and -50% at 4.22 and 19.85 us, again on rising edges.
That fast run at 0%, cut to 4.6 us, stops in 81 s and was rerun with one
change at a time: the KLU solver and gmin = 1e-10 stopped at the same
point; a maximum step of 1 ns, rshunt = 1e9, no VCM capacitor and the
trapezoidal method ran through. Saving every node, the run shows the
steps growing to 19.7 ns, the default maximum of a 20 ns print step,
before the one that lands on the clock edge; from there no step, down to
2.5e-20 s, converges. "VCM" is only the first node that the convergence
test reaches, so it names no culprit.

A single passing run proves little, since any change moves every later
time point. What the stopped runs share is the step limit: each had a 20
ns print step and so a 20 ns maximum step. agree_fast (10 ns) and
int1_settle (1 ns) never stopped, though agree_quiet (20 ns) did not stop
either in its six runs over two whole CI runs. Every whole-modulator deck
now limits the step to 2 ns, and the tolerances, the solver and the 10 ohm
VCM source are as before. In the next two whole CI runs all 14
whole-modulator runs each (agree at three corners in both modes, startup
at three corners, power, and the four of modulator_tt) ran through.

1.12 Top-plate switches cut off at ss
-------------------------------------

At ss, 1.08 V and -40 C the fast full-scale step of int1_settle moved x1 by
220 mV instead of 240 mV within p2. The top plate of the Cs whose bottom
plate rises with the DAC jumps to about 0.8 V at the start of p2, and the
NMOS-only top-plate switch, with its gate at 1.08 V and the summing node at
0.52 V, barely conducts: the charge crept through it for the whole of p2.
Every top-plate switch of int1_sc and int2_sc (Cs, Cr, Cs2a, Cs2b, to VCMI
and to the summing node) is now a transmission gate on P1E and P1EB or P2E
and P2EB, which clkgen already made. The step then completed (238.6 mV) and
the noise at tt moved from 15.0 to 15.1 uVrms (`signoff sim` of
int1_settle and noise, schematic).

1.13 Settling measured before the operating point
-------------------------------------------------

int1_settle judged the fast mode at clocks 12 and 13, 2.4 us after the
supply ramp. At ss and -40 C the summing nodes of int1 were then still at
0.52 V on their way from start-up to VCMI, which left the PMOS tail source
74 mV, and the step took 89 ns. The same run, continued to 10 us and read
clock by clock, shows VCMI and the summing nodes reaching 0.33 V after
about 40 fast clocks (8 us), and from clock 20 on every step settles in 48
to 50 ns. The bench now judges the fast mode at clocks 44 and 45 and the
quiet mode at clocks 12 and 13, both about 9 us after the ramp. The slow
start at ss stays inside the VALID hold-off after reset (3 words, 192 fast
clocks).

1.14 Operating point of the noise bench at ff
---------------------------------------------

With transmission gates on the top plates, the noise bench stopped at ff
and 85 C: its operating point failed with every node at NaN, though each
of its three frozen circuits converged alone. Resonator units that are off
in a phase float between the junction leakages of an NMOS and a PMOS. The
noise deck now puts a 100 GOhm shunt on every node (the other benches keep
1 TOhm); it is a matrix conductance without noise. At tt the white noise
is 15.10 uVrms with either shunt. At ff, where 1 TOhm gives no operating
point, 10 GOhm and 100 GOhm gave 19.88 and 19.82 uVrms (`signoff sim` of
noise, schematic). The in-band flicker record at tt rose from 38 to 45
uVrms, so that record, which no row judges, depends on the shunt below
1 kHz.

1.15 Chopper noise of the first integrator
------------------------------------------

With ota1 chopped, the noise bench gave 16.22 uVrms at tt against 15.10
before (`signoff sim` of noise, schematic). Read device by device, the two
input-chopper switches (12/0.3 um) gave 24% of the integrating-phase white
noise, as much as the input pair. Only a fifth of that was their channel
noise. The rest came from the shot noise of their gate currents, which the
frozen bench integrated as a random walk (section 1.16). The switches were
widened to 20/0.3 um (95 ohm at VCMI, ff), and the DAC switches, which sit
in series with Cs in p2 and gave 7%, to 8/0.13 um.

1.16 Gate-current shot noise in the frozen integrator
-----------------------------------------------------

The gate and junction currents of every device on a summing node charge
the frozen node, so their held noise grows as 1/f^2 towards the lower end
of the integral. Integrated from 1 kHz, 10 kHz and 100 kHz, the gate
shot-noise parts (igs, igd) of the quiet record gave 11.4, 3.6 and 1.1 uV,
while the channel noise (idid) gave 25.4 uV each time (ngspice on the
noise deck of the tt run, schematic). The modulator does not hold that
random walk: each clock's charge q adds to x1 as an input of q / Cs, with
variance S_i T / 2 for a one-sided current density S_i, and that equals the
frozen integral from fs / (2 pi^2) up. The integrating-phase records now
start at 64.85 kHz (quiet) and 259.4 kHz (fast). White noise below the loop
pole does not move. With the switches of section 1.15 the bench gave 17.66
uVrms at ff (schematic) and 17.81 uVrms once ota1 and int1_sc were
extracted.

1.17 Flicker after chopping
---------------------------

The frozen-integrator band record gave 45 uVrms at tt and 311 uVrms at ff,
because junction leakage rolls the frozen integrator off below about 1 kHz.
It is no longer printed. The noise deck now runs ota1 alone, open loop in
the quiet mode, and takes its input-referred flicker over 10 Hz to 5 kHz
(17.57 uVrms at tt, 19.39 at ff) and over fs/2 +- 5 kHz and 31 fs/2 +- 5
kHz, through which a power law is drawn (slope 0.997 to 0.998). The
integrator keeps the summing-node voltage at each p2 end, so chopping by
(-1)^n moves every odd multiple of fs/2 into the band with weight 1, under
the closed-loop p2 response, whose pole the deck reads from the reference
input (25.6 MHz at tt, 19.1 MHz at ff extracted). measure.noise sums that
to 100 poles. The chopped flicker is 1.40 uVrms at tt and 1.50 uVrms at ff
(extracted), against 5. tests/test_noise.py checks the sum against numpy
1/f noise sampled at each p2 end and chopped.

1.18 First decision after the reset
-----------------------------------

With both integrators reset, x2 is exactly 0 V differential in a nominal
simulation when the reset ends, so the comparator's first decision would
fall on a balanced input and leave the latch metastable, the fault that
the preset of BIT was there to avoid. clkgen therefore frees the
comparator's latch (ARM) one clock after the integrators. The first
integrating clock takes y = +1 from the preset, and x2 has moved before
the latch decides.

1.19 Run time of the clock-generator bench
------------------------------------------

With the chopper and reset flip-flops, clkgen_phases took 8.7 CPU-minutes
at tt with a 50 ps step limit. A 500 ps limit gave the same gap and lead
to 1 ps (1.782 and 0.702 ns) and moved the chopper delay from 0.885 to
0.980 ns, which is read from an edge of 0.45 ns (`signoff sim` of
clkgen_phases at tt, schematic).

1.20 Drawn core
---------------

ota1 and int1_sc are drawn by layout/core.tcl and layout/int1_sc.tcl and
pass the kit's DRC and netgen LVS (`signoff run signoff/core.toml`, SIGNOFF
PASS). The failures met while drawing, each with its fix, were these:

- Magic refuses two equal generated cells on one spot, so each instance is
  created at its own spot and then moved.
- The kit's size conversion turns "54u" into 0, so the script computes the
  finger widths itself.
- Metal2 gate bars came 0.105 to 0.15 um from full-length drain and source
  vias (M2.b); the vias now cover 80%.
- Small Metal1, Metal2 and Via1 pads broke M1.d, M2.d and V1.c, and single
  riser tracks M5.d; the pads and tracks were enlarged.
- Adjacent INN and OUTP tracks coupled 4.4 fF and cut the extracted DC loop
  gain at tt from 73.1 to 63.9 dB; the tracks were reordered with the
  inputs farthest from the outputs.
- Magic's cap_cmim generator refuses plates under 2 um and leaves no Vmim
  cut at 1.29 um (MIM.h), so the Cr units are painted directly.
- A TopMetal1 tab narrower than its plate formed a diagonal neck (TM1.a);
  the tab now covers the plate's width.
- A two-finger device's source strap stopped short of its riser in
  wire_mos; int1_sc.tcl adds a Metal3 bridge.
- Long parallel resonator tracks coupled up to 16 fF and put Cs:Ci 0.73%
  off at tt; wider device gaps brought it to 0.13%.

The extracted resonator units are 23 to 27 fF a side instead of 10.8 fF,
because their routing to the switches adds 12 to 16 fF, and P and N differ
by 3.6 fF. signoff/pending lists it (int1-resonator-wiring).

1.21 Gain of the first OTA at the crossed corners
-------------------------------------------------

The whole crossings configuration (`signoff run signoff/crossings.toml
-j 3`, the run behind `make crossings`, schematic, 1245 s) met every row
but one. The figures, worst of the crossings that each bench runs, are
given in the following table.

=====================  ==========================  ======================
Bench                  Crossings                   Worst figures
=====================  ==========================  ======================
ota1_gain              the four of every block     51.42 dB fast and
                                                   55.54 dB quiet at
                                                   ff_hot_low (miss);
                                                   met elsewhere
ota1_loop              the four                    pm 74.5 deg,
                                                   cm_pm_ota1 79.1 deg
ota2_loop              the four                    pm 74.3 deg,
                                                   cm_pm_ota2 67.8 deg
int1_settle            the four                    settle_fast 51.7 to
                                                   62.1 ns, settle_quiet
                                                   92.0 to 101.6 ns
comparator_decide      the four, sf and fs         delay 0.654 to 0.974 ns
clkgen_phases          the four, sf and fs         gap 1.528 to 2.058 ns,
                                                   lead 0.598 to 0.806 ns,
                                                   chop 0.826 to 1.143 ns
=====================  ==========================  ======================

An earlier crossings run of ota1_gain and ota1_loop alone on the same
ota1 gave 69.3 to 76.0 dB at the other three crossings. The four
crossings of every block are ss_cold_high (ss, -40 C, 1.32 V),
ff_hot_low (ff, 85 C, 1.08 V), ss_bcs (ss transistors, bcs passives) and
ff_wcs (ff transistors, wcs passives).

The miss at ff_hot_low is a headroom limit. Operating points of the gain
deck at the -0.4 V end of the swing (scratch ngspice decks, schematic)
put OUTP at 0.344 V and the fold node at 0.304 V, so the boosted NMOS
cascode has 41 mV across it against a saturation voltage of 166 mV, while
the fold sink has 0.30 V against 0.22 V. The low side needs about 0.38 V
and the high side about 0.356 V, against 0.344 and 0.336 V at 1.08 V. The
fold node, set by the booster's level shift, follows temperature rather
than process, by about +1 mV/K: 0.187 V at ss and -40 C, 0.243 V at tt,
0.247 V at ss_bcs, 0.240 V at ff_wcs and 0.306 V at ff and 85 C, because
the booster's input device MAP runs in strong inversion and its level
shifter MLSP in weak inversion. The attempts, and the change that met
the row at every crossing, are in section 2.4.

1.22 Summing nodes after the reset at ss
----------------------------------------

With ota1 and int1_sc extracted, int1_settle at ss found no entry into the
0.1% band by the end of p2 four clocks after the release (89.1 ns, the
whole of p2). Read at that clock, the summing node SUMP was at 0.519 V and
VCMI at 0.414 V, against 0.322 and 0.323 V at clock 44, where the same
step settles in 64.9 ns (`signoff sim` of a fast-only copy of the deck at
ss, extracted). The output common mode was still rising when the reset
ended after eight clocks, and the floating summing nodes followed it
through Ci. The attempts are recorded in section 2.2.

1.23 CPU time of the whole-modulator runs
-----------------------------------------

A fast run at 0% input of 48 clocks at tt (schematic, ngspice alone,
rusage) was repeated at step limits of 2, 4 and 8 ns and relative
tolerances of 1e-4 and 1e-3, and with one option changed at a time. The
CPU time and the time points per clock are given in the following table.
The machine ran other simulations at the same time, so the times compare
with each other only.

============  ======  =======  ==========  ==========  ===========================
Mode          Limit   reltol   CPU/clock   Points      Result
============  ======  =======  ==========  ==========  ===========================
fast          2 ns    1e-4     8.74 s      600 + 223   through, reference bits
fast          4 ns    1e-4     8.49 s      555 + 223   through, same bits
fast          8 ns    1e-4     8.11 s      536 + 224   through, same bits
fast          2 ns    1e-3     4.52 s      299 + 84    through, same bits
fast          8 ns    1e-3     4.10 s      229 + 84    through, same bits
fast          2 ns    1e-4     7.73 s      439 + 146   trtol = 20, same bits
fast          2 ns    1e-4     9.13 s      452 + 149   trapezoidal, same bits
fast          2 ns    1e-4     6.04 s      318 + 92    chgtol = 1e-13, stopped at 8.5 us
quiet         2 ns    1e-4     14.92 s     887 + 226   through, reference bits
quiet         4 ns    1e-4     9.76 s      700 + 229   through, same bits
quiet         8 ns    1e-4     9.22 s      609 + 230   through, same bits
quiet         2 ns    1e-3     9.38 s      687 + 81    stopped at 4.52 us
quiet         2 ns    1e-4     9.51 s      726 + 141   trtol = 20, same bits
============  ======  =======  ==========  ==========  ===========================

Points are accepted plus rejected time points per clock. The runs took
place under different loads, so the CPU times compare poorly: the
reference fast run and its copy with gmin = 1e-10 made the same 137874
Newton iterations in 419 and 587 s. Device evaluation takes 90% of a run,
so the iterations are the measure. A fast clock at tt takes 2870 of them,
a quiet clock 3440. About 450 points of every clock, in either mode, fall
within 4 ns of the two clock edges at a median step of 13 ps and take 86%
of the iterations of a fast clock. There the node with the largest error
estimate lay in clkgen in 63% of the steps, in the switches and plates of
the two integrators in 20% and in the comparator in 11%. The 2 ns limit
adds 80 points to a fast clock and 370 to a quiet one, so a 4 ns quiet
limit saves 11% of the iterations and 8 ns 16%, with the same bits.

A tolerance of 1e-3 halves the iterations, and chgtol = 1e-13 cuts them by
42%, but both let the step grow to 230 to 400 ps across the non-overlap
gap, and a quiet run at 1e-3 stopped at 4.52 us and a fast run with
chgtol = 1e-13 at 8.52 us, each 2.6 to 2.8 ns after a rising edge, on the
first point after such a step had carried the first early-phase inverter
of clkgen into its switching. Every deck therefore keeps 1e-4. The
quiet-mode decks (agree_quiet, the quiet runs of modulator_tt, startup)
take a 4 ns limit, below the 5 ns run that passed before section 1.11 was
written. With 4 ns the startup deck ran through at tt, ss and ff and gave the
same figures as at 2 ns to 0.05 mV (5, 5 and 7 clocks; 11.25, 11.30 and
15.03 mV, `signoff sim`, schematic), and int1_settle at tt with 2 ns
gave 59.64 and 96.83 ns against 59.76 and 97.06 ns at 1 ns (schematic).
The runs that stopped at 20 ns are
kept in ``make regress``. On
the chopped circuit the fast ones ran through at 20 ns and at 2 ns, and
the quiet and start-up cases were not run to their stop time.

With choppers and reset the schematic runs grew dearer as well: the agree
runs of a whole CI run on a clean clone had run for more than 50 minutes,
eight side by side, when this was written. mode_switch, which has no row
yet, is left out of CI, int1_settle takes a 2 ns limit instead of 1 ns,
and the long benches get 90 to 200 minutes.

With ota1 and int1_sc extracted, the whole modulator holds 770 MOS devices
instead of 562, because every finger of a drawn device is a device of its
own, and the six agree runs of a whole CI run ended at their 60-minute
limit without a result, on a machine that ran other simulations. The whole-modulator benches
therefore take the schematics of ota1 and int1_sc, with their estimated
wire loads, and signoff/core.toml judges the drawn cells on their
extraction (ota1_gain, ota1_loop, int1_settle and int1_caps, section
1.25).

1.24 Reset length, VCMI and shorter DC runs
-------------------------------------------

A fast-mode copy of int1_settle at ss with VCMI, VBN, CTRL and both common
modes saved (scratch `signoff sim`, schematic, 8 reset clocks) showed the
cause of the ss miss. VBN overshoots to 1.03 V in the second clock after
the ramp, the CMFB refresh drives CTRL of ota1 to about 50 mV, and the
output common mode of ota1 stays between 0.05 and 0.15 V for the whole
reset, while VCMI rises from 0.06 to 0.30 V. After the release CTRL climbs
from 0.19 to 0.42 V over seven clocks: the refresh capacitors (67 fF a
side) share their charge with CTRL, which carries the gates of the fold
sinks, so the loop corrects a few tenths of its error a clock. The output
common mode moves the summing nodes through Ci, to 0.53 V against VCMI.

The fix of attempt 4 in section 2.2 is applied: RST_N is held for 24
clocks in every bench and in the datasheet, and VCMI comes from 25 uA
into 12 kOhm (bias.sch). With it int1_settle gave settle_fast 59.6, 52.7
and 66.5 ns at tt, ss and ff, and settle_quiet 97.1, 101.9 and 103.7 ns
(`signoff sim`, schematic). mode_switch gave 2.54 us at tt and 3.90 us at
ss, startup 5 clocks and 9.84 mV at tt, and power 0.457 / 0.164 mW at tt
(`signoff sim`, schematic). Not run on this state: int1_settle extracted,
mode_switch at ff, startup at ss and ff, agree_quiet, modulator_tt, and
agree_fast at ss and ff.

The DC window shrank so that the runs pay for the longer reset. An ideal
loop (tests/reference_loop.py) at 71 inputs from -0.35 to +0.35 V and ten
start offsets gave these worst errors of the sinc3-weighted mean
(/tmp script, model, not kept):

========  =======  ======  ============  ============
Boxcar    Dropped  Bits    Worst quiet   Worst fast
========  =======  ======  ============  ============
54        32       192     0.024% FS     0.055% FS
32        16       110     0.079% FS     0.096% FS
24        16       86      0.153% FS     0.156% FS
16        12       58      0.311% FS     0.360% FS
========  =======  ======  ============  ============

A boxcar of 24 after 16 bits keeps the estimate six times inside the 1%
agreement rows, so each DC run takes 24 + 86 + 1 clocks instead of 201.
agree_fast at tt then read 311.02 mV at +50% input, an error of 0.92% FS
against 2 (`signoff sim`, schematic). Earlier 200-clock runs had read
within 0.05% FS. The cause is not known yet: the window accounts for at
most 0.16%, so the rest comes from the circuit after 24 reset clocks or
the VCMI change, and it is a finding for the next stage.

int1_settle and power held two rigs side by side, so every time point of
either mode was paid for twice. Each now runs one rig in the fast mode,
then alterparam and reset, then the quiet mode, and prints its figures by
mode. With eight runs side by side the wall times were 20 min for
int1_settle, 27 min for power, 29 min for mode_switch, 16 min for startup
and 30.5 min for agree_fast.

1.25 The drawn core in the whole loop
-------------------------------------

signoff/core.toml now runs int1_settle as well, with ota1 and int1_sc
from their extraction and the other blocks from their schematics, and
judges every locked row of ota1 and int1_sc there as a ``core_`` row with the
locked limit. The schematics of the blocks around the core come in as
plain subcircuits; xschem writes clkgen's port list on comment lines that
begin with ``*+``, which the sed of layout/core.mk turns back into
continuation lines.

int1_settle on the extraction gave settle_fast 70.9, 65.0 and 75.1 ns and
settle_quiet 193.8, 192.3 and 196.2 ns at tt, ss and ff (`signoff sim` of
signoff/core.toml, about 16 minutes of wall time each with nine runs side
by side). Both rows are met, but the quiet step takes twice the 97 to
104 ns of the schematic (section 1.24), while the fast step takes 10 to
20% longer. The quiet difference came from the deck, whose input stepped
inside the measured p2 (section 1.42).

The three extracted runs would leave five cores idle, so .ci/run starts
signoff/core.toml in the background, runs signoff/modulator.toml beside
it, and prints the core's report after.

1.26 The whole CI run of the drawn core beside the modulator
------------------------------------------------------------

.ci/run on a clean clone of commit 1685c69 with an empty HOME passed in
3338 s of wall time (417 CPU-minutes on 8 cores). signoff/core.toml gave
SIGNOFF PASS with the extracted int1_settle at the figures of section 1.25
to the tenth of a nanosecond; signoff/modulator.toml gave SIGNOFF OPEN,
with only the rows of signoff/pending failing. A second CI run, of commit
b47a565 (the same circuit and benches), gave the same figure for each row
that the README quotes, in 3850 s and 472 CPU-minutes, with the CPU time
of every ngspice run read from ps by scripts/cpu_watch.sh; the README
lists it by bench.

Its DC-level figures at +50% input, the first at ss and ff (schematic):

===========  ==========  ==========  ==========
Row          tt          ss          ff
===========  ==========  ==========  ==========
quiet        0.817% FS   0.897% FS   0.058% FS
fast         0.919% FS   0.984% FS   0.058% FS
===========  ==========  ==========  ==========

modulator_tt read 0.962% FS at tt, the worst of its four levels: -311.5
and -310.7 mV at -50% input (fast, quiet) and -0.35 and -0.17 mV at 0.
With +311.0 mV at +50% (agree_fast, tt), the error is a gain of about
1.037 on the ideal 300 mV, symmetrical in sign, with an offset under
0.4 mV; at ff the gain is within the window's own error (section 1.24).
A gain error points to the ratio of input charge to reference charge at
tt and ss, or to a transient after the reset that scales with the input,
rather than to an offset, which would move all three levels one way. Its cause has not been analysed; the 200-clock runs
before the 24 reset clocks and the 12 kOhm VCMI read within 0.05% FS at
tt. The agreement rows of the next stage will have to either model it or
remove it.

1.27 The DC reading restored
----------------------------

Section 1.24 shortened the DC window to a sinc3 of 24 after 16 dropped
decisions to save CPU time. That eased the specification's own
definition, and the reading is back to a sinc3 of 54 (160 bits) after 32
dropped decisions, counted from the reset's release. Every DC deck runs
the 24 reset clocks plus 193 (agree_fast, agree_quiet, modulator_tt, and
``make modulator`` through agree), and the pytest cases check the window's
length, placement and weights.

1.28 Leak of the chopped first integrator
-----------------------------------------

On the specification's window the whole circuit read 311.01 mV at +50% in
the fast mode at tt, about 0.9% FS high, what an ideal loop with a gain of
1.037 reads. The cause was found with an open-loop copy of the first
integrator (scratch decks, schematic, tt, fast mode, reltol 1e-4): int1
with the real clkgen and bias, int2 as its load with its output free, X2
held at VCM, +0.3 V input and the DAC pattern 1110 from the bench, so that
x1 cycles through four levels from 0 to +0.18 V. x1 was read at the end of
every p2 and its step per clock fitted with a term in x1, a constant and a
term in y. Only the chopper drive was changed between the runs, from bench
sources where named (ideal sources in these scratch decks only). The
results are given in the following table.

==============================================  ========  ================
Chopper drive                                   P0        x1 at end of p1
                                                          over end of p2
==============================================  ========  ================
clkgen's CH and CHB, both choppers together     1.0162    1.019
Both choppers held straight                     1.0018    1.000
One pair, 0.4 ns apart, both low between        1.0156    1.016
One pair, overlapping by 0.3 ns                 0.9795    unsteady
Input pair, then output pair 1 ns later, each   1.0003    1.000
non-overlapping, output PMOS gates apart
Both pairs as above at the same time            1.0186    1.017
Input pair non-overlapping, output chopper      1.0003    1.000
1 ns later on a plain complementary pair
==============================================  ========  ================

With CH and CHB together, CHB rose before CH fell, so all four input
switches conducted at once and joined SUMP to SUMN, while both paths of
the output chopper joined the outputs. x1 collapsed from 0.218 to 0.024 V
within 0.5 ns and the floating summing nodes followed it through Ci to
-0.185 V differential, the swing the review saw. Charge moved between the
summing nodes in proportion to that swing, so x1 came back 1.6 to 1.9%
larger after every turnover. A gap between the edges does not help. With
one pair of phases the PMOS halves of the output chopper conduct in the
gap, and the summing nodes, left floating by the open input chopper, are
pulled to about 0 V by its channel charge, where the difference between
the two sides again costs charge in proportion to x1. Once the input
chopper has turned over, the summing nodes hang on ota1's inputs, and the
swing that the output chopper causes later is taken back without a loss.

The fix turns the input chopper first, on its own non-overlapping phases
CIX and CIS from clkgen (a NOR pair), and the output chopper on CH and CHB
after an SR latch, set by CIX and reset by CIS, has seen the input chopper
finish, through two loaded inverters. int1_sc gains the two ports, and the
drawn cell takes them on two more tracks (DRC and LVS pass). Two project
rows guard the order on clkgen_phases: clock_chop_order (the output chopper
starts after the input chopper's rising phase has reached 90%) and
clock_chop_gap (the input phases apart at 10% of VDDD). On the schematic
clkgen they gave 0.241 to 0.633 ns and 0.052 to 0.23 ns at tt, ss, ff, sf,
fs and the four crossings (scratch decks of clkgen_phases).

1.29 Gain and leak of the first integrator (int1_gain)
------------------------------------------------------

int1_gain opens the loop at the comparator and at int2: y comes from the
bench 5 ns after each rising CLK edge, X2 is driven through 100 ohm, and
int2's output and the comparator stay on as loads. Its 48 schedule clocks
a mode are the loop's own patterns at +0.3, 0 and -0.3 V with x2 at
+-0.2 V, in phases that put each y against x1 at several levels between
-0.3 and +0.3 V, and the second half mirrors the first so that int2's
free output stays in range. measure.int1gain fits the step per clock
(a term in x1, u, y, x2, a constant and one that alternates with the
chopper) on x1 read at the end of p2 and at the end of p1, and apart for
the p2 transfer and the p1 move.

The rows read x1 at the end of p1. That is the value int2 samples, and a
clock from one end of p1 to the next holds all that its p2 step causes:
read at the end of p2, the move that each step leaves to the following p1
(0.05 to 0.1% of the step, against it) belongs to the next clock and makes
the one-clock fit a poor one.

Before the fix (ota1 and int1_sc from the merged extraction, tt, fast,
reltol 1e-4) the end-of-p2 fit gave P0 = 1.0124 and a ratio of 1.0075,
while the p2 transfer alone was exact (ratio 1.0014, P0 0.99993); x1 moved
by about 2% of itself in every p1. On the schematic the terms predicted
the transistors' DC readings at +50% (311.01 and 310.43 mV at tt, 311.26
at ss) within 0.35 mV. reltol 1e-3 gave every term within one standard
error of 1e-4 in half the time, and did not stop.

After the fix (`signoff sim` of int1_gain, merged extraction) the figures
are given in the following table (end of p1, fast / quiet).

======  =================  =====================  =====================
Corner  Ratio              P0                     g
======  =================  =====================  =====================
tt      1.00179 / 1.00184  0.99909 / 0.99917      0.00421 / 0.00083
ss      1.00126 / 1.00145  0.99902 / 0.99914      0.00393 / 0.00083
ff      1.00137 / 1.00099  0.99928 / 0.99929      0.00442 / 0.00086
======  =================  =====================  =====================

gain_error_pct is then 0.184% at tt, 0.145% at ss and 0.137% at ff, and
leak_error -0.00082, -0.00088 and -0.00062, all met. These runs used the
clock generator of section 1.28 before section 1.31 halved it. With the
present one the CI run of commit 5ae8f50 gave gain_error_pct 0.214, 0.184
and 0.150% and leak_error -0.00067, -0.00077 and -0.00055 at tt, ss and
ff (section 2.5). g is about twice its design value with
the drawn core, as int1_caps found for the resonator units (pending
int1-resonator-wiring). The ideal loop with these terms reads 299.12 mV
(fast) and 300.01 mV (quiet) at +50% at tt, 298.95 and 299.95 mV at ss
(scripts/int1gain_loop.py, whole-clock fit at the end of p1). The whole
circuit read 299.36 mV (fast) and 300.08 mV (quiet) at tt, errors of
0.053 and 0.006% FS (``signoff sim`` of agree_fast and agree_quiet, 217
clocks, merged extraction, the same clock generator), so the fitted terms
predict the DC reading within 0.24 mV (0.02% FS), against 311.0 and
310.4 mV before the fix.

1.30 The drawn core in every whole-modulator bench
--------------------------------------------------

``make core-layout`` now extracts ota1 and int1_sc itself. Magic flattens
each cell and extracts it capacitance-only with signoff's options, then
writes it finger by finger and with parallel fingers merged (ext2spice
merge conservative). signoff/modulator.toml names the merged netlist as
the cells' extraction, and signoff matches it against the schematic and
checks that it holds at least half of Magic's capacitance: a planted wrong
gate and a copy with two thirds of its capacitors removed were both
refused. Merged, ota1 holds 47 MOS devices against 182 fingers and
int1_sc 98 against 170, and the whole modulator 563 against 770 (562 on
the schematics; the extra one is the shorted dummy on TAIL). The wiring is
896.1 and 1511.9 fF in both netlists.

Magic gave a merged device its first finger's junction areas times M,
which put 29% too much junction area on TAIL, 20% on FOLDP against 2% on
FOLDN, and 20% too little on SUMP. The make target therefore gives each
merged device its group's sums, node by node, from the finger-by-finger
netlist, and fails unless fingers and wiring agree.

The estimated wire loads of int1.spice are gone: the summing nodes stay
inside int1_sc, and the wire from the outputs to int2 is the X1P and X1N
load of modulator.spice. A 48-clock run at 0% input at tt (reltol 1e-4,
ngspice alone, rusage, the clock generator before section 1.31) cost 8.00
CPU-s a clock on the schematic core, 11.20 finger by finger and 7.92
merged in the fast mode, and 9.05, 12.24 and 7.98 in the quiet mode.
Merged and finger-by-finger runs gave the same decisions.

signoff gives a cell one netlist for every bench of a configuration, so
ota1_offset draws its mismatch samples on the merged devices as well. The
kit scales its spread by 1/sqrt(m w l), so a merged device spreads as the
schematic's device with ng fingers does: a scratch test of 800 devices gave
0.48 to 0.50% current spread merged, 0.49% with ng and 0.46% as separate
fingers, and ota1_offset at tt with 60 samples gave a spread of 0.89 mV
merged, 0.95 mV finger by finger and 1.08 mV on the schematic.

signoff/core.toml keeps the block rows of the drawn cells on the
finger-by-finger extraction (ota1_gain, ota1_loop, int1_caps). Its
int1_settle repeated the one that signoff/modulator.toml now runs on the
merged extraction of the same layout, and was dropped, which saves about 50
CPU-minutes a CI run.

1.31 Clock generator
--------------------

clkgen holds 158 MOS devices instead of 312. Each gap is a long NMOS
(0.3/1.2 um) discharging an NMOS gate capacitor behind a NAND of CLK and
the other phase's late signal, and the first inverter after it trips near
VT through a narrow pull-up. Each lead is a second ramp (0.8/2 um) whose
crossing a feedback NMOS snaps, and which drives the late phase's driver
directly, so P1 and P1E are each one driver stage from their ramp. The
reset and chopper flip-flops are transfer-gate latches with weak keepers,
clocked from late2 and late2_n, and ARM is a latch set by the first
chopper turnover after the release and cleared with RST. The chopper block
of section 1.28 is kept as it was. The switching nodes fell from 63 to 19
and their mid-rail crossings a clock from 110 to 32 (tt, fast).

Every clock row holds at tt, ss, ff, the four crossed corners, sf and fs
(scratch decks of clkgen_phases, schematic; ``signoff sim`` at tt, ss and
ff gave the same figures). The gap lies between 1.665 ns (ss_cold_high)
and 2.467 ns (ss), the lead between 0.579 ns (ss_cold_high) and 0.846 ns
(ff_hot_low), clock_chop_order between 0.250 and 0.650 ns and
clock_chop_gap between 0.056 and 0.241 ns.

A 48-clock run at 0% input at tt, old and new clock generator paired at a
load of about 2 (whole modulator with the merged core, ngspice alone,
rusage), gave the figures in the following table. Points are accepted plus
rejected time points a clock.

=======  ======  =========  ===========  ====  =========  ===========  ====
Mode     reltol  Old CPU/   Old points   Old   New CPU/   New points   New
                 clock                   iter  clock                   iter
=======  ======  =========  ===========  ====  =========  ===========  ====
fast     1e-4    11.36 s    631 + 243    3072  5.70 s     533 + 188    2496
quiet    1e-4    11.83 s    733 + 246    3281  6.58 s     634 + 189    2691
fast     1e-3    5.52 s     309 + 82     1477  3.66 s     273 + 73     1247
quiet    1e-3    6.63 s     406 + 81     1662  3.78 s     371 + 68     1421
=======  ======  =========  ===========  ====  =========  ===========  ====

Iterations are the measure that carries over between loads. The new clock
generator cuts them by 19% at 1e-4 and 15% at 1e-3, and the machine time
by about half at this load. The bits at 1e-3 equal those at 1e-4, and
those of the old clock generator, in every paired run.

A Schmitt stage after a ramp did not snap at these slopes (10 to 90% in
0.4 to 1 ns, and longer delays), so the crossing is snapped by feedback
instead. The stops at 1e-3 follow one pattern: a step of 280 to 380 ps
carries the first inverter after a gap ramp into its switching, the next
step fails, and the step falls to 1e-21 s. In the stopped fast run at +50%
at ff with the old clock generator, trtol = 1000 ran through, itl4 = 40 and
100 stopped at the same point, and a run paused at the last accepted point
and resumed with nothing changed ran through, so the stop follows the
step history rather than a jump in one element. Of the circuit variants
tried, a feedback snap and a strong first stage each stopped runs, and a
30 fF PMOS capacitor on the first node stopped one inside the comparator's
decision. The narrow pull-up stopped fewest: one run of eleven on the
circuit before section 1.28 (tt, quiet, at 26.0 us) and none of thirteen
on the present circuit (48-clock runs at tt, ss and ff in both modes, the
fast run at +50% at ff, and quiet_0_reltol at 2 and 4 ns).

1.32 Tolerance of the whole-modulator decks
-------------------------------------------

The whole-modulator decks stay at reltol 1e-4. A CI run holds about 3,500
whole-modulator clocks, and the one stop in eleven 48-clock runs of the
variant before the chopper change is not ruled out by thirteen runs that
went through; one stop fails the whole sign-off. At 1e-4 a clock costs
5.7 (fast) and 6.6 (quiet) CPU-s at tt with ngspice alone, against the 2
CPU-s aimed at; at 1e-3 it would cost 3.7 and 3.8.

216-clock DC runs at +50% at reltol 1e-3 (commit 7318751, merged
extraction, 4 ns quiet step, scratch copies of agree_fast and agree_quiet
run by `signoff sim`) are compared with the CI run of the same commit at
1e-4 in the following table (DC level in mV).

=======  ======  ==========  ==========  ==========
Mode     Corner  1e-4 (CI)   1e-3        Difference
=======  ======  ==========  ==========  ==========
fast     tt      299.307     299.36      0.004% FS
fast     ss      299.307     299.53      0.019% FS
fast     ff      299.367     299.38      0.001% FS
quiet    tt      300.213     300.27      0.005% FS
quiet    ss      299.985     300.08      0.008% FS
quiet    ff      300.137     stopped     at 140.846 us
=======  ======  ==========  ==========  ==========

Where both ran, the two tolerances agree within 0.02% FS, inside the
0.05% FS asked for. The quiet run at ff stopped on a time step too small
(section 1.33). Run again at 1e-3 with the 2 ns step limit of section
1.33 (commit 445c688), the quiet runs at tt and ss went through and read
300.31 and 300.08 mV, but the run at ff stopped at 75.221 us, reported at
VCM, so the shorter step that keeps the 1e-4 decks running does not
keep the 1e-3 decks running, and one stop in six 216-clock runs is too
many for a sign-off of about 3,500 clocks.

1.33 Stops on a clock edge in the quiet mode
--------------------------------------------

The CI run of commit 7318751 stopped in modulator_tt: the quiet run at
-50% (tt, reltol 1e-4, 4 ns step limit, merged extraction) ended at
74.0469 us with a time step too small, reported at VCM. The stop repeats
exactly when the deck is run alone. With every node saved from 73.95 us,
the last accepted point is the clock source's breakpoint at the start of
the 93rd rising edge, reached by 4 ns steps and a last step of 0.98 ns in
which nothing switched; the first step after the breakpoint failed at
every size down to 5e-21 s. The nodes that moved most in the last steps
are high-impedance stack nodes in clkgen and the comparator, drifting by
70 uV a step. A 216-clock quiet run at +50% at ff with reltol 1e-3 (4 ns)
stopped the same way at 140.846 us, 2.2 ns after a falling edge.

The same deck with a 2 ns step limit and nothing else changed ran through
to its end (172,369 points against 132,167 for a 4 ns quiet run, about
35% more CPU time). Every fast-mode run has used 2 ns, and none has
stopped in the CI runs of commits b47a565 and 7318751 or at reltol 1e-3.
The quiet decks (agree_quiet, startup, the quiet runs of modulator_tt and
int1_gain) now limit the step to 2 ns as well. No element whose current
or charge jumps at the failed point was found: the last accepted point is
quiet, and the failure at the breakpoint follows the length of the steps
before it.

1.34 Common mode of the integrators at ff (startup)
---------------------------------------------------

The same CI run failed startup at ff: both integrators held their output
common mode 20.6 to 23.2 mV above VCM (ota1 and int1_sc from the merged
extraction; limit 20 mV), so the row read 48 clocks, and startup_sum read
23.4 mV. The clock generator of commit c390cf1 gave 20.7 and 17.1 mV,
and the schematic core with the present one 9.7 and 22.1 mV. The CMFB
control voltage sat within 1 to 2 mV of VBN, so the error was not a bias
current imbalance but charge that the switched capacitor of the CMFB
carried every clock: the capacitor held 19 mV more than VCM - VBN. Its
VCM side is a transmission gate, but its VBN side was an NMOS alone,
whose P2 feedthrough went uncancelled onto CMCTLP and CMCTLN.

Variants of both OTAs were run in startup at ff (schematic core, scratch
netlists). The results, int1 / int2 output common mode after the release,
are given in the following table.

==============================================  ================
Variant                                         Common mode, mV
==============================================  ================
As drawn                                        10.3 / 21.5
PMOS of the VCM gate removed                    10.1 / 21.0
PMOS (1/0.13 um, P2B) beside the VBN switch     3.5 / 4.8
CMFB capacitors twice the area                  5.7 / 11.7
Both of the last two                            2.3 / 3.3
==============================================  ================

The PMOS beside the VBN switch is taken in ota1 and ota2. The drawn ota1
gets the two devices in its PMOS row (DRC and LVS pass). With the merged
extraction at ff the common modes are 2.1 and 3.9 mV, startup reads 5
clocks and startup_sum 18.7 mV (`signoff sim` of startup, 4 ns step).
startup_sum is set by the summing nodes and keeps a margin of only 1.3 mV
at ff.

1.35 make modulator on a fresh machine
--------------------------------------

Run on a clean clone with an empty HOME, ``make modulator CORNER=tt
MODE=fast`` failed twice over. Its target built the netlists and the venv
but not the drawn core, whose merged extraction every bench of
signoff/modulator.toml has taken since section 1.30, and once the core was
built it printed the DC level (299.59 mV at +50%, 0.034% FS, merged
extraction, commit b4b1b10) but stopped with an error, because ``signoff
sim`` also judges agree_fast's agreement row, which waits for the
calibrated model and fails until then. The target now draws and extracts
the core first, prints the bench's log, and fails unless the bench's own
row (modulator_fast or modulator_quiet) is met. On a clean clone of commit
5ae8f50 with an empty HOME, ``make modulator CORNER=tt MODE=fast`` then
printed 299.59 mV and passed, and ``make test`` passed in the CI run.

1.36 CI run with the specification's DC reading
-----------------------------------------------

The CI run of commit 5ae8f50 (clean clone, empty HOME, 8 cores) passed
in 3189 s (53.2 min): SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN
for signoff/modulator.toml, where only pending rows failed. The ngspice
runs took 367 CPU-minutes (scripts/cpu_watch.sh), 349 of them in the
benches that simulate the whole modulator or int1 with clkgen; the
longest runs were a modulator_tt run (26.4 CPU-min) and an agree_quiet
run (24.8). The whole-circuit clocks cost 5.4 to 7.3 CPU-s each in that
run, and about 3,300 of them cannot run on 7 cores in less than 50
minutes, so the 30-minute aim needs about 3.6 CPU-s a clock or fewer
clocks, and the specification's window fixes the clocks of a DC run
(README, section 6). No deck stopped.

1.37 The calibrated model
-------------------------

The model takes its parameters from the block decks at the corner of its
bench (scripts/profile.tcl): A0 from ota1_gain's least gain over the
output range, ota1's and ota2's settling time constant as 1 / (2 pi f)
at their p2 loop crossover (ota1_loop, ota2_loop), ota2's A0 from its DC
loop gain over its feedback factor, the saturation level from the output
swing at the ends of ota1_gain's sweep (which now prints it), ota1's
slew rate from ota1_slew, a2 and b2 from the capacitors of int2_sc in
the netlist, and the input noise as the .noise estimate of the noise
bench, thermal and chopped flicker together.

The first profile fitted the slew rate to int1_settle's 0.1% settling
time by the model's own mixed settling. In the quiet mode that read
1.4 V/us at tt (194 ns for the 0.24 V step with a 7.9 ns time constant),
far below what the tail current gives: with the quiet-mode current in
the fast mode (section 1.39) the same step settled in 90 ns. The quiet
settling of the extracted core is slow for another reason, the
resonator wiring that signoff/pending lists. The fit also needed
int1_settle, 6 CPU-minutes a corner, in every model bench. ota1_slew
now steps ota1 in its p2 network (Cs 1 pF, Ci 5 pF, 0.2 pF load, the
CMFB held as in ota1_gain) and reads the rate between 20% and 80% of
the step: 19.1 V/us (quiet) and 55.6 V/us (fast) at tt, in 7 s. A step
that settles linearly reads there as 0.43 of its initial rate, so the
figure never overstates the rate. The model thus does not carry the slow
quiet-mode settling of the extracted core, and sndr_model does not run
int1_settle.

`signoff sim` of sndr_model (merged extraction of the core, -6 dBFS, four
seeds of 65536 clocks) gave 82.67, 84.04 and 81.44 dB in the quiet mode
and 72.43, 72.96 and 71.83 dB in the fast mode at tt, ss and ff, as the
noise budget expects (about 82, 80 and 72 dB). The ideal loop reads
88.80 and 73.34 dB. With the comparator offset at +-20 mV and the clip
taken off, x1 peaks at 0.37 to 0.39 V and x2 at 0.28 to 0.34 V at
-3 dBFS, against saturation levels of 0.76 to 0.84 V. Neither the leak
and input-to-DAC ratio that int1_gain fits nor the extracted resonator
(g about 2.3 times its design value) is in the model yet: int1_gain
costs 16 CPU-minutes a corner, too much to run again in every model
bench, and the profile keeps the design's a1, b1 and g.

dc_model runs ota1_gain, ota1_offset and int1_caps in each mismatch
sample. Cs carries both the input and the DAC charge, so its mismatch
leaves their ratio exact, and the sample moves a1 and b1 through Cs / Ci
and the input through the offset that chopping leaves. Two samples at
each corner read at most 0.024% FS (quiet) and 0.062% FS (fast), the
error of the window reading itself. agree_fast at tt read 299.59 mV on
the transistors and 299.51 mV on the model, 0.006% FS apart.

1.38 The sinc3 decimator
------------------------

rtl/sinc3.sv first loaded the mode into its register under the
asynchronous reset, which the flow could not map onto any flip-flop of
the kit, and which the Icarus and Verilator benches did not notice. The
mode register now loads on the clock while RST_N is low, as the reset's
running clock allows. The routed block has positive setup and hold
slack at both corners, 0 detailed-route violations, and 11 violations
from the kit's KLayout deck, all of them density and fill rules written
for a whole chip (signoff/pending).

1.39 The planted model fault
----------------------------

The first circuit fault aimed at sndr_model swaps MODE and MODEB where
spice/int1.spice places ota1, so that ota1 runs its quiet-mode current in
the fast mode. It is not caught. With the first profile, fast-mode
settling went from 71 to 90 ns and still entered the 0.1% band within
p2, the fitted slew rate went from 3.85 to 2.94 V/us, and the model read
72.96 dB; with the present profile it reads 72.90 dB (`signoff sim` at
tt on patched copies). ota1_gain, ota1_loop and ota1_slew place ota1
directly, so they do not see the slip, and the model is right that a
quarter of the fast-mode current still completes the step. The case
stays as a listed miss. A bias reference drawn four times too wide was
tried next and dropped unfinished, because ota1_slew reads the fast-mode
slew rate at about 11 times the 5 V/us that the sweep needs (README,
section 5), so a quarter of it would still pass. The fault that is caught draws
the second integrator's DAC capacitor Cs2b at the size of Cs2a, which
the profile reads from the netlist: sndr_fast reads 66.32 dB at tt.

1.40 CI run with the model and the decimator
--------------------------------------------

The CI run of commit 1a7d626 (clean clone, empty HOME, 8 cores) passed in
84 minutes: SIGNOFF PASS for signoff/core.toml, and SIGNOFF OPEN for
signoff/modulator.toml, whose spec section took 4686 s and whose four
faults 312 s. The longest whole-circuit runs cost more CPU than in the run
of commit 5ae8f50 (a modulator_tt run 34.5 against 26.4 CPU-minutes),
because the command benches start their block decks beside the long
transients, so more ngspice runs than cores were running at times. The
30-minute aim is further off (signoff/pending, ci-time).

1.41 Placed signal nets in the drawn core
-----------------------------------------

The drawn core of section 1.20 gave every net a Metal5 track in a channel
below its row, joined from row to row by Metal4 spines, and its long
signal wires showed in the extraction: the resonator units read 23.2 (P)
and 26.8 fF (N) a side at tt against 10.81 fF drawn (int1_caps), and
quiet settling 193.8 ns against 104 ns on the schematic.

In int1_sc each resonator unit now stands in a slice of its own, 11.6 um
wide, with its four transmission gates in the order X, C, T, S, the NMOS
below and the PMOS above, and the painted MIM between the two rows over
X and C. RTk and RBk stay inside the slice on Metal2 and Metal3, and the
clocks, VCM, VCMI and the summing nodes run on straight Metal3 tracks
placed by coordinates above and below the rows. Every other slice is
mirrored, so that no bottom plate sits beside a summing-node wire. The Cs
and Ci switches, the summing nodes and the choppers still run on channel
tracks.

In ota1 the input pair stands in the middle in a well of its own, common
centroid as before, with the tails in a column above it. Each half
stacks its current sources and PMOS cascodes, then its NMOS cascode and
fold devices, under one axis, the N half on the left and the P half
mirrored on the right. Each net of a column is one straight Metal4 line
over its devices, and the fold nodes cross to the fold lines on one short
Metal5 piece each. The boosters, CMFB switches and capacitors stay on the
row procedures. The signal nets lost capacitance (FOLDN 78.9 to 60.3 fF,
FOLDP 73.2 to 61.0 fF, OUTN 83.3 to 73.8 fF, TAIL 72.6 to 63.9 fF),
while the bias lines gained it (VBP 81 to 115 fF), and ota1 shrank from
17,545 to 14,605 um2. Both scripts grew instead of shrinking (core.tcl by
214 lines, int1_sc.tcl by 76), because the channel procedures still serve
the rest of each cell.

signoff run of signoff/core.toml on both cells (extraction): DRC and LVS
pass, the ota1 rows hold with the same gain and 0.6 to 0.7 degrees more
phase margin, int1_cs_ci_ratio reads 0.106% at worst, and the resonator
sides read 11.86, 12.86 and 10.87 fF at tt, ss and ff, within 0.014% of
each other (section 2.8). The layout fault still fails LVS.

The failures met on the way were as follows.

* Seven isolated via pads of ota1 broke the Metal4 minimum area (M4.d),
  because no channel column ran down from them any more. Each got a
  0.2 by 0.75 um Metal4 pad.
* The unused gate contact of the 0.5 um switches broke the Metal1
  minimum area (M1.d) in 32 places. Both gate contacts are padded.
* Spines of the Cs and Ci nets crossed bottom plates (TOPN over an N unit,
  0.25 fF), and P and N differed by 1.8%. The spines keep out of the
  slices and pass between the halves or outside the bank.
* The top-plate via pad sat 0.3 um from the bottom plate and added 0.22 fF
  a unit. It moved 2.8 um away and shrank to 0.82 um.

Quiet settling read about 192 ns with either cell redrawn (int1_settle
at tt, merged extraction). That reading was the time of the deck's input
edge, not the integrator's settling (section 1.42).

1.42 Quiet settling read on the input's edge (int1_settle)
----------------------------------------------------------

The extracted core read settle_quiet 191.9 to 192.8 ns against about
104 ns on the schematic, and section 1.41 put it down to the couplings of
the int1_sc nets still on channel tracks. The cause was the deck: vinp
and vinn stepped by 0.3 V a side at 1.25, 2.25 and 3.25 periods after the
reset's release, a quarter period into p2 (195 ns into the quiet p2 and
49 ns into the fast one). Through the extracted wiring the edge kicked x1
by more than the 0.24 mV band while p2 was being measured, and the last
entry into the band came just after it. x1 itself was within 0.05 mV of
its end-of-p2 value from 130 ns on. Grounding every coupling of int1_sc
had brought the reading to 111.7 ns because it also removed the kick.

Fix: the input steps at 1.55, 2.55 and 3.55 periods, early in p1 beside
y and before the sample is taken. The same deck then read 111.02 ns quiet
and 67.51 ns fast at tt (``signoff sim``, merged extraction, the OTA of
commit 66b160d). The CI figures are in the README.

1.43 Gain of the first OTA at 1.08 V and 85 C with ss and tt transistors
------------------------------------------------------------------------

signoff/crossings.toml ran ota1_gain at 1.08 V and 85 C with ff
transistors only, and the five attempts of section 2.4 were judged there.
The same deck at ss (res/cap wcs) read 48.80 dB fast and 54.56 dB quiet,
and at tt 50.53 and 55.33 dB, against 55, and no list named them. The
crossings now run ss_hot_low and tt_hot_low as well, and signoff/core.toml
judges the extracted ota1's gain and phase margin at tt, ss and ff at
1.08 V and 85 C in every CI run. The circuit change is attempt 6 of
section 2.4.

1.44 Time step too small in int1_gain after the headroom change
---------------------------------------------------------------

The CI run of commit 3c394a7 (ota1 with 3 um level shifters) stopped the
quiet run of int1_gain at tt at 18.58 us, in the reset, with a time step
too small reported at the bench's VCM, and gain_error_pct and leak_error
had no value at tt. The deck keeps the 2 ns step limit of section 1.33.
With 4 um level shifters (commit 61ba387) the same run went through
(``signoff sim``, merged extraction: 0.1609% and -0.000792). As in
section 1.11, one passing run proves little, and the cause was not found;
the stopped state is no longer the design, so no regression run keeps it.

1.45 Tail fingers too far from a well tie (LU.a)
------------------------------------------------

With the tails 1.5 times as wide (section 2.4) the column of the four tail
devices grew taller, and the kit's DRC reported two places of P+ diffusion
more than 20 um from an n-tap (LU.a, at x = 0 and y = -24.8 and -21.0 um),
in the middle of the column, which the VDDA ring reaches only at its ends.
Fix: the column is placed in two halves with an n-tap bar between them,
tied to the tails' VDDA line by a via stack (layout/core.tcl). DRC and
LVS pass (signoff run of signoff/core.toml).

1.46 make modulator on a fresh clone without the model
------------------------------------------------------

``make modulator CORNER=ss MODE=fast``, run as the README gives it on a
clean clone with an empty HOME, stopped at once: agree_fast found no
build/model/Vmodel_tb. The target built the netlists, the venv and the
core, but not the model that the agree bench runs beside the circuit.
.ci/run builds the model itself before its sign-off runs, so CI never
showed it. Fix: the target lists model among its prerequisites (commit
15a8250). On a clean clone with an empty HOME it then read modulator_fast
0.0673% FS at ss (merged extraction, as in the CI run of commit 61ba387),
and ``make test`` passed.

1.47 Fast settling hidden by the end of p2 when hot
---------------------------------------------------

int1_settle refers the error to x1 at the end of the real p2, so a tail of
the step still unsettled there does not count, and no configuration ran
settling at 85 C with ss or tt transistors. Referred to the final value,
with the clock slowed fourfold (int1_settle_final, ``signoff sim`` of
signoff/core.toml on the circuit of commit 61ba387), the fast
step took 81.73 ns at ss (res/cap wcs), 1.32 V and 85 C and 80.80 ns at
1.08 V, against 80, while int1_settle read 76.72 ns at the first of them.
tt read 79.95 and 78.69 ns and ff 78.14 ns. The merged extraction gave
the same (81.75 and 79.99 ns at ss and tt, 1.32 V), and so did a copy
held in reset for 24 slowed clocks instead of 8 (81.78 and 80.02 ns).
Fix: signoff/core.toml runs int1_settle_final at tt and ss at both ends of
the supply at 85 C and at ff in every CI run, and the NMOS cascodes of
ota1 are shorter (section 2.9).

1.48 Operating point of the noise bench and the order of the extraction
-----------------------------------------------------------------------

Magic writes the wiring capacitors of ota1 and int1_sc, and the two nodes
of each, in an order that changes from one extraction of the same layout
to the next. The noise deck solves one operating point for its four
circuits together, once for each analysis. On the extraction of one CI run
of commit de88985 (clean clone, empty HOME) it failed at ss: gmin and
source stepping failed, the transient operating point stopped on
"timestep too small", and the noise rows and the model's profile gave no
figure at ss, so sndr_quiet and sndr_fast failed there. Each of the four
circuits alone converged (operating points run by hand on that
extraction). On another extraction the same deck converged at ss, but in
some analyses only through source stepping, onto a wrong point: a p2 pole
of 6.98 MHz where tt and ff give 22.2 and 20.1 MHz, 18.68 uVrms of
fast-mode noise and 1.025 uVrms of flicker. The CI run of commit 9d551c0
read the same 18.68 and 1.025 uVrms at ss; earlier CI runs had read 1.19
uVrms of flicker there. With an iteration limit (itl1) of 1000 instead
of ngspice's 100, dynamic gmin stepping ended on one point in every
analysis, at every order tried: both extractions, the wiring sorted, and four seeded shuffles
of it, each at tt, ss and ff (scratch runs of the noise deck). At ss that
point gives 12.801, 20.674 and 1.189 uVrms and a p2 pole of 24.55 MHz;
at tt and ff it gives the figures of both CI runs. Fix: the noise deck
sets itl1 = 1000, and layout/fingers.awk writes the wiring sorted by node
pair, each capacitor with its nodes in name order, so that one layout
always gives one netlist (tests/test_extract_order.py). From the right
point the model reads 72.46 dB fast and 83.55 dB quiet at ss (signoff sim
of sndr_model), where the CI run of commit 9d551c0 read 73.05 and 83.52.
The CI run of commit 784ad1a read the same at ss, with 1.189 uVrms of
flicker and agreement_fast at 0.039% FS (0.043 before); every other row
of signoff/modulator.toml read as in the CI run of commit 9d551c0 to the
digits that doc/results.rst prints, but ota1_offset_residual at ss
(4.46e-05 against 4.464e-05 mV).

2 Attempts at missed limits
===========================

2.1 Full-scale settling in the fast mode (int1_settle.settle_fast_ns)
---------------------------------------------------------------------

The first integrator must settle a full-scale step to 0.1% within 80 ns in
the fast mode. At the start of p2 the bottom plates of Cs move by 0.6 V a
side, the summing nodes and, through Ci, the outputs jump the wrong way, and
the OTA slews back with an overshoot of about 60 mV that the boosted
cascodes recover from slowly. The records so far are:

1. First sizing: 73.0 ns at tt (ss and ff not run).
2. Resizing for noise (section 1.10), which shortened the input pair: 53.5
   ns at tt, 91.4 ns at ss and 57.9 ns at ff. The whole CI run gave 54.6
   ns at tt and 58.5 ns at ff, and at ss the fast step found no entry into
   the band by the end of p2.

3. Transmission gates for the top-plate switches (section 1.12): 89.0 ns
   at ss at clocks 12 and 13, with the step now complete; 54.7 ns at tt.
4. The same circuit judged at its operating point, at clocks 44 and 45
   (section 1.13): 53.7 ns at tt, 48.2 ns at ss and 58.2 ns at ff
   (`signoff sim` of int1_settle at each corner, schematic).

The row is met at every corner and has left signoff/pending.

2.2 Full-scale settling after the reset, extracted (int1_settle.settle_fast_ns)
-------------------------------------------------------------------------------

int1_settle now judges the fourth and fifth clocks after the release of
RST_N, with both choppers in place and ota1 and int1_sc extracted. The
records at ss are:

1. Choppers and reset, schematic: 59.7 ns at tt (`signoff sim`, schematic);
   extracted at ss: 89.1 ns, no entry into the band (section 1.22).
2. Output chopper halved to 24/0.3 um, to lower its load: 89.1 ns at ss,
   unchanged (fast-only copy of the deck, extracted).
3. VCMI from 25 uA into 12 kOhm instead of 5 uA into 60 kOhm: VCMI was at
   0.348 V four clocks after the release, but SUMP at 0.526 V, and the
   step again found no entry (89.2 ns); 65.0 ns at clock 24 and 64.9 ns at
   clock 44 (fast-only copy, extracted). Not kept, because it did not mend
   the row and was not run through CI.

4. The same VCMI and RST_N held for 24 clocks instead of 8: four clocks
   after the release VCMI was at 0.3225 V and SUMP at 0.3186 V, and the
   steps at clocks 28 and 29 settled in about 68 ns, read from the band
   entries of the log (fast-only copy, extracted, ss). The deck's later
   clocks lay past its stop time, so it printed no row figure.

The cause is the length of the reset at ss, not the OTA, which settles the
step in 64.9 ns once its summing nodes are at VCMI. Record 4 mends the row
at ss, but it came after the whole CI run had started and was not run at
tt and ff or through the whole-modulator benches, so the circuit keeps
8 reset clocks and the 60 kOhm VCMI for now, and signoff/pending lists the
row with its figure.

5. Record 4 applied to the design and every bench (section 1.24):
   settle_fast 52.7 ns at ss, 59.6 ns at tt and 66.5 ns at ff
   (`signoff sim`, schematic).
6. Record 5 with ota1 and int1_sc extracted (section 1.25): 70.9 ns at
   tt, 65.0 ns at ss and 75.1 ns at ff (`signoff sim` of
   signoff/core.toml). The row is met on the extraction as well.

2.3 Share of the input pair in the white noise (noise bench)
------------------------------------------------------------

The input pair should give more than 55% of the integrating-phase white
noise, so that noise_quiet keeps its margin at ff with the choppers in
place, and noise_quiet should reach about 17 uVrms at ff for the stretch
row. The records are:

1. Choppers in place (12/0.3 um input chopper), integrated from 1 kHz:
   16.22 uVrms at tt, pair 25% (schematic).
2. Input chopper 20/0.3 um and DAC switches 8/0.13 um, and the integrating
   phase integrated from fs/(2 pi^2) (section 1.16): 17.66 uVrms at ff,
   pair 30% (schematic); 17.81 uVrms at ff with ota1 and int1_sc
   extracted.

noise_quiet is met at every corner. The pair's share and the 17 uVrms
aim are not.

A breakdown of the integrating-phase white noise by device at ff (the
noise bench's .noise with per-device contributions, schematic, 17.647
uVrms, flicker 1.536 uVrms) gives these shares: input pair MINP and MINN
31.0%, PMOS sources MSP0 and MSN0 16.8%, fold sinks MFP0 and MFN0 15.1%,
the switches and choppers of int1_sc about 25% (the resonator switch
MRPP 5.1%, the input chopper MCIPS and MCINS 9.5%, the DAC switches
MTSNN and MTSPN 5.3%, MRNN 1.6%, the output chopper about 1.6%), the
boosters about 9% (input devices MAIP and MAIN 5.4%, level shifters 1.5%,
MAP and MAN 1.4%, MLSI 0.7%) and the cascodes 3.7%. A share of 55% needs
the noise of everything but the pair cut by 63%. The sources and sinks
give 32% of the total, and lowering their gm at the same current raises
their saturation voltage, which the output swing cannot spare (section
2.4), and 25% is in switches whose resistance sets the settling. The
aim is therefore not reachable by resizing the sinks and sources alone,
and signoff/pending lists it (ota1-noise-share).

2.4 Gain of the first OTA at 1.08 V and 85 C (ota1_gain.gain_fast_db)
---------------------------------------------------------------------

The least DC gain over the +-0.4 V output swing must be at least 55 dB.
At the ff_hot_low crossing it was 51.4 dB in the fast mode and 55.5 dB in
the quiet mode (section 1.21), and at ss and tt at 1.08 V and 85 C 48.80
/ 54.56 and 50.53 / 55.33 dB (section 1.43). Attempts 1 to 5 changed a
copy of the ota1 netlist and ran a copy of the ota1_gain deck in ngspice
(scratch decks, schematic); their figures are fast / quiet at ff_hot_low
unless named.

1. Booster level shifters MLSP and MLSN 2.5 um wide instead of 10 um,
   which lowers the fold node by about 70 mV: 53.90 / 57.69 dB; at ss
   64.88 / 69.10, tt 67.11 / 70.39, ff 68.43 / 68.32 and ss_cold_high
   69.48 / 73.51 dB.
2. Level shifters 2 um by 2 um: 53.11 / 56.98 dB, and 63.44 dB at ss
   with the fold node at 0.118 V.
3. Booster input device MAP 2 um wide: fold node 0.02 to 0.09 V over the
   corners, too low for the sinks; gain not measured. MAP 12 or 24 um
   long: fold node 0.30 to 0.51 V, gain worse.
4. Attempt 1 with the NMOS cascodes 0.5 um long: 53.83 / 57.44 dB; with
   them 160 um wide instead: 53.50 / 56.24 dB; 0.5 um long without
   attempt 1: 52.78 / 56.15 dB.
5. PMOS cascodes MCPP and MCPN twice as wide: 51.40 / 55.43 dB; with
   attempt 1: 53.46 / 57.47 dB.

6. The sources at two thirds of the current density, and narrower level
   shifters as in attempt 1. The operating point of the old design at ss,
   85 C and 1.08 V, at the -0.4 V end of the swing, had the fold node at
   0.31 V, 90 mV over the sink's saturation voltage, and left the NMOS
   cascode 30 mV and the PMOS cascode 0.10 V against 0.15 V. Scratch
   sweeps of the schematic over tt, ss and ff at 1.08 and 1.32 V and -40
   and 85 C (15 crossings a variant) gave, worst of all crossings and
   both modes: sinks at half the density alone 47.77 dB, sources at half
   the density alone 49.57, both with 3 um level shifters 57.64, sources
   alone with them 57.43, and sources at two thirds with them 56.28 dB
   once the fingers were widened as drawn. A higher VBPC (MBPC 1.8 um
   wide) gave 57.77 dB but cost 1.0 dB of gain at the ss corner, where
   leak_error (-0.00090 against -0.001) follows the gain, and wider NMOS
   cascodes gave 0.2 dB; neither was kept. Kept: the bias bank's PMOS
   unit 9 um wide instead of 6 and every VBP device of bias, ota1 and
   ota2 1.5 times as wide. The level shifters traded gain when hot
   against speed when cold: at 3 um the fold node fell to 0.14 V at ss
   and -40 C, where the sinks leave saturation, and the fast p2 loop
   crossed over at 57.3 MHz there against 63.2 at 4 um and 67.4 at 6 um
   (ota1_loop, ``signoff sim``, schematic). int1_settle on the
   schematic read 55.3 / 130.7 ns fast / quiet at ss with 3 um, 53.9 /
   124.0 with 4 um and 53.0 / 99.9 with the old 10 um, and 70.4, 69.5 and
   68.7 ns fast at ss, 1.32 V and 85 C (res/cap wcs); the worst gain
   went from 56.28 dB at 3 um to 56.15 at 4 um, 55.58 at 5 um and 54.73
   at 6 um. MLSP and MLSN are 4 um wide. On the extracted ota1 (signoff
   run of signoff/core.toml) the least gain is 56.34 / 60.20 dB at tt,
   56.15 / 60.16 at ss (wcs) and 56.63 / 59.95 at ff (bcs), all at 1.08 V
   and 85 C: met.

The headroom was won by saturation voltage, as the analysis of attempts 1
to 5 asked: the sources' gm/ID rose from 10 to 12, and the fold node sits
about 40 mV lower, 0.21 V at tt, 0.27 V at 85 C and 0.16 V at ss and
-40 C, where the gain is 68.37 / 72.15 dB. The fold node follows
temperature by about +1 mV/K (section 1.21) while the sinks' saturation
voltage hardly moves, so one level shift cannot serve both ends of the
range with room to spare; a booster reference that tracks the sinks
would. An MLSP in strong inversion, tried here at 1 by 4, 1 by 8, 0.5 by
4 and 2 by 6 um, brought the worst gain down to 25 dB or less with the
present MAP. The extracted first integrator settles the fast step in 76.72 ns
at ss, 1.32 V and 85 C with res/cap wcs (int1_settle, merged extraction,
``signoff sim``; 78.29 ns with 3 um level shifters) against 80. Referred
to the step's final value, with the clock slowed fourfold so that the
final value shows (a scratch copy of the deck), the same step takes
81.78 ns, against 80.38 with the old ota1 and 82.92 with 3 um level
shifters: by that reading the corner misses 80 ns with either OTA
(section 2.9).

2.5 Input-to-DAC ratio of the first integrator (int1_gain.gain_error_pct)
-------------------------------------------------------------------------

The row holds the ratio of the input gain to the DAC gain, fitted on x1
read at the end of p1, within 0.2% of 1 in both modes. Each attempt below
ran ``signoff sim`` of int1_gain at tt on the merged extraction; figures
are the end-of-p1 ratio error, fast / quiet, and the p2 transfer's own
ratio error (x1 read at the end of p2), whose fit standard error is 0.03
to 0.04%.

1. Input chopper first on its own phases and the output chopper after it
   (section 1.28, commit c390cf1): from 0.834% to 0.179 / 0.184% at tt,
   0.126 / 0.145% at ss and 0.137 / 0.099% at ff (section 1.29), met.
2. The clock generator of section 1.31 (commit 7318751): 0.213% at tt in
   the CI run of that commit, and 0.214 / 0.214% on commit 445c688 with the
   CMFB change of section 1.34; transfer 0.181 / 0.181%. The fit's
   standard error is 0.059 / 0.037%, so the move from attempt 1 lies
   within one standard error; the clock generator was kept for its cost.
3. DAC PMOS switches (MRPP, MRPN) 20 um instead of 8 um, on a copy of the
   merged extraction and of the schematic: 0.273 / 0.267%, transfer 0.171
   / 0.169%. Not kept.
4. DAC NMOS switches (MRNP, MRNN) 4 um and 20 um: 0.239 / 0.237% and
   0.193 / 0.195%; DAC PMOS switches 4 um: 0.174 / 0.180%. The transfers
   read 0.169 to 0.184% in every case.

The ratio error thus has two parts. The p2 transfer gives 0.17 to 0.18%
whatever the DAC switches, in both modes, and was not traced. The move
in p1, when the DAC switches are open, adds -0.01 to +0.10% that grows
with the PMOS width (about 0.007% a micron) and falls with the NMOS width
(about 0.002% a micron). In clkgen_phases at tt (a scratch copy of the
bench) the DAC switches open 0.77 to 0.99 ns after the two halves of the
top-plate switch have crossed their thresholds, so the order of the phase
ends does not explain it, and its mechanism was not found. The best
attempt, PMOS 4 um, meets the row at tt by 0.02%, inside the fit's
standard error, on an edited extraction, with ss and ff not run; it was
not drawn into the core, which is to be redrawn with its signal nets
short. signoff/pending lists the row with its figure.

With the resonator units in slices of their own (section 1.41), int1_gain
reads 0.161%, 0.149% and 0.144% at tt, ss and ff, and leak_error -0.00076,
-0.00090 and -0.00063 (``signoff sim``, merged extraction), so the row is
met. g falls to 0.0024 in the fast mode at tt, against 0.0039 before and
0.002 in the design.

2.6 Density rules of the routed decimator (decim_flow.violations)
-----------------------------------------------------------------

The routed sinc3 (1,250 cells, 17,981 µm², a 256 µm die) has no
detailed-route violation, but the kit's KLayout deck that the flow runs
(sg13g2_minimal) reports its global density rules: Activ 35 to 55%
(AFil.g/g1, and AFil.g2/g3 over any 800 µm square), GatPoly at least
15% (GFil.g), and Metal1 to Metal5 35 to 60% (M1.j/k to M5.j/k,
M1Fil.h/k to M3Fil.h/k). The rules are written for a whole chip, and the
deck has a switch that leaves them out, which stays on. The attempts are
as follows (decim_flow at tt).

1. Core utilisation 35%, place density 0.60, the platform's metal fill
   (USE_FILL): 11 violations, all of them density rules. This is the
   flow that is kept.
2. Core utilisation 70% and place density 0.85, to raise the Activ and
   Metal1 cover of the cells: 12 violations, M4Fil.h/k added.
3. The kit's own filler script (filler.py in KLayout's batch mode) on
   the routed GDS: its metal step waits on a dialog and was stopped, and
   with the metal steps left out it wrote a GDS with no Activ or GatPoly
   filler shape (layers 1/22 and 5/22 empty, read with the klayout
   module).

Activ and GatPoly fill need either the filler to run outside KLayout's
GUI or the block to sit inside a chip whose fill covers it. The row stays
in signoff/pending with 11 as its best figure.

2.7 Wall time of the CI run (ci-time)
-------------------------------------

The CI run of commit 1a7d626 took 84 minutes, 78 of them in the spec
section of signoff/modulator.toml. Its ngspice runs took 523 CPU-minutes
there (scripts/cpu_watch.sh, counted by process), 468 of them in the
benches that simulate the whole modulator or int1 with clkgen:
modulator_tt 126, agree_quiet 98, agree_fast 78, int1_gain 64,
mode_switch 41, int1_settle 24, startup 23 and power 13. signoff starts
the benches in the order of their rows, so modulator_tt started 32
minutes and int1_gain 47 to 53 minutes into the section, and the two
ended it.

The attempts are as follows.

1. The clock generator with fewer switching nodes (section 1.31): a fast
   clock at tt fell from 11.4 to 5.7 CPU-s with ngspice alone. Kept.
2. reltol 1e-3 (section 1.32): 3.7 CPU-s a clock, but a 216-clock quiet
   run at ff stopped at both step limits. Not kept.
3. A 4 ns step limit in the quiet mode (section 1.33): a quiet run at
   -50% stopped in CI. The 2 ns limit is kept.
4. The KLU solver and voltage-based truncation (``.option klu`` and
   ``newtrunc``), on 48-clock runs at 0% at tt (merged extraction, six
   runs side by side, rusage): KLU took 5.1% (fast) and 8.3% (quiet) less
   analysis time, because it halves the factor time while device
   evaluation stays at 86% of a run, and the bitstream parted from the
   reference after its first decisions. newtrunc changed nothing (108,750
   iterations either way). KLU is not taken, because the kit's own
   ngspice set-up marks it as not working for every simulation, and its
   gain is below what one stop would cost.
5. The modulator's sign-off on all eight cores, with the core's on one
   beside it for its 14 minutes, and the rows of int1_gain and
   mode_switch first among the project rows, so that they start early.
   The CI run of commit 8fe8fb6 took 91 minutes while other simulations
   ran on the machine, and that of commit e7d326e, with the redrawn core,
   82 minutes (4751 s of spec, 582 ngspice CPU-minutes). signoff still
   starts the locked rows first, so modulator_tt started 31 minutes and
   int1_gain and mode_switch 49 minutes into the spec section.
   The CI run of commit 61ba387 took 74 minutes (4282 s of spec, 493
   ngspice CPU-minutes, 444 of them in the eight whole-circuit and int1
   benches). The CI run of commit 9d551c0 took
   94 minutes (5501 s of spec, 685 ngspice CPU-minutes, 572 in the same
   eight benches, and 28 in int1_settle_final beside them on one core).
   The machine ran slower that day: int1_settle at ss took 929 s with
   that commit's ota1 and 931 s with the ota1 of commit 61ba387, run side
   by side, where no int1_settle run of the earlier CI run took more
   than 9.8 CPU-min.
   The CI run of commit 784ad1a, on the same circuit, took 61 minutes
   (3522 s of spec, 432 ngspice CPU-minutes, 369 in the eight benches,
   at 6.0 to 7.9 CPU-s a whole-modulator clock), with no other
   simulation on the machine.

Eight 48-clock fast runs side by side cost 6.9 to 7.3 CPU-s a clock,
against 6.4 for six side by side and 5.7 for a run alone, and a clock
after the reset costs more than one during it (the modulator_tt runs of
the CI run took 9.5 CPU-s a clock). The locked rows hold about 3,300
clocks of the whole circuit or of int1 with clkgen, which take 440 to 730
CPU-minutes on a loaded machine, so the spec section cannot end in less
than 55 to 90 minutes on eight cores. A 30-minute run would need about
3 CPU-s a clock under full load, which no tolerance that keeps the runs
going gives. The aim is out of reach on this machine, and ci-time stays
in signoff/pending with its best figure.

2.8 Resonator units against their drawn value (int1_caps.cr_error_pct)
----------------------------------------------------------------------

The drawn value of a side is four units of 1.29 by 1.29 um at the kit's
MIM area and perimeter terms at the corner: 10.81 fF at tt, 11.81 at ss
and 9.81 at ff. The attempts are as follows (int1_caps, extraction, tt
unless stated).

1. Units in a row of their own and their switches in the switch rows,
   joined through channel tracks and spines (section 1.20): 23.18 and
   26.77 fF, 114 and 148% over, P and N 13.4% apart.
2. Each unit in a slice with its four switches, with the top-plate via pad
   0.3 um from the bottom plate: 12.75 fF, 18% over.
3. The pad 2.8 um away and 0.82 um wide: 11.86 fF a side at tt (9.75%
   over), 12.86 at ss (8.91%) and 10.87 at ff (10.77%), P and N within
   0.014% (signoff run of signoff/core.toml).

A unit in its slice extracts about 0.26 fF above its kit value, 0.20 fF of
it with nothing around it, because its TopMetal1 plate must be at least
1.64 um wide (TM1.a) over a Metal5 plate that encloses the 1.29 um MIM by
0.6 um (MIM.c). The wiring between the units and their switches adds
about 0.03 fF a side. The excess of 1.05 fF a side is the same at
every corner, and at ff, where the MIM is thinnest, it is 10.8% of the
drawn value. Only larger units, or fewer units of the same total, would
bring it under 10%, which is a change of the schematic. The row stays in signoff/pending with 10.77% at ff as its best
figure.

2.9 Fast settling to the final value when hot (int1_settle_final.settle_fast_final_ns)
--------------------------------------------------------------------------------------

The fast full-scale step must settle to 0.1% within 80 ns at every corner.
Referred to its final value with the clock slowed fourfold, it took
81.73 ns at ss (res/cap wcs), 1.32 V and 85 C, 80.80 ns at 1.08 V, and
79.95 and 78.69 ns with tt transistors (section 1.47). The records below
are ``signoff sim`` runs of int1_settle_final on a copy of the project
with ota1 changed, schematic and layout, and extracted finger by finger,
at ss, 85 C, 1.32 / 1.08 V.

1. The boosters at twice the current, MAP and MAN 1 um wide and MAIP and
   MAIN 24 um wide, so that the level shift keeps its voltage: 100.10 /
   101.61 ns, worse. Not looked into further.
2. The boosted NMOS cascodes MCNP and MCNN 0.5 um long instead of 1 um, at
   the same 80 um width, which halves the gate area that each booster
   drives: 60.48 / 61.15 ns. At tt the same step takes 59.57 / 59.65 ns
   and at ff 58.75 ns at either supply. At -40 C it takes 44.53 to
   47.47 ns over tt, ss and ff at 1.08 and 1.32 V (12 crossings,
   a scratch configuration with the same deck).

Record 2 is kept. The cascode's gm/ID goes from 20 to 23, and its lower
saturation voltage leaves more room at the low supply: over the same 12
crossings the least gain is 56.69 dB fast (ss, 1.08 V, 85 C) and
60.08 dB quiet (ff, 1.08 V, 85 C), against 56.15 and 59.95 dB before. At
the three corners the gain is 0.3 to 1.0 dB lower (69.94 / 73.12 dB at
tt, 68.08 / 71.87 at ss and 70.65 / 71.26 at ff, fast / quiet), because
the shorter cascode has less output resistance. The fast p1 phase margin
rises from 70.7 to 76.2 degrees at ss (signoff run of signoff/core.toml
on the copy). DRC and LVS pass.

In the CI run of commit 9d551c0 (clean clone, empty HOME, 8 cores) the
row read 58.75 to 61.15 ns at the five corners of signoff/core.toml, the
same as the runs above, and int1_settle read settle_fast 53.47, 47.68 and
59.09 ns and settle_quiet 93.83, 129.98 and 88.94 ns at tt, ss and ff
(merged extraction), against 70.48, 64.98 and 74.24 and 112.18, 140.22
and 117.33 ns before.
