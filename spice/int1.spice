* ------------------------------------------------------------------------------
* int1.spice   first integrator, ota1 with its capacitor network
* ------------------------------------------------------------------------------
.subckt int1 VINP VINN VREFP VREFN VCM VCMI X2P X2N OUTP OUTN
+ P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB CH CHB CIX CIS RST RSTB
+ VBP VBPC VBNC VBN MODE MODEB VDDA VDDD VSS

* With CH and CIX low the summing node of the positive path drives the
* inverting input, so that OUTP - OUTN follows +(Cs/Ci)(VIN - VDAC), as the
* loop equations assume. The input chopper (CIX, CIS) turns over first and
* the output chopper (CH, CHB) after it; together they would leave charge on
* the summing nodes in proportion to x1 (doc/design_notes.rst, section 1.27).
xsc   VINP VINN VREFP VREFN VCM VCMI X2P X2N SUMP SUMN OUTP OUTN AMPINP AMPINN AMPOUTP AMPOUTN
+     P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB CH CHB CIX CIS RST RSTB VDDD VSS int1_sc
xota  AMPINP AMPINN AMPOUTP AMPOUTN VCM VBP VBPC VBNC VBN MODE MODEB P1 P1B P2 P2B VDDA VSS ota1

* ota1 and int1_sc are simulated from their extraction, which holds the
* wiring of SUMP, SUMN, OUTP and OUTN, so they carry no estimated loads here.
* The summing nodes stay inside int1_sc, and the outputs' wire to int2 is
* the X1P and X1N load of modulator.spice.
.ends int1
