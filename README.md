# speedswitch-modulator

speedswitch-modulator is the general-purpose ADC of a microcontroller on IHP SG13G2 at 1.2 V. It is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator in a feedback (Boser-Wooley) loop with a resonator, followed by a sinc3 decimator. The MODE pin selects the quiet mode (fs 1.28 MHz, OSR 128, 5 kHz band, 40 kS/s) or the fast mode (fs 5.12 MHz, OSR 64, 40 kHz band, 320 kS/s). Full scale is ±0.6 V differential about VCM, set by the bench reference. Every device is sg13_lv and every capacitor cap_cmim. The first OTA is chopped at fs/2, and the first integrator (ota1 and int1_sc) is drawn.

```
          VREFP VREFN            VCM   IBIAS  MODE
              |   |               |      |      |
VINP --+   +--+---+--+     +------+--+   |   +--+-------+
       +-->|   int1  |---->|  int2   |   +-->|  bias    |--> VBP VBPC VBNC VBN VCMI
VINN --+   | sc+ota1 |     | sc+ota2 |----+  +----------+
           +----^----+     +----^----+    |
                |  y (DAC)  -g x2 |  y    v
                +-----------------+--[comparator]--> BIT --> [sinc3] --> DATA, VALID
CLK, RST_N --> [clkgen] --> P1 P1E P2 P2E, P2Y P2N, P1M P2M, STROBE, CH, RST, ARM
```

## 1 Results

The figures below are the worst of tt, ss and ff unless a corner is named. Each names its run and says whether it is from the schematic or from the extraction of ota1 and int1_sc. "The CI run" is the run of .ci/run on a clean clone of commit b47a565 with an empty HOME (2026-12-23, SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/modulator.toml, with only signoff/pending rows failing); an earlier CI run of commit 1685c69, the same circuit and benches, gave the same figure for every row quoted here. The commits after b47a565 change documents and scripts/cpu_watch.sh only and were not run through CI again.

The block rows are given in the following table.

| Row | Limit | Worst | Where | Source and run |
|---|---|---|---|---|
| noise_quiet (.noise estimate) | at most 20 µVrms | 17.65 | ff | schematic, the CI run; 17.81 extracted, an earlier `signoff sim` of noise when signoff/modulator.toml took ota1 and int1_sc from their extraction (design notes, section 1.16) |
| flicker_quiet (.noise estimate, chopped) | at most 5 µVrms | 1.54 | ff | schematic, the CI run; 1.50 extracted, from the same earlier `signoff sim` of noise (design notes, section 1.17) |
| ota_gain_fast / quiet | at least 55 dB | 67.55 / 71.03 | ss | extracted, signoff/core.toml in the CI run |
| ota_pm_fast / quiet (p2) | at least 60 deg | 82.9 / 82.8 | ff | extracted, signoff/core.toml in the CI run |
| ota_pm_fast_p1 / quiet_p1 | at least 60 deg | 69.4 / 73.9 | ss | extracted, signoff/core.toml in the CI run |
| cm_pm_ota1 | at least 45 deg | 76.3 | ss | extracted, signoff/core.toml in the CI run |
| settle_fast | at most 80 ns | 75.1 | ff | extracted, signoff/core.toml in the CI run (65.0 to 75.1); schematic 52.7 to 66.5 in the same run |
| settle_quiet | at most 320 ns | 196.2 | ff | extracted, signoff/core.toml in the CI run (192.3 to 196.2); schematic 97.1 to 103.7 in the same run |
| comparator_offset (20 samples) | at most 20 mV | 10.25 | ff | schematic, the CI run |
| ota1_offset_residual (20 samples) | at most 2.4 mV | 0.00032 | ss | schematic, the CI run; raw offset 2.86 mV (`signoff sim` of ota1_offset) |
| clock_gap / clock_gap_max | 1 to 3 ns | 1.646 / 2.213 | ff / ss | schematic, the CI run |
| clock_lead / clock_lead_max | 0.5 to 1 ns | 0.638 / 0.846 | ff / ss | schematic, the CI run |
| clock_chop | at least 0 ns | 0.641 | ff | schematic, the CI run |
| int1_cs_ci_ratio | at most 1% | 0.143 | ff | extracted, signoff/core.toml in the CI run |

