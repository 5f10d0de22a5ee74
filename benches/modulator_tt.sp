* ------------------------------------------------------------------------------
* modulator_tt.sp   whole modulator at 0 and -50%, both modes
* ------------------------------------------------------------------------------
.include rig.spice

* The fast copies stop clocking after 193 clocks and idle to the end.
xq0 clkq0 bitq0 vddq0 rig fast=0 fclk=1.28e6 vin=0    nclk=193
xq5 clkq5 bitq5 vddq5 rig fast=0 fclk=1.28e6 vin=-0.3 nclk=193
xf0 clkf0 bitf0 vddf0 rig fast=1 fclk=5.12e6 vin=0    nclk=193
xf5 clkf5 bitf5 vddf5 rig fast=1 fclk=5.12e6 vin=-0.3 nclk=193

.tran 1n 151.6u
.save v(clkq0) v(bitq0) v(clkq5) v(bitq5) v(clkf0) v(bitf0) v(clkf5) v(bitf5)

.control
run
set wr_singlescale
set wr_vecnames
wrdata dclevel_quiet_0.txt   v(clkq0) v(bitq0)
wrdata dclevel_quiet_m50.txt v(clkq5) v(bitq5)
wrdata dclevel_fast_0.txt    v(clkf0) v(bitf0)
wrdata dclevel_fast_m50.txt  v(clkf5) v(bitf5)
.endc
.end
