* ------------------------------------------------------------------------------
* startup_tt.sp   startup at tt, quiet mode from the supply ramp
* ------------------------------------------------------------------------------
.include tt.spice
.include sources.spice

.param fclk=1.28e6
xbench clk bit sources fast=0 fclk={fclk} vin=0 rcm=10
+ tramp=2u tclk=2.5u trst=2.3u
.save v(clk) v(bit)

* The run of 153.8 us stopped at 101.7 us with a 20 ns step, on the first
* point of a rising clock edge, so this one ends at 110 us.
* regress.mk sets the step limit, and a run alone keeps that of the
* stopped run.
.control
if $?tmax = 0
  set tmax = 20n
end
let tstop = 110u
tran 20n $&tstop 0 $tmax uic
let tlast = time[length(time)-1]
echo regress: $&tlast $&tstop
.endc
.end
