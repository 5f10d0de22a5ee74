.. ------------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ------------------------------------------------------------------------------

==================================
speedswitch-modulator design review
==================================

1 Scope
=======

The plan was reviewed twice against the specification and the locked limits
before the circuit was built. Each review worked concrete cases through the
plan and reported only faults that it could show with a failing case. The
plan was then fixed. The first review gave R1 to R9, the second S1 to S4.
Results are from the schematic unless a row says otherwise, and each names
the run that gave it.

2 Findings
==========

The findings are listed in the following table, serious ones first. A part
that is not built yet carries the rule in its description and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Fast mode at -6 dBFS: the loop without a resonator reaches only 69.5
       to 70.4 dB SQNR at OSR 64, which leaves no room for circuit noise
       against the 70 dB row.
     - serious
     - Resonator -g x2 into the first integrator (Cr against Ci), g = 0.002
       fast and 0.0005 quiet.
     - tests/test_model.py ``test_ideal_loop_sqnr`` feeds the ideal loop's
       bitstream to the spectrum code. It passes in every CI run. sndr_model, which will
       print the ideal SQNR beside the row figures, is not built yet.
   * - R2
     - One CI run: a settling profile in each of the 60 dc_model samples costs
       about 100 CPU-min.
     - serious
     - dc_model samples run operating-point and DC decks only; the transient
       profile stays in sndr_model and the agree benches.
     - dc_model is not built yet (signoff/pending). The README lists the CPU
       time of each bench and the wall time of the CI run.
   * - R3
     - Quiet mode, 94 ones in a row: the sinc3 sum of 32768 wraps to -32768
       in 16 bits.
     - serious
     - 17-bit state, DATA scaled to ±32768 at full scale in both modes and
       clipped to +32767.
     - The decimator is not built yet. Its rule is in the README (section 2)
       and its bench cases stand in signoff/pending.
   * - R4
     - modulator_tt at exactly 0 V input: a symmetric latch and integrators
       can sit at 0 V differential, so the DC level rests on round-off.
     - serious
     - RST_N presets the SR latch to BIT = 1.
     - measure.dclevel fails a run in which BIT lies between 20% and 80% of
       VDDD at a strobe of the window (tests/test_dclevel.py). In the
       modulator_tt and agree runs every one of the 193 decisions was valid
       at 0 V input too.
   * - R5
     - Quiet to fast at ss: three dropped words only flush the filter while
       the bias and both CMFB loops move by four.
     - serious
     - VALID low for 6 words after a MODE change; bias and output common
       modes settle within 9 µs.
     - benches/mode_switch.sp prints the settling times. At tt (schematic,
       ``signoff sim`` of mode_switch) the output common modes of int1 and
       int2 settle within 2 mV in 1.4 and 1.2 µs, but a bias line takes
       15.8 µs against the 9 µs of the plan. The 6-word hold-off of VALID
       (18.75 µs fast) still covers it, and the miss stands in
       signoff/pending. ss and ff were not run. The decimator's mid-word
       MODE case is not built yet.
   * - R6
     - -3 dBFS sine with 20 mV comparator offset: x2 reaches 0.41 V against
       ±0.4 V at ss.
     - minor
     - a2 = 0.4, b2 = 0.16 (Cs2a 0.2 pF, Cs2b 0.08 pF).
     - The model prints the peaks of x1 and x2 (``make sweep``: 0.33 and
       0.20 V at -6 dBFS). sndr_model, which prints them at -3 dBFS against
       the measured saturation level, is not built yet.
   * - R7
     - Quiet mode, ff, 85 C: quantization and OTA noise budgeted too low, so
       the stretch row is at risk.
     - minor
     - Budget redone with g and a noise factor of 3.
     - noise bench at every corner: 15.1, 12.2 and 19.8 µVrms at tt, ss and
       ff against 20 (whole CI run). The SNDR rows wait for sndr_model.
   * - R8
     - Folded-cascode noise factor above 2 when the fast mode only multiplies
       the current in the same devices.
     - minor
     - Three more equal legs at the same current density.
     - The noise bench prints the shares of the input pair, the folding sinks
       and the PMOS sources: 35, 17 and 18% at tt (whole CI run).
   * - R9
     - Power-up: a switched CMFB capacitor of a quarter of the fixed one
       leaves 14 mV after 16 clocks.
     - minor
     - Switched CMFB capacitor equal to the fixed one in both OTAs.
     - startup row at every corner: 5 clocks at tt and ss and 7 at ff
       against 16 (whole CI run).
   * - S1
     - Quiet mode, input at or above +0.6 V: BIT stays 1 and DATA wraps to
       0x8000 with VALID asserted, while the planned bench inputs never give
       94 ones in a row.
     - serious
     - As R3, with constant-one and constant-zero streams in both modes in
       the decimator bench.
     - Not built yet. The rule is in the README (section 2) and the bench
       cases stand in signoff/pending.
   * - S2
     - The noise bench was undefined. Integrating the static circuit's
       spectrum to 5 kHz gives 1 to 2 µVrms and would pass even with
       Cs = 0.1 pF.
     - serious
     - benches/noise.sp freezes the first integrator in each phase and
       integrates its white noise from 1 kHz to 10 GHz: across both Cs in
       p1, and across both Ci (the charge that the next clock keeps) in p2.
       measure.noise refers the p2 record to the input through a1, adds the
       two phases and divides by OSR. Flicker is taken apart over 10 Hz to
       5 kHz for the model.
     - tests/test_noise.py checks that two 1 pF capacitors sampled in both
       phases give 4kT/(Cs OSR). The bench gives 19.8 µVrms at worst (ff),
       and 7.5 µVrms of the 15.1 at tt comes from the sampling phase (whole CI run).
   * - S3
     - In p1 Cs is cut off from the summing node, so the loop gain crosses
       over about 1.9 times higher and an OTA with 60 degrees in p2 may have
       about 47 degrees in p1.
     - serious
     - ota1_loop and ota2_loop also run the p1 network, and the project's
       own rows require 60 degrees there in both modes.
     - The p1 margins are 68.0 (ota1, fast, ss) and 73.5 degrees (ota2,
       quiet, ss) at worst, against 60 (whole CI run).
   * - S4
     - The DATA code for full scale was undefined and differs by eight
       between modes, so after a MODE change the CPU reads the same voltage
       eight times too small.
     - serious
     - ±0.6 V reads as ±32768 (saturated) in both modes, the fast-mode sum
       shifted left by three bits, and the bench checks absolute codes.
     - Not built yet. The rule is in the README (section 2) and stands in
       signoff/pending.
