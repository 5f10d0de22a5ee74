* ------------------------------------------------------------------------------
* steprig.spice   first integrator stepped by full-scale steps, loop opened
* ------------------------------------------------------------------------------
.include ../spice/int1.spice
.include ../spice/int2.spice
.include refs.spice

* The loop is opened at the comparator: y comes from the bench, so that each
* p2 integrates exactly one full-scale step. The supplies ramp from 0 V in
* 1 us, the clock starts, and RST_N is held low for nrst clocks as in the rig.
* The first clock after the release moves x1 to -0.12 V, then +0.6 V with
* y = -1 and -0.6 V with y = +1 alternate, and x1 steps by 0.24 V. The input
* and y change early in p1, before the sample is taken, so that no edge
* couples into x1 while p2 is being measured. The clock stops after nclk
* clocks.
.subckt steprig X1P X1N P2 params: fast=0 fclk=1.28e6 tramp=1u nrst=24 nclk=32
.param per={1/fclk} t0={tramp+nrst*per}
xref  vdda vddd vcm vrefp vrefn ibias refs tramp={tramp}
vinp  inp0  0     pwl(0 0 {tramp} {vdd/2} {t0+1.55*per-1n} {vdd/2} {t0+1.55*per} {vdd/2+0.3}
+                     {t0+2.55*per-1n} {vdd/2+0.3} {t0+2.55*per} {vdd/2-0.3}
+                     {t0+3.55*per-1n} {vdd/2-0.3} {t0+3.55*per} {vdd/2+0.3}) r={t0+1.55*per}
rinp  inp0  vinp  100
vinn  inn0  0     pwl(0 0 {tramp} {vdd/2} {t0+1.55*per-1n} {vdd/2} {t0+1.55*per} {vdd/2-0.3}
+                     {t0+2.55*per-1n} {vdd/2-0.3} {t0+2.55*per} {vdd/2+0.3}
+                     {t0+3.55*per-1n} {vdd/2+0.3} {t0+3.55*per} {vdd/2-0.3}) r={t0+1.55*per}
rinn  inn0  vinn  100
vy    y0    0     pwl(0 0 {tramp} {vddd} {t0+1.5*per+5n} {vddd} {t0+1.5*per+5.2n} 0
+                     {t0+2.5*per+5n} 0 {t0+2.5*per+5.2n} {vddd}
+                     {t0+3.5*per+5n} {vddd} {t0+3.5*per+5.2n} 0) r={t0+1.5*per+5.2n}
ry    y0    y     1k
vclk  clk0  0     pulse(0 {vddd} {tramp+0.5*per} 150p 150p {0.5*per-150p} {per} {nclk})
rclk  clk0  clk   50
vmode mode0 0     pwl(0 0 {tramp} {fast*vddd})
rmode mode0 mode  1k
vrst  rst0  0     pwl(0 0 {t0+0.25*per} 0 {t0+0.25*per+200p} {vddd})
rrst  rst0  rstn  1k

xclk  clk mode y rstn P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB
+     P1M P1MB P2M P2MB STROBE MODEB CH CHB CIX CIS RST RSTB ARM vddd 0 clkgen
xbias ibias mode MODEB VBP VBPC VBNC VBN VCMI vdda 0 bias
xint1 vinp vinn vrefp vrefn vcm VCMI X2P X2N X1P X1N
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB CH CHB CIX CIS RST RSTB
+     VBP VBPC VBNC VBN mode MODEB vdda vddd 0 int1
xint2 X1P X1N vrefp vrefn vcm VCMI X2P X2N
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB RST RSTB
+     VBP VBPC VBNC VBN mode MODEB vdda vddd 0 int2
xcmp  X2P X2N STROBE ARM bit bitb vdda vddd 0 comparator
.ends steprig
