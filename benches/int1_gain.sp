* ------------------------------------------------------------------------------
* int1_gain.sp   first integrator input gain, leak and resonator gain
* ------------------------------------------------------------------------------
.include ../spice/int1.spice
.include ../spice/int2.spice
.include refs.spice

* ==============================================================================
* Rig
* ==============================================================================

* The loop is opened twice: y comes from the bench with the timing of the
* comparator's output, and int1 samples x2 from the bench while int2's own
* output stays free. int2 and the comparator stay on as the loads that the
* modulator puts on X1, the clocks and the bias lines.
*
* Schedule clock j starts at the rising CLK edge tc + j*per, and clock 0
* is the first after the reset, in whose p1 RST falls. y changes 5 ns after
* the edge, u and x2 a quarter clock ahead of it, in p2. The 48 clocks are
* eight segments of the loop's own patterns:
*
*   clocks   u (V)   x2 (V)   y
*   0-7      +0.3    +0.2     01110111
*   8-15     +0.3    -0.2     01011111
*   16-19     0      +0.2     0011
*   20-23     0      -0.2     1100
*   24-31    -0.3    -0.2     10001000
*   32-39    -0.3    +0.2     10100000
*   40-43     0      -0.2     1100
*   44-47     0      +0.2     0011
*
* In the ideal loop x1 starts at 0 V, reaches -0.30 and +0.30 V and is back
* at 0 V after each half, and each y meets x1 at several levels. The second
* half mirrors the first, so int2's free output, which integrates x1, moves
* only by what the circuit adds to x1. The deck prints its peak.
.subckt gainrig X1P X1N CLK CH RST Y X2P X2N
+ params: fast=0 fclk=1.28e6 tramp=1u nrst=24 nclk=73
.param per={1/fclk} tc={tramp+(nrst+0.5)*per} tu={tc-0.25*per}
xref  vdda vddd vcm vrefp vrefn ibias refs tramp={tramp}

* input u
vinp  inp0  0     pwl(0 0 {tramp} {vdd/2+0.15} {tu+16*per} {vdd/2+0.15} {tu+16*per+1n} {vdd/2}
+                     {tu+24*per} {vdd/2} {tu+24*per+1n} {vdd/2-0.15}
+                     {tu+40*per} {vdd/2-0.15} {tu+40*per+1n} {vdd/2})
rinp  inp0  vinp  100
vinn  inn0  0     pwl(0 0 {tramp} {vdd/2-0.15} {tu+16*per} {vdd/2-0.15} {tu+16*per+1n} {vdd/2}
+                     {tu+24*per} {vdd/2} {tu+24*per+1n} {vdd/2+0.15}
+                     {tu+40*per} {vdd/2+0.15} {tu+40*per+1n} {vdd/2})
rinn  inn0  vinn  100

* resonator input x2
vx2p  x2p0  0     pwl(0 0 {tramp} {vdd/2+0.1} {tu+8*per} {vdd/2+0.1} {tu+8*per+1n} {vdd/2-0.1}
+                     {tu+16*per} {vdd/2-0.1} {tu+16*per+1n} {vdd/2+0.1}
+                     {tu+20*per} {vdd/2+0.1} {tu+20*per+1n} {vdd/2-0.1}
+                     {tu+32*per} {vdd/2-0.1} {tu+32*per+1n} {vdd/2+0.1}
+                     {tu+40*per} {vdd/2+0.1} {tu+40*per+1n} {vdd/2-0.1}
+                     {tu+44*per} {vdd/2-0.1} {tu+44*per+1n} {vdd/2+0.1})
rx2p  x2p0  X2P   100
vx2n  x2n0  0     pwl(0 0 {tramp} {vdd/2-0.1} {tu+8*per} {vdd/2-0.1} {tu+8*per+1n} {vdd/2+0.1}
+                     {tu+16*per} {vdd/2+0.1} {tu+16*per+1n} {vdd/2-0.1}
+                     {tu+20*per} {vdd/2-0.1} {tu+20*per+1n} {vdd/2+0.1}
+                     {tu+32*per} {vdd/2+0.1} {tu+32*per+1n} {vdd/2-0.1}
+                     {tu+40*per} {vdd/2-0.1} {tu+40*per+1n} {vdd/2+0.1}
+                     {tu+44*per} {vdd/2+0.1} {tu+44*per+1n} {vdd/2-0.1})
rx2n  x2n0  X2N   100

* DAC bit y
vy    y0    0     pwl(0 0 {tramp} {vddd} {tc+5n} {vddd} {tc+5.2n} 0
+                     {tc+1*per+5n} 0 {tc+1*per+5.2n} {vddd}
+                     {tc+4*per+5n} {vddd} {tc+4*per+5.2n} 0
+                     {tc+5*per+5n} 0 {tc+5*per+5.2n} {vddd}
+                     {tc+8*per+5n} {vddd} {tc+8*per+5.2n} 0
+                     {tc+9*per+5n} 0 {tc+9*per+5.2n} {vddd}
+                     {tc+10*per+5n} {vddd} {tc+10*per+5.2n} 0
+                     {tc+11*per+5n} 0 {tc+11*per+5.2n} {vddd}
+                     {tc+16*per+5n} {vddd} {tc+16*per+5.2n} 0
+                     {tc+18*per+5n} 0 {tc+18*per+5.2n} {vddd}
+                     {tc+22*per+5n} {vddd} {tc+22*per+5.2n} 0
+                     {tc+24*per+5n} 0 {tc+24*per+5.2n} {vddd}
+                     {tc+25*per+5n} {vddd} {tc+25*per+5.2n} 0
+                     {tc+28*per+5n} 0 {tc+28*per+5.2n} {vddd}
+                     {tc+29*per+5n} {vddd} {tc+29*per+5.2n} 0
+                     {tc+32*per+5n} 0 {tc+32*per+5.2n} {vddd}
+                     {tc+33*per+5n} {vddd} {tc+33*per+5.2n} 0
+                     {tc+34*per+5n} 0 {tc+34*per+5.2n} {vddd}
+                     {tc+35*per+5n} {vddd} {tc+35*per+5.2n} 0
+                     {tc+40*per+5n} 0 {tc+40*per+5.2n} {vddd}
+                     {tc+42*per+5n} {vddd} {tc+42*per+5.2n} 0
+                     {tc+46*per+5n} 0 {tc+46*per+5.2n} {vddd})
ry    y0    Y     1k

