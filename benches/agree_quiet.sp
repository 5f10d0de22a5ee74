* ------------------------------------------------------------------------------
* agree_quiet.sp   whole modulator at +50% input, quiet mode
* ------------------------------------------------------------------------------
.include rig.spice

.param fclk=1.28e6
xrig clk bit vdda rig fast=0 fclk={fclk} vin=0.3

.tran 20n 170.6u 0 2n uic
.save v(clk) v(bit)

.control
run
set wr_singlescale
set wr_vecnames
wrdata dclevel_quiet_p50.txt v(clk) v(bit)
.endc
.end
