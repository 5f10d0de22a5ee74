* ------------------------------------------------------------------------------
* rig.spice   bench sources around the whole modulator
* ------------------------------------------------------------------------------
.include ../spice/modulator.spice
.include refs.spice

* The latches make the operating point fail, so every run starts from 0 V
* (tran with uic) and the supplies ramp in 1 us (refs.spice). The clock
* starts once they are up, and RST_N is held low for nrst running clocks, as
* the datasheet requires (24), then released within p2. The DC decks stop
* one clock after the 216th decision, the last that measure.dclevel reads
* after --skip 24 (32 dropped and a sinc3 window of 160). The input comes from a
* 100 ohm driver. Every deck on this rig limits the time step to 2 ns in
* both modes: runs whose steps grew to 20 ns, and quiet runs with a 4 ns
* limit, stopped on a clock edge with a time step too small
* (doc/design_notes.rst, sections 1.11, 1.23 and 1.33).
.subckt rig CLK BIT VDDA params: fast=0 fclk=1.28e6 vin=0 nclk=218 nrst=24 tramp=1u
xref  VDDA vddd vcm vrefp vrefn ibias refs tramp={tramp}
vinp  inp0  0     pwl(0 0 {tramp} {vdd/2+vin/2})
rinp  inp0  vinp  100
vinn  inn0  0     pwl(0 0 {tramp} {vdd/2-vin/2})
rinn  inn0  vinn  100
vclk  clk0  0     pulse(0 {vddd} {tramp+0.5/fclk} 150p 150p {0.5/fclk-150p} {1/fclk} {nclk})
rclk  clk0  CLK   50
vmode mode0 0     pwl(0 0 {tramp} {fast*vddd})
rmode mode0 mode  1k
vrst  rst0  0     pwl(0 0 {tramp+(nrst+0.25)/fclk} 0 {tramp+(nrst+0.25)/fclk+200p} {vddd})
rrst  rst0  rstn  1k
xdut  vinp vinn vrefp vrefn vcm ibias CLK mode rstn BIT VDDA vddd 0 modulator
.ends rig
