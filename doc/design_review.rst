.. ------------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ------------------------------------------------------------------------------

===================================
speedswitch-modulator design review
===================================

1 Scope
=======

The plan was reviewed twice against the specification and the locked limits
before the circuit was built. Each review worked concrete cases through the
plan and reported only faults that it could show with a failing case. The
plan was then fixed. The first review gave R1 to R9, the second S1 to S4.
The first circuit was reviewed in turn (C1 to C9), and a reading of its
repairs gave D1 to D4 (section 3).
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
       bitstream to the spectrum code. It passes in every CI run. sndr_model
       prints the ideal SQNR beside the row figures: 88.80 dB (quiet) and
       73.34 dB (fast), with 82.67 and 72.43 dB from the calibrated model at
       tt (``signoff sim``, design notes, section 1.37).
   * - R2
     - One CI run: a settling profile in each of the 60 dc_model samples costs
       about 100 CPU-min.
     - serious
     - dc_model samples run operating-point and DC decks only; the transient
       profile stays in sndr_model and the agree benches.
     - dc_model runs ota1_gain, ota1_offset and int1_caps in each sample (no
       transient), about 0.5 CPU-min a sample. The README lists the CPU
       time of each bench and the wall time of the CI run.
   * - R3
     - Quiet mode, 94 ones in a row: the sinc3 sum of 32768 wraps to -32768
       in 16 bits.
     - serious
     - 17-bit state, DATA scaled to ±32768 at full scale in both modes and
       clipped to +32767.
     - decim bench (scripts/decim.tcl): constant-one and constant-zero
       streams and the model at +99% and +105% in both modes, every word
       against a reference sinc3 written in the bench and every word
       positive; 0 failures. The planted clip fault fails it.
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
       signoff/pending. ss and ff were not run. The decim bench changes MODE
       in mid-word both ways and checks exactly 6 low words, then every word
       against the reference; 0 failures.
   * - R6
     - -3 dBFS sine with 20 mV comparator offset: x2 reaches 0.41 V against
       ±0.4 V at ss.
     - minor
     - a2 = 0.4, b2 = 0.16 (Cs2a 0.2 pF, Cs2b 0.08 pF).
     - sndr_model prints the peaks at -3 dBFS with ±20 mV comparator offset
       against the saturation level of ota1_gain at its corner: x1 0.37 to
       0.39 V and x2 0.28 to 0.34 V against 0.76 to 0.84 V (``signoff sim``
       at tt, ss and ff).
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
     - decim bench: constant-one and constant-zero streams in both modes,
       0 failures; the planted clip fault fails it.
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
     - decim bench: the reference scales both modes to ±32768 and every word
       is compared as an absolute code, 0 failures.

3 Review of the first circuit
=============================

