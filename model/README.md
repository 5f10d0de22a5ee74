# Modulator model

## 1 Design

The model is a real-number SystemVerilog description of the second-order loop, built once by Verilator (`make model`, binary build/model/Vmodel_tb). Every rising clock edge is one sample period. The comparator decides on x2 at the start of p1, and both integrators then take their p2 step:

    x1[n+1] = I1(x1[n], a1 (1 + cs_ratio) (u[n] + offset + noise) - b1 y[n] VREF - g x2[n])
    x2[n+1] = I2(x2[n], a2 x1[n] - b2 y[n] VREF)
    y[n]    = +1 when x2[n] >= comparator_offset, else -1

Each integrator I applies the nonideal integrator model of Davis and Fischer, "Behavioral modeling of delta-sigma modulators" (Computer Standards & Interfaces 19, 1998), section 3. The target is P0 x + G0 delta, with G0 = A0 / (A0 + 1 + alpha) and P0 = (A0 + 1) / (A0 + 1 + alpha) (equation 2). The output then moves toward the target by linear settling, slewing followed by linear settling, or slewing alone (equation 3), in the time Ts / 2 - gap. The result is clipped at +-Vsat. Here alpha is the capacitance that integrates in p2 over the feedback capacitance, which is a1 + g for int1 (Cs carries both the input and the DAC charge) and a2 + b2 for int2. The settling time constant is tau = 1 / (2 pi GBW beta).

Every voltage is differential. The state starts at zero and ties at x2 = 0 give y = +1, as the RST_N preset of the SR latch does. With every nonideality at its default the model repeats the ideal difference equations bit for bit.

## 2 Parameters

Parameters are read from plusargs (`+name=value`) and from an optional parameter file (`+params=FILE`). A plusarg overrides the file. The file holds one parameter a line, either as `name value` or as Tcl `set name value`, and `#` starts a comment line. A name in the file that the model does not know stops the run. A misspelt plusarg is not detected. The parameters are listed in the following table, in SI units. A default of 0 turns the effect off.

| Name | Default | Description |
|---|---|---|
| mode | quiet | quiet (fs 1.28 MHz, OSR 128, g 0.0005) or fast (fs 5.12 MHz, OSR 64, g 0.002) |
| a1, b1, a2, b2 | 0.2, 0.2, 0.4, 0.16 | loop coefficients |
| g | by mode | resonator coefficient |
| vref | 0.6 | DAC level, V |
| gap | 2e-9 | non-overlap taken from the half period, s |
| otaK_a0_db | 0 | DC gain of ota1 (K = 1) or ota2 (K = 2), dB |
| otaK_gbw | 0 | unity-gain bandwidth, Hz |
| otaK_beta | 0.8 for ota1, 1 / (1 + alpha) for ota2 | feedback factor in p2 |
| otaK_tau | 0 | settling time constant, s, used in place of GBW and beta when set |
| otaK_sr | 0 | slew rate, V/s |
| otaK_load, otaK_bench_load | 0 | effective load in p2 and load of the bench that measured GBW and SR, F |
| otaK_vsat | 0 | output saturation level, V |
| comparator_offset | 0 | comparator threshold on x2, V |
| offset | 0 | input-referred offset, V |
| cs_ratio | 0 | relative error of the input charge against the DAC charge in int1 |
| noise_vrms | 0 | input-referred noise, rms over the band, V |
| seed | 1 | noise seed |
| amplitude, frequency | 0 | input sine, peak V and Hz |
| dc | 0 | input DC level, V |
| clocks | 65536 | number of clocks |
| out | bits.txt | bitstream file |

When both loads are set, GBW is divided and SR is multiplied by otaK_bench_load / otaK_load. The noise is white up to fs / 2, so each sample carries noise_vrms times sqrt(OSR). A coherent sine needs frequency = k fs / clocks with k odd.

## 3 Outputs

The bitstream file holds one decision a clock, 1 for y = +1 and 0 for y = -1. The run prints the figures in the following table.

| Figure | Description |
|---|---|
| x1_peak_v | largest \|x1\| over the run, V |
| x2_peak_v | largest \|x2\| over the run, V |

`python3 -m measure.bitstream FILE... --fs FS --band FB --fin FIN` prints the in-band SNDR of one or more bitstreams of equal length as `sndr_db`, with a Hann window and the spectra of the files averaged.

## 4 GBW and slew-rate sweep

`make sweep` runs scripts/sweep.tcl. It prints the ideal-loop SQNR of both modes at 2^17 clocks, then sweeps the GBW and SR of ota1 in both modes with a -6 dBFS coherent sine. Both OTAs have A0 = 60 dB and Vsat = 0.4 V, and ota2 settles ideally. The input-referred noise is 14 uVrms in the quiet mode and 20 uVrms in the fast mode. Each point averages the spectra of four runs of 65536 clocks with seeds 1 to 4, because one run scatters by about 0.6 dB from seed to seed. The sweep picks the least GBW and SR at which that point, and every point of larger GBW and SR, stays within 0.5 dB of the run with ideal settling.

The results of `make sweep` on the model are given in the following table. The margin is the SNDR of the chosen point less the 0.5 dB limit.

| Mode | Ideal SQNR, tones at 0.15 / 0.45 / 0.75 of band | Ideal settling | Least GBW | Least SR | SNDR | Margin | tau |
|---|---|---|---|---|---|---|---|
| Quiet | 87.73 / 88.77 / 87.99 dB | 83.25 dB | 1.25 MHz | 2.5 V/us | 83.02 dB | 0.27 dB | 159 ns |
| Fast | 73.37 / 73.84 / 73.64 dB | 72.94 dB | 5 MHz | 5 V/us | 72.93 dB | 0.49 dB | 40 ns |

Note that incomplete linear settling scales a1, b1 and g of int1 together and leaves the noise shaping almost unchanged, so the SNDR tolerates a long time constant. Slewing is nonlinear and sets the real limit. The settling rows of the specification (0.1% within 80 ns fast and 320 ns quiet) ask for a far shorter time constant than the sweep does.
