.. ------------------------------------------------------------------------------
.. datasheet.rst   datasheet of the speedswitch-modulator ADC
.. ------------------------------------------------------------------------------

===================================
speedswitch-modulator ADC datasheet
===================================

1 Description
=============

speedswitch-modulator is the general-purpose ADC of a microcontroller on IHP
SG13G2 at 1.2 V. It is a fully differential, second-order, single-bit
switched-capacitor delta-sigma modulator in a feedback loop with a resonator,
followed by a sinc3 decimator. The MODE pin selects one of two operating
points. The quiet mode samples at 1.28 MHz with an OSR of 128 over a 5 kHz
band, and the fast mode samples at 5.12 MHz with an OSR of 64 over a 40 kHz
band. Full scale is ±0.6 V differential about VCM, set by the reference.

The first OTA is chopped at fs/2, which moves its offset and flicker noise
onto a triple zero of the sinc3 in both modes. Every device is sg13_lv and
every capacitor cap_cmim. The first integrator (ota1 and int1_sc) is drawn.
The block diagram is shown below.

::

              VREFP VREFN            VCM   IBIAS  MODE
                  |   |               |      |      |
    VINP --+   +--+---+--+     +------+--+   |   +--+-------+
           +-->|   int1  |---->|  int2   |   +-->|  bias    |--> VBP VBPC VBNC VBN VCMI
    VINN --+   | sc+ota1 |     | sc+ota2 |----+  +----------+
               +----^----+     +----^----+    |
                    |  y (DAC)  -g x2 |  y    v
                    +-----------------+--[comparator]--> BIT --> [sinc3] --> DATA, VALID
    CLK, RST_N --> [clkgen] --> P1 P1E P2 P2E, P2Y P2N, P1M P2M, STROBE, CIX CIS, CH, RST, ARM

2 Ports
=======

The ports of the IP are listed in the following table.

================  ======  ======  =====================================================
Port              Dir     Domain  Description
================  ======  ======  =====================================================
VINP, VINN        in      analog  input, ±0.6 V differential full scale about VCM
VREFP, VREFN      in      analog  reference, VCM ± 0.3 V
VCM               in      analog  output common mode, VDDA / 2
IBIAS             in      analog  5 µA bias current into the bias bank
CLK               in      VDDD    sample clock, 1.28 or 5.12 MHz, 50% duty
MODE              in      VDDD    0 quiet, 1 fast
RST_N             in      VDDD    reset, active low
BIT               out     VDDD    bitstream, 1 for +VREF
DATA[15:0]        out     VDDD    decimated word, two's complement
VALID             out     VDDD    strobe of a new DATA word, one CLK period high
VDDA, VDDD, VSS   supply          analog and digital supplies and ground
================  ======  ======  =====================================================

DATA reads ±32768 at ±0.6 V in both modes and is clipped at +32767, so a
positive full-scale input never wraps to a negative code. The quiet-mode
sinc3 sum (gain 32^3) is used as it is, and the fast-mode sum (gain 16^3) is
shifted left by three bits. The decimator settings are given in the following
table.

=====  ===========  ============  ===========
Mode   Decimation   Output rate   Band
=====  ===========  ============  ===========
quiet  32           40 kS/s       5 kHz
fast   16           320 kS/s      40 kHz
=====  ===========  ============  ===========

VALID stays low for the first 3 words after the reset is released and for
6 words after a MODE change, while the sinc3 fills with bits of the new
state.

3 Operating conditions
======================

The operating conditions are given in the following table.

=========================  ==========================================
Parameter                  Condition
=========================  ==========================================
VDDA, VDDD                 1.08 to 1.32 V, VDDD equal to VDDA
Temperature                -40 to 85 °C
IBIAS                      5 µA into the IP
VREFP, VREFN               VCM + 0.3 V and VCM - 0.3 V
CLK                        1.28 MHz (quiet) or 5.12 MHz (fast), 50% duty
RST_N at power-up          low for at least 24 CLK periods with CLK running
=========================  ==========================================

RST_N is released only after the supplies and IBIAS are up. While it is low,
the OTA outputs are shorted together, the summing nodes are tied to VCMI, the
chopper is held in its straight state and BIT reads 1. The switched-capacitor
common-mode feedback of both OTAs works only while CLK runs, so CLK must run
through the reset and whenever the IP is enabled. MODE must change together
with the CLK rate.

