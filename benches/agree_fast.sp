* ------------------------------------------------------------------------------
* agree_fast.sp   whole modulator at +50% input, fast mode
* ------------------------------------------------------------------------------
.include rig.spice

.param fclk=5.12e6
xrig clk bit vdda rig fast=1 fclk={fclk} vin=0.3

.tran 10n 43.4u 0 2n uic
.save v(clk) v(bit)

.control
run
set wr_singlescale
set wr_vecnames
wrdata dclevel_fast_p50.txt v(clk) v(bit)
.endc
.end
