* ------------------------------------------------------------------------------
* quiet_0.sp   modulator_tt, quiet mode at 0% input
* ------------------------------------------------------------------------------
.include tt.spice
.include sources.spice

.param fclk=1.28e6
xbench clk bit sources fast=0 fclk={fclk} vin=0 rcm=10
+ tramp=1u tclk={1u+0.5/fclk} trst={1u+0.25/fclk}
.save v(clk) v(bit)

* The run of 152.6 us stopped at 82.6 us with a 20 ns step, on the first
* point of a rising clock edge, so this one ends at 90 us.
* regress.mk sets the step limit, and a run alone keeps that of the
* stopped run.
.control
if $?tmax = 0
  set tmax = 20n
end
let tstop = 90u
tran 20n $&tstop 0 $tmax uic
let tlast = time[length(time)-1]
echo regress: $&tlast $&tstop
.endc
.end