4 Performance
=============

The performance at each corner is given in the following table, which
``make results`` generates from a sign-off run of signoff/modulator.toml.
The netlist column is the label that signoff gives the run; in every bench
of that configuration ota1 and int1_sc are simulated from their merged
extraction and the other blocks from their schematics. The drawn core's
own rows (DRC, LVS and the extracted OTA) are in the README. The table's
corners are tt (1.2 V, 27 °C), ss (1.08 V, -40 °C) and ff (1.32 V,
85 °C). The first OTA has the least headroom at 1.08 V and 85 °C: there
its least gain over the ±0.4 V differential swing is 56.69 dB in the fast
mode and 60.08 dB in the quiet mode, worst of tt, ss and ff transistors,
against 55 dB. The fast full-scale step is slowest at 85 °C. Referred to
its final value, with the clock slowed fourfold, it settles to 0.1% within
61.15 ns at worst with tt and ss transistors at 1.08 and 1.32 V and at
ff, against 80 ns. Both figures come from the extracted core
(signoff/core.toml, CI run of commit 9d551c0).

.. include:: results.rst

5 Plots
=======

The plots are written by ``make plots`` into doc/plots/. The model plots run
the real-number model with the parameter file of corner tt
(build/params/tt.tcl), which the sndr_model bench profiles from the block
benches. Each figure names its run in its title.

.. figure:: plots/spectrum_quiet.png

   Output spectrum of the quiet mode at -6 dBFS (model, tt parameter file,
   65536 clocks, Hann window, tone at bin 47). The legend gives the SNDR and
   the dashed line marks the 5 kHz band edge.

.. figure:: plots/spectrum_fast.png

   Output spectrum of the fast mode at -6 dBFS (model, tt parameter file,
   65536 clocks, Hann window, tone at bin 97). The legend gives the SNDR and
   the dashed line marks the 40 kHz band edge.

.. figure:: plots/sndr_level.png

   SNDR against input level in both modes from -80 to 0 dBFS (model, tt
   parameter file, 65536 clocks a point). The legend gives the peak SNDR of
   each mode.

.. figure:: plots/dc_transfer.png

   DC transfer error in % of the 1.2 V span, read as a sinc3 of 160 bits
   after 32 dropped. The lines are the model with the tt parameter file
   (193 clocks a point, -100% to +100% in 5% steps). The points are the
   whole transistor-level modulator with ota1 and int1_sc from the merged
   extraction, from the CI run of commit 61ba387 at tt, ss and ff.

.. figure:: plots/noise_quiet.png

   Input-referred noise of the quiet mode at tt in the 5 kHz band. The
   thermal, sampling-phase and flicker bars come from the noise bench
   (.noise with ota1 and int1_sc from the merged extraction). The sampling
   phase is part of the thermal total, and the unchopped flicker is shown
   only to compare with the chopped figure. The quantization bar is the
   in-band error of the ideal model at -6 dBFS.

.. figure:: ../layout/core.png

   Drawn first integrator, ota1 and int1_sc, as drawn by layout/core.tcl.

6 Using the IP
==============

The IP is placed in a schematic with the xschem symbol xschem/modulator.sym,
which netlists a call of subcircuit ``modulator``. The subcircuit itself is
defined in spice/modulator.spice, which the testbench must include along
with the kit's models. The kit's corners tt, ss and ff are selected with
``CORNER``.

The make targets of the IP are listed in the following table.

======================================  ========================================================
Command                                 Result
======================================  ========================================================
``make modulator CORNER=ss MODE=fast``  whole modulator at +50% input, DC level and its row
``make profile CORNER=ff``              block benches at the corner, model parameter file
``make sndr CORNER=ss MODE=quiet``      model SNDR at -6 dBFS with the corner's parameter file
``make core``                           drawn first integrator, DRC, LVS, extraction and benches
``make decim``                          decimator reset test, bench on the model, OpenROAD flow
``make plots``                          plots of section 5
======================================  ========================================================

Note that xschem finds the project's symbols only when the environment
variable PDK is ihp-sg13g2, because the kit's xschemrc stops on another
kit's name before the project folder is added to the library path.
