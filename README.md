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
CLK, RST_N --> [clkgen] --> P1 P1E P2 P2E, P2Y P2N, P1M P2M, STROBE, CIX CIS, CH, RST, ARM
```

## 1 Results

The figures below are from the CI run of commit 784ad1a (.ci/run on a clean clone with an empty HOME, 2026-12-25, 8 cores, 61 min), called the CI run below: SIGNOFF OPEN (only int1_resonator, in signoff/pending, failed) for signoff/core.toml and SIGNOFF OPEN for signoff/modulator.toml, where only signoff/pending items failed. Each figure says where ota1 and int1_sc came from: "merged" is the capacitance-only extraction of the drawn cells with parallel fingers merged, which every bench of signoff/modulator.toml takes, and "extracted" the finger-by-finger extraction that signoff/core.toml takes. The other blocks are always schematics. doc/results.rst gives every row at every corner.

The headline rows come from the calibrated model, which takes its parameters from block decks run at the same corner inside its own bench, and from the decimator's benches. They are given in the following table.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| sndr_quiet (stretch 81 dB, met) | at least 78 dB | 82.67 | 83.55 | 81.33 | model, sndr_model, -6 dBFS, noise from .noise (estimate) |
| sndr_fast | at least 70 dB | 72.30 | 72.46 | 72.20 | model, sndr_model |
| dc_level_quiet / dc_level_fast, worst of 20 samples | at most 2% FS | 0.024 / 0.058 | 0.024 / 0.062 | 0.024 / 0.058 | model, dc_model, untrimmed, 0 and ±50% |
| agreement_quiet / agreement_fast | at most 1% FS | 0.027 / 0.030 | 0.020 / 0.039 | 0.050 / 0.028 | model against the transistors at +50%, agree_quiet and agree_fast |
| decim_bench, decim_reset | 0 | 0 failures, 0 unknowns | | | RTL, Verilator bench on the model and Icarus reset test |
| decim_setup / decim_hold | at least 0 ns | 152.78 / 0.103 | | | routed decimator, worst of slow and fast with 5% derate |
| decim_route | 0 violations | 11, not met | | | 0 detailed-route; whole-chip density and fill rules of the kit's KLayout deck, pending (design notes, section 2.6) |

The block rows are given in the following table.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| noise_quiet (.noise estimate) | at most 20 µVrms | 17.93 | ff | merged (15.13 at tt, 12.80 at ss) |
| flicker_quiet (.noise estimate, chopped) | at most 5 µVrms | 1.49 | ff | merged |
| ota_gain_fast / quiet | at least 55 dB | 56.69 / 60.08 | ss / ff at 1.08 V, 85 C | extracted, signoff/core.toml, tt, ss and ff transistors at 1.08 V and 85 C as well as the three corners (68.08 / 71.87 at the ss corner) |
| ota_pm_fast / quiet (p2) | at least 60 deg | 88.4 / 85.5 | ff | extracted, signoff/core.toml |
| ota_pm_fast_p1 / quiet_p1 | at least 60 deg | 76.2 / 79.0 | ss | extracted, signoff/core.toml |
| cm_pm_ota1 | at least 45 deg | 78.0 | ss | extracted, signoff/core.toml |
| settle_fast | at most 80 ns | 59.1 | ff | merged, int1_settle (47.7 to 59.1) |
| settle_quiet | at most 320 ns | 130.0 | ss | merged, int1_settle (88.9 to 130.0) |
| settle_fast_final (project row) | at most 80 ns | 61.15 | ss at 1.08 V, 85 C | extracted, signoff/core.toml, int1_settle_final: the fast step against its final value with the clock slowed fourfold, tt and ss at 1.08 and 1.32 V and 85 C and ff (58.75 to 61.15) |
| int1_cs_ci_ratio | at most 1% | 0.106 | ff | extracted, signoff/core.toml |
| int1_resonator (project row) | at most 10% | 10.77, not met | ff | extracted, signoff/core.toml (9.75 at tt, 8.91 at ss); pending, design notes, section 2.8 |
| int1_resonator_match (project row) | at most 2% | 0.014 | ff | extracted, signoff/core.toml |
| comparator_offset (20 samples) | at most 20 mV | 10.25 | ff | schematic |
| ota1_offset_residual (20 samples) | at most 2.4 mV | 0.00010 | ff | merged |
| clock_gap / clock_gap_max | 1 to 3 ns | 1.676 / 2.467 | ff / ss | schematic |
| clock_lead / clock_lead_max | 0.5 to 1 ns | 0.655 / 0.830 | ff / ss | schematic |
| clock_chop, clock_chop_order, clock_chop_gap (project rows) | at least 0 ns | 0.333, 0.250, 0.056 | ff | schematic |
| leak_error (project row, int1_gain) | within ±0.001 | -0.00086 | ss | merged (-0.00079 at tt, -0.00066 at ff) |
| gain_error_pct (project row, int1_gain) | within ±0.2% | 0.156 | tt | merged (0.140 at ss, 0.133 at ff) |

The drawn core passes the kit's DRC and netgen LVS in signoff/core.toml. ota1 takes 15,288 µm² and int1_sc 35,569 µm². The resonator units stand in slices with their switches and read 11.86 fF a side at tt against 10.81 fF drawn, and int1_gain fits g at 0.0024 in the fast mode at tt against 0.002 (CI run, merged, design notes, section 2.5).

The whole-circuit rows are given in the following table. DC levels are read as the specification reads them, a sinc3 of 54 (160 bits) after 32 decisions dropped from the reset's release.

| Row | Limit | Figure | Source |
|---|---|---|---|
| startup | at most 16 clocks | 5 at every corner | merged |
| startup_sum | at most 20 mV | 19.34 at ff (13.23 at tt, 10.76 at ss) | merged |
| mode_switch_settle (project row) | at most 9 us | 3.71 at ss (2.93 at tt, 2.73 at ff) | merged |
| power_fast / power_quiet | at most 0.6 / 0.2 mW | 0.457 / 0.164 at tt | merged |
| modulator_fast | at most 2% FS | 0.079 at ff (0.079 at tt, 0.079 at ss): 299.06, 299.06 and 299.05 mV | merged, agree_fast, +50% input |
| modulator_quiet | at most 2% FS | 0.057 at ff (0.035 at tt, 0.035 at ss): 299.58, 299.58 and 299.31 mV | merged, agree_quiet, +50% input |
| modulator_tt | at most 2% FS | 0.031 at tt: -0.29 and -300.01 mV fast, -0.37 and -300.32 mV quiet | merged, modulator_tt, 0 and -50% input |

The DC levels at +50% lie within 0.08% FS of the input at every corner, what the ideal loop's window gives (design notes, section 1.29).

## 2 Design

The loop is

    x1[n+1] = x1[n] + a1 u[n] - b1 y[n] VREF - g x2[n]
    x2[n+1] = x2[n] + a2 x1[n] - b2 y[n] VREF
    y[n]    = sgn(x2[n])

with a1 = b1 = 0.2, a2 = 0.4, b2 = 0.16 and g = 0.0005 (quiet) or 0.002 (fast). Both integrators are delaying and bottom-plate sampled. They sample in p1 and integrate in p2. The comparator fires at the start of p1, and its SR latch holds y through p2, where the DAC switches use it. The first integrator shares Cs (1 pF a side) between the input and the DAC, so the DC gain is VIN / VREF whatever Cs / Ci is. MODE switches in three more equal legs of every OTA current source, so each device keeps its current density in both modes, and it switches in three more resonator units.

ota1 is chopped at fs/2. One chopper sits between the summing nodes and the OTA inputs, the other between the OTA outputs and the integrator outputs. After every p2 switch has opened, the input chopper turns over first on its own non-overlapping phases (CIX, CIS), and the output chopper follows once the input chopper has finished. Turned over together, they moved charge between the summing nodes in proportion to x1, which read as a DC gain of 1.037 (design notes, section 1.28). The offset and flicker of ota1 alternate in sign from clock to clock and land at fs/2, a triple zero of the sinc3 in both modes.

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
| DATA[15:0], VALID | out | VDDD | decimator word, two's complement, ±32768 at full scale and clipped at +32767, and its one-clock strobe, low for 3 words after reset and 6 after a MODE change |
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
| clkgen | xschem/clkgen.sch | non-overlapping phases with early phases from snapped ramps, DAC and MODE gating, reset and chopper latches, the input chopper's non-overlapping phases and the output chopper's phases after them, drivers; 158 devices |
| bias | xschem/bias.sch | wide-swing cascoded mirror bank from IBIAS, VCMI |
| int1, int2 | spice/int1.spice, spice/int2.spice | each OTA with its capacitor network |
| modulator | spice/modulator.spice | the whole analog circuit |

The schematic netlists are made by `make netlist` into build/netlist/. Cells that are not drawn carry junction areas and estimated wire loads: the kit's MOS model computes the source and drain areas of a pre-layout device from its width and finger count, and cap_cpara devices (model cparasitic) load every internal net with 1 fF a device terminal and at least 2 fF. Nets between cells get their loads in the SPICE levels.

ota1 and int1_sc are drawn by layout/core.tcl and layout/int1_sc.tcl in Magic. In ota1 the input pair is one interdigitated device with dummies at both ends, in a well of its own between the two halves of the folded cascode, and each half stacks its current sources, cascodes and fold devices in a column whose nets run as straight Metal4 lines over the devices, so that the fold nodes and outputs stay short. In int1_sc each resonator unit stands in a slice of its own above its four switches, and Cs and Ci of both sides form one common-centroid array of twelve 1 pF units inside a ring of dummies. The CMFB and chopper devices of ota1, and the Cs and Ci switches, summing nodes and choppers of int1_sc, still join through Metal5 channel tracks. `make core` draws them and runs `signoff run signoff/core.toml` (DRC, LVS, extraction, and ota1_gain, ota1_loop and int1_caps on the finger-by-finger extraction). `make core-layout` also writes an extraction of each cell with its parallel fingers merged, which signoff matches against the schematic, and every bench of signoff/modulator.toml, the whole-modulator benches among them, simulates ota1 and int1_sc from it, with the other blocks from their schematics (design notes, section 1.30). layout/fingers.awk writes both extractions from Magic's, with each merged device's junction areas summed over its fingers and the wiring in a fixed order, so that one layout always gives one netlist (section 1.48). layout/core.png shows the two cells.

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

`make modulator` draws and extracts the core, runs agree_MODE at CORNER, and prints the DC level of the whole modulator at +50% input beside the model's; it passes when its row, modulator_fast or modulator_quiet, is met. `make profile CORNER=ff` runs the block decks of the model at that corner and writes build/params/ff.tcl, and `make sndr CORNER=ss MODE=quiet` runs the model from that file at -6 dBFS and prints its in-band SNDR, whose noise is the .noise estimate. `make decim` runs the decimator's Icarus reset test and Verilator bench (scripts/decim.tcl) and then the kit's stock OpenROAD flow on it (scripts/decim_flow.tcl, flow/sinc3/). `make core` draws the first integrator and signs it off. .ci/run installs the Debian packages, runs `make test` and then `signoff run` on signoff/core.toml and signoff/modulator.toml, and prints signoff/pending. While designing, one bench is run at one corner with `signoff sim signoff/modulator.toml BENCH --corner tt`. Outside CI, `make crossings` runs each block's shortest bench at the crossed corners, and `make regress` reruns the transients that once stopped on a time step too small.

The CPU time of each bench is given in the following table. It comes from the CI run of commit 784ad1a: scripts/cpu_watch.sh read the CPU time and working folder of every ngspice process from ps every 5 s beside it (a figure is low by at most 5 s, and a run shorter than 5 s may be missed). The runs of signoff/modulator.toml take ota1 and int1_sc from the merged extraction, and those of signoff/core.toml from the finger-by-finger extraction.

| Configuration / bench | Runs | CPU-min, all runs | CPU-min, longest run |
|---|---|---|---|
| modulator / modulator_tt (0 and -50%, both modes, 217 clocks each) | 4 | 96.8 | 26.8 |
| modulator / agree_quiet, whole modulator (+50%, 217 clocks) | 3 | 83.6 | 28.6 |
| modulator / agree_fast, whole modulator (+50%, 217 clocks) | 3 | 68.3 | 23.1 |
| modulator / int1_gain (73 clocks of each mode, int1 and int2 with clkgen) | 3 | 43.9 | 15.1 |
| modulator / mode_switch (28 quiet and 62 fast clocks) | 3 | 27.9 | 9.4 |
| modulator / int1_settle | 3 | 19.3 | 6.9 |
| modulator / startup (49 quiet clocks) | 3 | 18.2 | 6.5 |
| modulator / power (45 clocks of each mode in turn) | 1 | 10.8 | 10.8 |
| core / int1_settle_final (16 clocks at 1.28 MHz, fast mode) | 5 | 17.9 | 4.0 |
| core / ota1_gain, ota1_loop | 8 each | 2.8, 2.3 | 0.4, 0.4 |
| modulator / dc_model, ota1_gain and ota1_offset decks (20 samples a corner) | 114 seen | 12.4 | 0.3 |
| modulator / ota1_offset (20 samples a corner) | 44 seen | 6.0 | 0.3 |
| modulator / comparator_decide, clkgen_phases | 3 each | 3.5, 2.0 | 1.2, 0.7 |
| every other run, block decks of the model benches and the faults among them | | 16.0 | 0.5 |

The ngspice runs add up to 432 CPU-minutes, 369 of them in the eight benches that simulate the whole modulator or int1 with clkgen. A whole-modulator clock costs 5.7 CPU-s in the fast mode and 6.6 in the quiet mode at tt with ngspice alone, during and just after the reset (48-clock runs at 0%, design notes, section 1.31), but 6.0 to 7.9 CPU-s over a 217-clock run in the CI run, where every core is busy (9.9 to 13.2 in the CI run of commit 9d551c0, on a day when the machine ran slower). At reltol 1e-3 a clock would cost about 3.7 CPU-s, but a 216-clock quiet run at ff stopped on a time step too small at both step limits (design notes, section 1.32), so every deck keeps 1e-4.

The CI run of commit 784ad1a (clean clone, empty HOME, 8 cores) took 61 min of wall time, 3522 s of it in the spec section of signoff/modulator.toml on all eight cores while signoff/core.toml ran beside it on one core (1968 s of spec), and was green: SIGNOFF OPEN for both configurations, where only signoff/pending items failed. No other simulation shared the machine. The CI run of commit 9d551c0, on the same circuit, took 94 min and 685 CPU-minutes on a day when the machine ran slower: int1_settle at ss took 929 s in a signoff sim run that day, where no int1_settle run of the later CI run took more than 6.9 CPU-min. That of commit 61ba387 took 74 min and 493 CPU-minutes. The 30-minute aim is out of reach on this machine: the locked rows hold about 3,300 clocks of the whole circuit or of int1 with clkgen, which cost 6.0 to 13.2 CPU-s each on a loaded machine, 330 to 730 CPU-minutes, so the spec section cannot end in less than 41 to 90 minutes on eight cores (design notes, section 2.7). signoff/pending lists it as ci-time.

## 7 Open items

signoff/pending lists every row that is not met yet, with its figure: the resonator units against their drawn value at ff (10.77% against 10, three recorded attempts), the decimator's KLayout density rules, the share of the input pair in the noise, the CI time (ci-time), and the planted MODE swap of ota1, which the model does not catch (design notes, section 1.39).