The drawn core passes the kit's DRC and netgen LVS (signoff/core.toml in the CI run, SIGNOFF PASS). ota1 takes 17,221 µm² and int1_sc 42,415 µm². The extracted resonator units are 2.1 to 2.5 times their drawn value, which signoff/pending lists.

The whole-circuit rows are given in the following table.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| startup | at most 16 clocks | 7 at ff (5 at tt and ss) | schematic, the CI run |
| startup_sum | at most 20 mV | 14.7 at ff (9.8 at tt, 7.5 at ss) | schematic, the CI run |
| mode_switch_settle (project row) | at most 9 us | 3.90 at ss (2.54 at tt, 2.34 at ff) | schematic, the CI run |
| power_fast / power_quiet | at most 0.6 / 0.2 mW | 0.457 / 0.164 at tt | schematic, the CI run |
| modulator_fast | at most 2% FS | 0.98 at ss (0.92 at tt, 0.06 at ff) | schematic, agree_fast in the CI run, +50% input |
| modulator_quiet | at most 2% FS | 0.90 at ss (0.82 at tt, 0.06 at ff) | schematic, agree_quiet in the CI run, +50% input |
| modulator_tt | at most 2% FS | 0.96 at tt | schematic, modulator_tt in the CI run, 0 and -50% input in both modes |

A whole fast-mode run at +50% input of 64 clocks after the reset gave a ones density of exactly 0.75 at tt (schematic, a scratch `signoff sim` deck), as the loop requires.

## 2 Design

The loop is

    x1[n+1] = x1[n] + a1 u[n] - b1 y[n] VREF - g x2[n]
    x2[n+1] = x2[n] + a2 x1[n] - b2 y[n] VREF
    y[n]    = sgn(x2[n])

with a1 = b1 = 0.2, a2 = 0.4, b2 = 0.16 and g = 0.0005 (quiet) or 0.002 (fast). Both integrators are delaying and bottom-plate sampled. They sample in p1 and integrate in p2. The comparator fires at the start of p1, and its SR latch holds y through p2, where the DAC switches use it. The first integrator shares Cs (1 pF a side) between the input and the DAC, so the DC gain is VIN / VREF whatever Cs / Ci is. MODE switches in three more equal legs of every OTA current source, so each device keeps its current density in both modes, and it switches in three more resonator units.

ota1 is chopped at fs/2. One chopper sits between the summing nodes and the OTA inputs, the other between the OTA outputs and the integrator outputs, and both turn over on the rising edge of P2B, after every p2 switch has opened. Its offset and flicker then alternate in sign from clock to clock and land at fs/2, a triple zero of the sinc3 in both modes.

The first OTA was sized from the nonideal integrator model of Davis and Fischer, "Behavioral modeling of delta-sigma modulators" (section 3), written as real-number SystemVerilog in model/ and swept over GBW and slew rate by `make sweep` (section 5).

## 3 Ports and operation

The ports of the modulator are listed in the following table.

| Port | Dir | Domain | Description |
|---|---|---|---|
| VINP, VINN | in | analog | input, ±0.6 V differential full scale about VCM |
| VREFP, VREFN | in | analog | bench reference, VCM ± 0.3 V |
| VCM | in | analog | output common mode, VDDA / 2 |
| IBIAS | in | analog | 5 µA bench current into the bias bank |
| CLK | in | VDDD | sample clock, 1.28 or 5.12 MHz, 50% duty |
| MODE | in | VDDD | 0 quiet, 1 fast |
| RST_N | in | VDDD | reset, active low |
| BIT | out | VDDD | bitstream, 1 for +VREF |
| DATA[15:0], VALID | out | VDDD | decimator word and its strobe (not built yet) |
| VDDA, VDDD, VSS | supply | | 1.08 to 1.32 V, VDDD equal to VDDA |

RST_N must be held low for at least 24 CLK periods with CLK running, after the supplies and IBIAS are up. While it is low, each OTA's outputs are shorted together, its summing nodes are tied to VCMI, the chopper is held in its straight state, and BIT reads 1. The switched-capacitor CMFB of both OTAs works only while CLK runs, which is why CLK must run through the reset. clkgen takes RST_N on the rising edge of P2B, so the integrators are released at the start of a p1, and it frees the comparator's latch one clock later, so that the first decision does not fall on x2 = 0. CLK must keep running whenever the IP is enabled, and MODE changes together with the CLK rate.

