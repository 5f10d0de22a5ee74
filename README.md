# speedswitch-modulator

speedswitch-modulator is the general-purpose ADC of a microcontroller on IHP SG13G2 at 1.2 V. It is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator in a feedback (Boser-Wooley) loop with a resonator, followed by a sinc3 decimator. The MODE pin selects the quiet mode (fs 1.28 MHz, OSR 128, 5 kHz band, 40 kS/s) or the fast mode (fs 5.12 MHz, OSR 64, 40 kHz band, 320 kS/s). Full scale is ±0.6 V differential about VCM, set by the bench reference. Every device is sg13_lv and every capacitor cap_cmim.

## 1 Design

```
          VREFP VREFN            VCM   IBIAS  MODE
              |   |               |      |      |
VINP --+   +--+---+--+     +------+--+   |   +--+-------+
       +-->|   int1  |---->|  int2   |   +-->|  bias    |--> VBP VBPC VBNC VBN VCMI
VINN --+   | sc+ota1 |     | sc+ota2 |----+  +----------+
           +----^----+     +----^----+    |
                |  y (DAC)  -g x2 |  y    v
                +-----------------+--[comparator]--> BIT --> [sinc3] --> DATA, VALID
CLK --> [clkgen] --> P1 P1E P2 P2E, P2Y P2N, P1M P2M, STROBE
RST_N --> presets the SR latch to BIT = 1 (and clears the decimator)
```

The loop is

    x1[n+1] = x1[n] + a1 u[n] - b1 y[n] VREF - g x2[n]
    x2[n+1] = x2[n] + a2 x1[n] - b2 y[n] VREF
    y[n]    = sgn(x2[n])

with a1 = b1 = 0.2, a2 = 0.4, b2 = 0.16 and g = 0.0005 (quiet) or 0.002 (fast). Both integrators are delaying and bottom-plate sampled. They sample in p1 and integrate in p2. The comparator fires at the start of p1, and its SR latch holds y through p2, where the DAC switches use it. The first integrator shares Cs (1 pF a side) between the input and the DAC, so the DC gain is VIN / VREF whatever Cs / Ci is. MODE switches in three more equal legs of every OTA current source, so each device keeps its current density in both modes, and it switches in three more resonator units.

The first OTA was sized from the nonideal integrator model of Davis and Fischer, "Behavioral modeling of delta-sigma modulators" (section 3), written as real-number SystemVerilog in model/ and swept over GBW and slew rate by `make sweep` (section 4).

## 2 Ports

The ports of the modulator are listed in the following table.

| Port | Dir | Domain | Description |
|---|---|---|---|
| VINP, VINN | in | analog | input, ±0.6 V differential full scale about VCM |
| VREFP, VREFN | in | analog | bench reference, VCM ± 0.3 V |
| VCM | in | analog | output common mode, VDDA / 2 |
| IBIAS | in | analog | 5 µA bench current into the bias bank |
| CLK | in | VDDD | sample clock, 1.28 or 5.12 MHz, 50% duty |
| MODE | in | VDDD | 0 quiet, 1 fast |
| RST_N | in | VDDD | reset, active low, presets BIT = 1 |
| BIT | out | VDDD | bitstream, 1 for +VREF |
| DATA[15:0], VALID | out | VDDD | decimator word and its strobe (not built yet) |
| VDDA, VDDD, VSS | supply | | 1.08 to 1.32 V, VDDD equal to VDDA |

DATA is a two's-complement word in which ±0.6 V reads as ±32768 in both modes. The quiet-mode sinc3 sum (gain 32^3) is used as it is, the fast-mode sum (gain 16^3) is shifted left by three bits, and both are clipped to +32767, so a positive full-scale input never wraps to a negative code. The decimator keeps a 17-bit state on ±1 bits.

## 3 Blocks

Every leaf cell is an xschem schematic in xschem/, and the levels above are SPICE subcircuits in spice/. The blocks are listed in the following table.