The findings on the first circuit and on its repairs are listed in the
following table, serious ones first. Figures marked extracted come from
runs in which ota1 and int1_sc are simulated from their drawn layout, the
others from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - C1
     - Quiet mode, ff: ota1's own input-referred flicker of 19.4 µVrms over
       10 Hz to 5 kHz puts the SNDR near 77.3 dB against the 78 dB row.
     - serious
     - ota1 chopped at fs/2, the choppers in int1_sc, driven by a divide-by-two
       in clkgen on the rising edge of P2B.
     - Project row flicker_quiet, at most 5 µVrms at every corner (noise
       bench): 1.40 µVrms at tt (schematic) and 1.50 µVrms at ff (extracted),
       from ota1's own flicker of 17.57 and 19.39 µVrms. clock_chop holds the
       chopper edges after p2 (0.98 ns at tt).
   * - C2
     - The frozen-integrator band record (45 µVrms at tt, 311 µVrms at ff) is
       no flicker figure.
     - serious
     - The noise deck runs ota1 alone and takes its input-referred flicker at
       fs/2 and 31 fs/2; measure.noise sums every odd multiple of fs/2 under
       the closed-loop p2 response (design notes, section 1.17).
     - tests/test_noise.py ``test_chopped_flicker_matches_simulation``
       compares the sum with numpy 1/f noise sampled at each p2 end and
       chopped, within 10%, and shows that the weights of a continuous-time
       chopper read less than half.
   * - C3
     - Clean clone, empty HOME: ``make test`` stops with "No module named
       pytest".
     - serious
     - ``make test`` and ``make modulator`` make their own venv
       (build/venv) with numpy and pytest.
     - .ci/run calls ``make test`` as the README writes it.
   * - C4
     - One CI run took 47 min against the 30-minute aim.
     - serious
     - Time points per clock measured against step limit and tolerance
       (design notes, section 1.23); startup cut from 193 to 33 clocks,
       int1_settle to the clocks it judges, power to 29 clocks, a 4 ns
       limit in the quiet mode, clkgen_phases at a 500 ps limit.
     - README section 6 gives the CPU time of each bench. The 25-minute aim
       is not met, and no whole CI run of this state finished in the time
       available.
   * - C5
     - Power-up at ss: the summing nodes take 40 fast clocks to reach VCMI.
     - serious
     - RST_N low shorts each OTA's outputs and ties its summing nodes to
       VCMI; clkgen releases it on a phase boundary.
     - Project row startup_sum, at most 20 mV at every p1 end after the
       reset, at every corner: 11.2, 11.3 and 15.0 mV at tt, ss and ff
       (schematic, ``signoff sim`` of startup). int1_settle now judges the
       fourth and fifth clocks after the release.
   * - C6
     - VCMI took 15.8 µs after a quiet-to-fast change, and each line was
       judged against its own final mean.
     - minor
     - The static bias lines are judged against a bias bank held in the
       fast mode; VCMI and both output common modes, as four-clock means,
       against their settled mean, failing if that still drifts.
     - Project row mode_switch_settle (at most 9 µs), in CI at every
       corner. With VCMI from 25 uA into 12 kOhm it gave 2.54 µs at tt and
       3.90 µs at ss (`signoff sim`, schematic); ff was not run before CI.
   * - C7
     - noise_quiet was 19.82 µVrms at ff against 20, with the input pair at
       29 to 35% of the integrating-phase white noise.
     - minor
     - Input chopper 20/0.3 µm and DAC switches 8/0.13 µm; the integrating
       phase integrated from fs/(2 π²), where gate-current shot noise no
       longer counts as a random walk (design notes, sections 1.15 and 1.16).
     - noise_quiet 17.66 µVrms at ff (schematic) and 17.81 µVrms with ota1
       and int1_sc extracted (``signoff sim``). The input pair gives 30%, not
       the 55% aimed for; signoff/pending lists it.
   * - C8
     - The xschem sheets were written by a schematic writer.
     - minor
     - The writer is retired; the sheets are edited as sources.
     - Reading the tree.
   * - C9
     - The README did not open with its results.
     - minor
     - The README opens with the IP, its block diagram and its results.
     - Reading the README.
   * - D1
     - The integrator reset let go before the CMFB had settled, because the
       CMFB does nothing without CLK.
     - serious
     - RST_N must stay low for at least 24 running clocks; every bench
       follows that, and the release falls at the end of a p2. VCMI is
       25 uA into 12 kOhm.
     - startup_sum (C5): 9.84 mV and 5 clocks at tt with 24 clocks
       (schematic). With 8 clocks the fast mode at ss missed settle_fast;
       with 24 it gave 52.7 ns (schematic, design notes, sections 1.24 and
       2.2).
   * - D2
     - The input chopper's resistance is input noise.
     - serious
     - Input chopper 20/0.3 µm NMOS at VCMI (95 Ω at ff); output chopper
       transmission gates 48/0.3 µm.
     - noise bench and ota1_loop with both choppers in place at every
       corner. On the extraction ota1_loop gives 69.5 deg in p1 (fast, ss)
       against 60 (``signoff run signoff/core.toml``).
   * - D3
     - The flicker formula was a continuous-time chopper's.
     - serious
     - Weight 1 at every odd multiple of fs/2 under the closed-loop p2
       response.
     - The numpy test of C2.
   * - D4
     - A step limit scaled to the clock period neither saves time nor avoids
       the stops.
     - serious
     - Absolute limits of 2 ns (fast) and 4 ns (quiet); tolerances and
       limits were measured on 48-clock runs at 0% (design notes, section
       1.23). The quiet decks use 2 ns as well since a 4 ns quiet run
       stopped in CI (design notes, section 1.33).
     - Regression runs of the stopped cases (``make regress``).


4 Review of the chopped, reset and drawn first integrator
=========================================================