DATA is a two's-complement word in which ±0.6 V reads as ±32768 in both modes. The quiet-mode sinc3 sum (gain 32^3) is used as it is, the fast-mode sum (gain 16^3) is shifted left by three bits, and both are clipped to +32767, so a positive full-scale input never wraps to a negative code. The decimator keeps a 17-bit state on ±1 bits.

## 4 Blocks

Every leaf cell is an xschem schematic in xschem/, kept by hand with the reason for each size beside its device, and the levels above are SPICE subcircuits in spice/. The blocks are listed in the following table.

| Cell | File | Contents |
|---|---|---|
| ota1 | xschem/ota1.sch | folded cascode, PMOS input pair, boosted NMOS cascodes, switched-capacitor CMFB, MODE legs; drawn |
| ota2 | xschem/ota2.sch | ota1's topology at one third of the current |
| int1_sc | xschem/int1_sc.sch | Cs 1 pF, Ci 5 pF (five 1 pF units), four 2.5 fF resonator units a side, switches, both choppers of ota1, reset switches; drawn |
| int2_sc | xschem/int2_sc.sch | Cs2a 0.2 pF, Cs2b 0.08 pF, Ci2 0.5 pF a side, switches, reset switches |
| comparator | xschem/comparator.sch | StrongARM latch on VDDA, NAND SR latch on VDDD with the preset |
| clkgen | xschem/clkgen.sch | non-overlapping phases with early phases, DAC and MODE gating, reset and chopper flip-flops, drivers |
| bias | xschem/bias.sch | wide-swing cascoded mirror bank from IBIAS, VCMI |
| int1, int2 | spice/int1.spice, spice/int2.spice | each OTA with its capacitor network |
| modulator | spice/modulator.spice | the whole analog circuit |

The schematic netlists are made by `make netlist` into build/netlist/. Cells that are not drawn carry junction areas and estimated wire loads: the kit's MOS model computes the source and drain areas of a pre-layout device from its width and finger count, and cap_cpara devices (model cparasitic) load every internal net with 1 fF a device terminal and at least 2 fF. Nets between cells get their loads in the SPICE levels.

ota1 and int1_sc are drawn by layout/core.tcl and layout/int1_sc.tcl in Magic. The input pair is one interdigitated device with dummies at both ends, matched pairs sit side by side in the same orientation, and Cs and Ci of both sides form one common-centroid array of twelve 1 pF units inside a ring of dummies. `make core` draws them and runs `signoff run signoff/core.toml` (DRC, LVS, extraction and the block rows on the extraction), signoff/core.toml simulates both cells from their extraction in ota1_gain, ota1_loop, int1_settle and int1_caps, with the other blocks from their schematics, while the whole-modulator benches of signoff/modulator.toml take their schematics with estimated wire loads (design notes, sections 1.23 and 1.25). layout/core.png shows the two cells.

## 5 Sizing of the first OTA

The loop model applies the nonideal integrator of the reference on behavioural modelling to both integrators: the input gain G0 = A0 / (A0 + 1 + α) and the leak P0 = (A0 + 1) / (A0 + 1 + α), then linear settling, slewing followed by linear settling, or slewing alone in the half period, then the clip at the saturation level. `make sweep` runs it over the GBW and slew rate of ota1 with A0 = 60 dB, a saturation level of ±0.4 V and 14 µVrms (quiet) or 20 µVrms (fast) of input noise, at -6 dBFS, and averages four seeds of 2^16 clocks for each point. It takes the least GBW and slew rate at which that point and every faster one stay within 0.5 dB of ideal settling. The result is given in the following table (model, `make sweep`).

| Mode | Ideal settling | Least GBW | Least slew rate | SNDR there | Time constant |
|---|---|---|---|---|---|
| Quiet | 83.25 dB | 1.25 MHz | 2.5 V/µs | 83.02 dB | 159 ns |
| Fast | 72.94 dB | 5 MHz | 5 V/µs | 72.93 dB | 40 ns |

Slewing sets the limit. Incomplete linear settling only scales a1, b1 and g together, and the one-bit loop does not mind that, so SNDR tolerates a long time constant. The settling rows of the specification (0.1% of a full-scale step within 320 ns quiet and 80 ns fast) size ota1.

## 6 Running