| Cell | File | Contents |
|---|---|---|
| ota1 | xschem/ota1.sch | folded cascode, PMOS input pair, boosted NMOS cascodes, switched-capacitor CMFB, MODE legs |
| ota2 | xschem/ota2.sch | ota1's topology at one third of the current |
| int1_sc | xschem/int1_sc.sch | Cs 1 pF, Ci 5 pF (five 1 pF units), four 2.5 fF resonator units a side, switches (transmission gates, but single DAC devices) |
| int2_sc | xschem/int2_sc.sch | Cs2a 0.2 pF, Cs2b 0.08 pF, Ci2 0.5 pF a side, switches (as in int1_sc) |
| comparator | xschem/comparator.sch | StrongARM latch on VDDA, NAND SR latch on VDDD with the RST_N preset |
| clkgen | xschem/clkgen.sch | non-overlapping phases with early phases, DAC and MODE gating, drivers |
| bias | xschem/bias.sch | wide-swing cascoded mirror bank from IBIAS, VCMI |
| int1, int2 | spice/int1.spice, spice/int2.spice | each OTA with its capacitor network |
| modulator | spice/modulator.spice | the whole analog circuit |

The schematics are written by the drafting scripts in scripts/schematics/ from their size tables, and each says so. Their netlists are made by `make netlist` into build/netlist/.

Schematic netlists carry junction areas and estimated wire loads. The kit's MOS model computes the source and drain areas and perimeters of a pre-layout device from its width and finger count when none are given, so the schematics give none. Wire loads are cap_cpara devices (model cparasitic, which follows the capacitor corner) on every internal net of a cell, estimated as 1 fF for each device terminal on the net and at least 2 fF, with 5 to 10 fF on the bottom plates of the 1 pF capacitors. Nets between cells get their loads in the SPICE levels: 15 to 20 fF on summing nodes, integrator outputs and phases, and 10 fF on bias lines.

## 4 Sizing of the first OTA

The loop model applies the nonideal integrator of the reference on behavioural modelling to both integrators: the input gain G0 = A0 / (A0 + 1 + α) and the leak P0 = (A0 + 1) / (A0 + 1 + α), then linear settling, slewing followed by linear settling, or slewing alone in the half period, then the clip at the saturation level. `make sweep` runs it over the GBW and slew rate of ota1 with A0 = 60 dB, a saturation level of ±0.4 V and 14 µVrms (quiet) or 20 µVrms (fast) of input noise, at -6 dBFS, and averages four seeds of 2^16 clocks for each point. It takes the least GBW and slew rate at which that point and every faster one stay within 0.5 dB of ideal settling. The result is given in the following table (model, `make sweep`).

| Mode | Ideal settling | Least GBW | Least slew rate | SNDR there | Time constant |
|---|---|---|---|---|---|
| Quiet | 83.25 dB | 1.25 MHz | 2.5 V/µs | 83.02 dB | 159 ns |
| Fast | 72.94 dB | 5 MHz | 5 V/µs | 72.93 dB | 40 ns |

Slewing sets the limit. Incomplete linear settling only scales a1, b1 and g together, and the one-bit loop does not mind that, so SNDR tolerates a long time constant. The settling rows of the specification (0.1% of a full-scale step within 320 ns quiet and 80 ns fast) need about 46 ns and 11 ns, and they size ota1. ota1 has a p2 loop crossover of 28.5 MHz quiet and 74.8 MHz fast at tt (schematic, ota1_loop), and its branch currents slew about 18 and 74 V/µs (schematic, scratch transient at tt), so the sweep's minimum is met more than ten times over.

The ideal loop gives 87.7 to 88.8 dB SQNR in the quiet mode and 73.4 to 73.8 dB in the fast mode at -6 dBFS (model, `make sweep`, tones at 0.15 to 0.75 of the band edge), with peaks of 0.33 V on x1 and 0.20 V on x2.

## 5 Results

The figures below come from one whole run of .ci/run on a clean clone with an empty HOME (`signoff run`, 47 minutes of wall time), which ended SIGNOFF OPEN: every row that failed is listed in signoff/pending. Every figure is from the schematic, as no block is drawn yet, and each is the worst of tt, ss and ff unless a corner is named.

The block rows are given in the following table.

