* ------------------------------------------------------------------------------
* tt.spice   typical models and the whole modulator for the regression decks
* ------------------------------------------------------------------------------
* The kit paths are quoted, because ngspice fails on the second .lib line of
* a deck when $PDK_ROOT stands unquoted in its path.
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib" mos_tt
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib" res_typ
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib" cap_typ
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib" hbt_typ
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib" dio_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib"

.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp 27
.param vdd=1.2 vddd=1.2

* The leaf cells are the schematic netlists, each wrapped as a subcircuit by
* regress.mk.
.include ../../build/regress/cells.spice
.include ../../spice/modulator.spice
