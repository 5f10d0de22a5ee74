* ------------------------------------------------------------------------------
* modulator.spice   second-order modulator, every analog block
* ------------------------------------------------------------------------------
.include int1.spice
.include int2.spice

.subckt modulator VINP VINN VREFP VREFN VCM IBIAS CLK MODE RST_N BIT VDDA VDDD VSS

* clocks and bias
xclk  CLK MODE BIT RST_N P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB
+     P1M P1MB P2M P2MB STROBE MODEB CH CHB CIX CIS RST RSTB ARM VDDD VSS clkgen
xbias IBIAS MODE MODEB VBP VBPC VBNC VBN VCMI VDDA VSS bias

* loop
xint1 VINP VINN VREFP VREFN VCM VCMI X2P X2N X1P X1N
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB CH CHB CIX CIS RST RSTB
+     VBP VBPC VBNC VBN MODE MODEB VDDA VDDD VSS int1
xint2 X1P X1N VREFP VREFN VCM VCMI X2P X2N
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB RST RSTB
+     VBP VBPC VBNC VBN MODE MODEB VDDA VDDD VSS int2
xcmp  X2P X2N STROBE ARM BIT BITB VDDA VDDD VSS comparator

* wire loads between blocks
xcx1p X1P    VSS cparasitic c=20f
xcx1n X1N    VSS cparasitic c=20f
xcx2p X2P    VSS cparasitic c=20f
xcx2n X2N    VSS cparasitic c=20f
xcbit BIT    VSS cparasitic c=10f
xcstb STROBE VSS cparasitic c=10f
xcch  CH     VSS cparasitic c=20f
xcchb CHB    VSS cparasitic c=20f
xccix CIX    VSS cparasitic c=15f
xccis CIS    VSS cparasitic c=15f
xcrst RST    VSS cparasitic c=15f
xcrsb RSTB   VSS cparasitic c=15f
xcmi  VCMI   VSS cparasitic c=30f
xcp1  P1     VSS cparasitic c=20f
xcp1b P1B    VSS cparasitic c=20f
xcp1e P1E    VSS cparasitic c=20f
xcpeb P1EB   VSS cparasitic c=20f
xcp2  P2     VSS cparasitic c=20f
xcp2b P2B    VSS cparasitic c=20f
xcp2e P2E    VSS cparasitic c=20f
xcqeb P2EB   VSS cparasitic c=20f
xcp2y P2Y    VSS cparasitic c=15f
xcpyb P2YB   VSS cparasitic c=15f
xcp2n P2N    VSS cparasitic c=15f
xcpnb P2NB   VSS cparasitic c=15f
xcvbp VBP    VSS cparasitic c=10f
xcvpc VBPC   VSS cparasitic c=10f
xcvnc VBNC   VSS cparasitic c=10f
xcvbn VBN    VSS cparasitic c=10f
.ends modulator