| Row | Bench figure | Limit | Worst | Where |
|---|---|---|---|---|
| noise_quiet | noise.vin_quiet_uvrms (.noise estimate) | at most 20 µVrms | 19.82 | ff (15.10 tt, 12.24 ss) |
| ota_gain_fast / quiet | ota1_gain | at least 55 dB | 67.5 / 71.0 | ss |
| ota_pm_fast / quiet (p2) | ota1_loop | at least 60 deg | 84.6 / 82.8 | ff |
| ota_pm_fast_p1 / quiet_p1 | ota1_loop (project rows) | at least 60 deg | 68.0 / 70.9 | ss |
| ota2_pm_fast / quiet (p2) | ota2_loop | at least 60 deg | 86.8 / 78.5 | ff |
| ota2_pm_fast_p1 / quiet_p1 | ota2_loop (project rows) | at least 60 deg | 78.3 / 73.5 | ss |
| cm_pm_ota1 / ota2 | ota1_loop, ota2_loop | at least 45 deg | 77.2 / 70.0 | tt |
| settle_fast | int1_settle | at most 80 ns | 58.2 | ff (53.7 tt, 48.2 ss) |
| settle_quiet | int1_settle | at most 320 ns | 115.5 | ss (88.6 tt, 94.2 ff) |
| comparator_delay | comparator_decide (project row) | at most 5 ns | 1.40 | ss |
| clock_gap / clock_gap_max | clkgen_phases (project rows) | 1 to 3 ns | 1.64 / 2.21 | ff / ss |
| clock_lead / clock_lead_max | clkgen_phases (project rows) | 0.5 to 1 ns | 0.64 / 0.85 | ff / ss |
| power_fast / quiet | power | at most 0.6 / 0.2 mW | 0.433 / 0.140 | tt |

The whole-circuit rows are given in the following table. Every run gave 193 valid decisions.

| Row | Bench figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| modulator_fast | agree_fast.error_pct at +50% | at most 2% FS | 0.039 | 0.020 | 0.050 |
| modulator_quiet | agree_quiet.error_pct at +50% | at most 2% FS | 0.0013 | 0.012 | 0.013 |
| startup | startup.clocks | at most 16 | 5 | 5 | 7 |
| modulator_tt | modulator_tt.error_pct at 0 and -50%, both modes | at most 2% FS | 0.052 | | |

int1_settle judges the fast mode at clocks 44 and 45, about 9 µs after the supply ramp. At ss and -40 C, VCMI and the summing nodes of int1 take about 8 µs to reach their operating point after power-up (the int1_settle deck at ss run alone in ngspice to 10 µs and read clock by clock, schematic). Judged earlier at clock 12, the same circuit took 89 ns (`signoff sim` of int1_settle at ss, schematic; design notes, section 1.13). That start-up time lies inside the VALID hold-off after reset (3 words, 192 fast clocks).

At tt the noise bench puts 7.5 µVrms in the sampling phase and the rest in the integrating phase. There the input pair, the folding sinks and the PMOS sources give 35, 17 and 18% of the white noise. The plan expected about 14 µVrms. The bench gives 15.1, because the OTA's noise factor is nearer 4 than 3 with the boosters. The in-band flicker is 45 µVrms at tt against 5 in the plan, and signoff/pending lists it. That record depends on the node shunt of the noise deck below 1 kHz (38 µVrms with 1 TOhm, design notes, section 1.14). mode_switch has no row. At tt it gives 1.4 and 1.2 µs for the output common modes of int1 and int2 to settle within 2 mV after a change from quiet to fast, and 15.8 µs for the bias lines (`signoff sim` of mode_switch, schematic).

## 6 Running

The project needs the `signoff` command, which judges what the project builds: it runs every bench at the corners of the locked limits and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The main job and the tests are run as follows.

    make netlist model && signoff run signoff/modulator.toml
    make test

.ci/run installs the packages, builds the netlists and the model, runs `make test` and then `signoff run signoff/modulator.toml`, and prints signoff/pending. While designing, one bench is run at one corner with `signoff sim signoff/modulator.toml BENCH --corner tt`, and `make modulator CORNER=ss MODE=fast` prints the DC level of the whole modulator at +50% input.

One whole run took 47 minutes of wall time on 8 cores. The CPU time of each bench for one corner was measured in `signoff sim` runs on the same machine with other runs going, and is given in the following table. The whole-modulator benches were measured before their time step was limited to 2 ns, except modulator_tt, which was measured after.

| Bench | Corners | CPU time each |
|---|---|---|
| ota1_gain, ota1_loop, ota2_loop, noise | 3 | under 1 min |
| comparator_decide, clkgen_phases | 3 | 1 to 3 min |
| int1_settle | 3 | 15 min |
| power | 1 | 17 min |
| agree_fast | 3 | 10 to 17 min |
| agree_quiet, startup | 3 | 15 min |
| modulator_tt | 1 | 19 min (fast) and 22 min (quiet) for each of its four runs, side by side |

## 7 Open items

signoff/pending lists every row that is not met yet, with its figure, and every part of the specification that is not built yet: the calibrated model and its rows (sndr_model, dc_model and the agreement figures), the decimator and its flow, the drawn first-integrator core, and the four planted faults.