* clock, mode and reset
vclk  clk0  0     pulse(0 {vddd} {tramp+0.5*per} 150p 150p {0.5*per-150p} {per} {nclk})
rclk  clk0  CLK   50
vmode mode0 0     pwl(0 0 {tramp} {fast*vddd})
rmode mode0 mode  1k
vrst  rst0  0     pwl(0 0 {tramp+(nrst+0.25)*per} 0 {tramp+(nrst+0.25)*per+200p} {vddd})
rrst  rst0  rstn  1k

* blocks as in the modulator, with int2's output on x2f
xclk  CLK mode Y rstn P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB
+     P1M P1MB P2M P2MB STROBE MODEB CH CHB CIX CIS RST RSTB ARM vddd 0 clkgen
xbias ibias mode MODEB VBP VBPC VBNC VBN VCMI vdda 0 bias
xint1 vinp vinn vrefp vrefn vcm VCMI X2P X2N X1P X1N
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB CH CHB CIX CIS RST RSTB
+     VBP VBPC VBNC VBN mode MODEB vdda vddd 0 int1
xint2 X1P X1N vrefp vrefn vcm VCMI x2fp x2fn
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB RST RSTB
+     VBP VBPC VBNC VBN mode MODEB vdda vddd 0 int2
xcmp  x2fp x2fn STROBE ARM bit bitb vdda vddd 0 comparator

* wire loads between blocks
xcx1p X1P    0 cparasitic c=20f
xcx1n X1N    0 cparasitic c=20f
xcx2p X2P    0 cparasitic c=20f
xcx2n X2N    0 cparasitic c=20f
xcx2q x2fp   0 cparasitic c=20f
xcx2m x2fn   0 cparasitic c=20f
xcbit bit    0 cparasitic c=10f
xcstb STROBE 0 cparasitic c=10f
xcch  CH     0 cparasitic c=20f
xcchb CHB    0 cparasitic c=20f
xccix CIX    0 cparasitic c=15f
xccis CIS    0 cparasitic c=15f
xcrst RST    0 cparasitic c=15f
xcrsb RSTB   0 cparasitic c=15f
xcmi  VCMI   0 cparasitic c=30f
xcp1  P1     0 cparasitic c=20f
xcp1b P1B    0 cparasitic c=20f
xcp1e P1E    0 cparasitic c=20f
xcpeb P1EB   0 cparasitic c=20f
xcp2  P2     0 cparasitic c=20f
xcp2b P2B    0 cparasitic c=20f
xcp2e P2E    0 cparasitic c=20f
xcqeb P2EB   0 cparasitic c=20f
xcp2y P2Y    0 cparasitic c=15f
xcpyb P2YB   0 cparasitic c=15f
xcp2n P2N    0 cparasitic c=15f
xcpnb P2NB   0 cparasitic c=15f
xcvbp VBP    0 cparasitic c=10f
xcvpc VBPC   0 cparasitic c=10f
xcvnc VBNC   0 cparasitic c=10f
xcvbn VBN    0 cparasitic c=10f
.ends gainrig

* ==============================================================================
* Runs
* ==============================================================================

* One rig runs the fast mode, then the quiet mode after alterparam and reset.
.param fast=1 fclk=5.12e6
xg x1p x1n clk ch rst y x2p x2n gainrig fast={fast} fclk={fclk}
.save v(clk) v(ch) v(rst) v(y) v(x1p) v(x1n) v(x2p) v(x2n) v(xg.vinp) v(xg.vinn)
+ v(xg.x2fp) v(xg.x2fn)

* Each record runs to the end of p1 after schedule clock 47, which is
* clock 72 from the first edge, and measure.int1gain samples it at the
* clock edges. int2's free output (x2f) is kept for a fit of int2 as well.
* Both modes limit the step to 2 ns, as the rig's decks do.
.control
set wr_singlescale
set wr_vecnames
foreach fclk 5.12e6 1.28e6
  set mode = fast
  if $fclk < 2e6
    set mode = quiet
    alterparam fast=0
    alterparam fclk=$fclk
    reset
  end
  let per = 1/$fclk
  let tstop = 1u + 73.2*per
  tran 1n $&tstop 0 2n uic
  let x1 = v(x1p) - v(x1n)
  let u = v(xg.vinp) - v(xg.vinn)
  let x2 = v(x2p) - v(x2n)
  let x2f = v(xg.x2fp) - v(xg.x2fn)
  wrdata int1gain_{$mode}.txt v(clk) v(ch) v(rst) v(y) x1 u x2 x2f
end
.endc
.end