The project needs the `signoff` command, which judges what the project builds: it runs every bench at the corners of the locked limits and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine the main job and the tests are run as follows. Each command builds the netlists and its own Python environment (build/venv) as it needs them.

    make modulator CORNER=ss MODE=fast
    make test

`make modulator` prints the DC level of the whole modulator at +50% input. .ci/run installs the Debian packages, runs `make test` and then `signoff run` on signoff/core.toml and signoff/modulator.toml, and prints signoff/pending. While designing, one bench is run at one corner with `signoff sim signoff/modulator.toml BENCH --corner tt`. Outside CI, `make crossings` runs each block's shortest bench at the crossed corners, and `make regress` reruns the transients that once stopped on a time step too small.

The CPU time of each bench is given in the following table. It comes from the CI run: scripts/cpu_watch.sh read the CPU time of every ngspice process from ps every 5 s beside it (a figure is low by at most 5 s, and a run shorter than 5 s may be missed, as some mismatch samples and one int1_caps run were). All runs are schematic except those of signoff/core.toml, which take ota1 and int1_sc from their extraction.

| Configuration / bench | Runs | CPU-min, all runs | CPU-min, longest run |
|---|---|---|---|
| modulator / modulator_tt (0 and -50%, both modes, 111 clocks each) | 4 | 99.3 | 26.1 |
| modulator / agree_quiet (+50%, 111 clocks) | 3 | 69.8 | 24.0 |
| modulator / agree_fast (+50%, 111 clocks) | 3 | 65.2 | 22.1 |
| modulator / mode_switch (28 quiet and 62 fast clocks) | 3 | 61.7 | 21.5 |
| core / int1_settle (extracted) | 3 | 52.0 | 18.1 |
| modulator / int1_settle | 3 | 38.4 | 13.3 |
| modulator / startup (49 quiet clocks) | 3 | 33.5 | 11.6 |
| modulator / power (45 clocks of each mode in turn) | 1 | 20.9 | 20.9 |
| modulator / clkgen_phases | 3 | 6.3 | 2.4 |
| modulator / comparator_decide | 3 | 5.3 | 1.9 |
| modulator / ota1_offset (20 samples a corner) | 39 seen | 2.2 | 0.2 |
| modulator / comparator_offset (20 samples a corner), and again in the planted comparator fault | 58 and 54 seen | 2.0 and 2.1 | 0.1 |
| core / ota1_gain, ota1_loop (extracted) | 3 each | 1.4, 1.1 | 0.5 |
| modulator / noise, ota1_gain, ota1_loop, ota2_loop | 3 each | 0.8, 0.3, 0.3, 0.3 | 0.3 |

The ngspice runs add up to 463 CPU-minutes. A whole-modulator clock takes 600 accepted and 223 rejected time points in the fast mode with the 2 ns step limit, and 700 and 229 in the quiet mode with the 4 ns limit (design notes, section 1.23: a 48-clock run at tt, schematic, ngspice alone, read with rusage).

The CI run (commit b47a565, clean clone, empty HOME, 8 cores) took 3850 s (64.2 min) of wall time and 472 CPU-minutes. signoff/core.toml passed, its spec section taking 1506 s, while signoff/modulator.toml ran beside it and took 3774 s in its spec section. An earlier CI run of commit 1685c69, the same circuit and benches, gave the same figure for every row quoted here in 3338 s (55.6 min) and 417 CPU-minutes; the CI run of the landing before (commit 8804711, the two configurations one after the other) took 4936 s (82 min). The 25-minute aim is not met, and 55.6 minutes is the best figure. A whole-modulator clock costs 8 to 10 CPU-s at tt with ngspice alone, most of it in the 4 ns after each clock edge and mostly in clkgen (design notes, section 1.23), and 12 to 14 CPU-s in the CI run, eight runs side by side (the longest agree and modulator_tt runs over their 111 clocks); the whole-modulator benches above take 440 of the 463 CPU-minutes, which 8 cores cannot run in less than 55 minutes. Looser tolerances halve the cost a clock but stopped the quiet runs on a time step too small (design notes, section 1.23). Meeting 25 minutes needs fewer transistor clocks in CI.

## 7 Open items

signoff/pending lists every row that is not met yet, with its figure, and every part of the specification that is not built yet: the calibrated model and its rows (sndr_model, dc_model and the agreement figures), the decimator and its flow, and the planted model and logic faults.