The circuit with its chopped, reset and drawn first integrator was
reviewed by reading and by runs of its own (E1 to E8). The findings are
listed in the following table, serious ones first.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - E1
     - The DC reading was a sinc3 of 24 after 16 decisions, shorter than the
       specification's 160 bits after 32, to save CPU time.
     - serious
     - measure/bitstream.py reads a sinc3 of 54 after 32 decisions counted
       from the reset's release; every DC deck runs 24 + 193 clocks.
     - pytest cases on the window's length, placement and weights (design
       notes, section 1.27). Every DC figure of the README uses it.
   * - E2
     - The first integrator leaked with P0 about 1.012 at tt and ss, which
       read as a DC gain of 1.037 (311.01 mV at +50%, fast, tt).
     - serious
     - The input chopper turns over first on its own non-overlapping phases
       (CIX, CIS), and the output chopper after it (design notes, section
       1.28).
     - int1_gain with project rows gain_error_pct (0.2%) and leak_error
       (0.001) at every corner; before the fix 0.834% and 0.0125 at tt.
       After it, in the CI run of commit 5ae8f50: leak_error -0.00067,
       -0.00077 and -0.00055 at tt, ss and ff, met; gain_error_pct 0.214%
       at tt, not met, 0.184 and 0.150% at ss and ff (pending with four
       recorded attempts, design notes, section 2.5). The fitted terms
       predict the DC reading within 0.02% FS (design notes, section
       1.29), and the DC levels at +50% lie within 0.07% FS at every
       corner (agree_fast and agree_quiet in the same run).
   * - E3
     - A whole-modulator clock cost 8.7 (fast) and 9.8 (quiet) CPU-s at tt,
       at reltol 1e-4, held there by an edge non-convergence.
     - serious
     - clkgen halved to 158 devices, each gap and lead a ramp whose
       crossing is snapped (design notes, section 1.31). The decks keep
       reltol 1e-4, and the quiet decks take a 2 ns step limit after a
       4 ns quiet run stopped in CI (design notes, sections 1.32 and
       1.33).
     - Open. 48-clock runs at tt, ngspice alone: 5.70 (fast) and 6.58
       (quiet) CPU-s a clock at 1e-4, against 11.4 and 11.8 before;
       3.66 and 3.78 at 1e-3, whose 216-clock DC levels agree with 1e-4
       within 0.02% FS at tt and ss in both modes and fast at ff, but a
       quiet run at ff stopped at both step limits. The 2 CPU-s aim is not
       met; signoff/pending lists ci-time.
   * - E4
     - The whole-modulator benches took the schematics of ota1 and int1_sc.
     - serious
     - They take the drawn cells from a merged-finger extraction that
       signoff matches against the schematic (design notes, section 1.30).
     - Every whole-modulator row at every corner in the CI run, on the
       extraction. A merged clock costs what a schematic clock did (7.92
       against 8.00 CPU-s fast, 48 clocks at tt, reltol 1e-4).
   * - E5
     - The drawn core routes every net through channels, and the extracted
       resonator units are 23 to 27 fF a side against 10.8 fF.
     - serious
     - Partly done: each resonator unit stands in a slice with its four
       switches, and ota1's pair, folds, cascodes and outputs are placed in
       columns (design notes, section 1.41). The Cs and Ci switches, the
       summing nodes and the choppers of int1_sc still run on channel
       tracks.
     - Rows int1_resonator and int1_resonator_match in signoff/core.toml
       (int1_caps, extraction): P and N within 0.014% at every corner, met;
       the sides 9.75%, 8.91% and 10.77% over their drawn value at tt, ss
       and ff against 10%, pending after three recorded attempts (design
       notes, section 2.8). int1_settle, merged, CI run of commit 9d551c0:
       settle_quiet 88.9 to 130.0 ns against 320, met.
   * - E6
     - ota1 gain at 1.08 V, 85 C: 48.8 dB (ss), 50.5 (tt), 51.4 (ff)
       against 55.
     - minor
     - Sources at lower density, lower fold node (design notes, section
       2.4).
     - signoff/core.toml, extracted, at the three hot low-supply corners:
       56.69 dB at worst (CI run of commit 9d551c0), met.
   * - E7
     - .ci/run started both sign-off runs on all cores, sixteen
       simulations on eight.
     - minor
     - signoff/core.toml gets one core in eight and signoff/modulator.toml
       the rest.
     - The CI run of commit 5ae8f50: signoff/core.toml passed on one
       core in 172 s of spec while signoff/modulator.toml took 3119 s on
       seven; the whole run took 53.2 min against the 30-minute aim
       (README, section 6, with the analysis).
   * - E8
     - Fast step against its final value: 81.7 ns at ss, 1.32 V, 85 C.
     - minor
     - NMOS cascodes 0.5 um long (design notes, section 2.9).
     - int1_settle_final, signoff/core.toml, five hot corners: 61.15 ns at
       worst (CI run of commit 9d551c0), met.
