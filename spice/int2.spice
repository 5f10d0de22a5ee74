* ------------------------------------------------------------------------------
* int2.spice   second integrator, ota2 with its capacitor network
* ------------------------------------------------------------------------------
.subckt int2 X1P X1N VREFP VREFN VCM VCMI OUTP OUTN
+ P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB RST RSTB
+ VBP VBPC VBNC VBN MODE MODEB VDDA VDDD VSS

* The summing node of the positive path drives the inverting input, so that
* OUTP - OUTN follows +(Cs/Ci)(VIN - VDAC), as the loop equations assume.
xsc   X1P X1N VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB RST RSTB VDDD VSS int2_sc
xota  SUMN SUMP OUTP OUTN VCM VBP VBPC VBNC VBN MODE MODEB P1 P1B P2 P2B VDDA VSS ota2

* wire loads
xcsp  SUMP VSS cparasitic c=8f
xcsn  SUMN VSS cparasitic c=8f
xcop  OUTP VSS cparasitic c=15f
xcon  OUTN VSS cparasitic c=15f
.ends int2
