* ------------------------------------------------------------------------------
* fast_0_chgtol.sp   fast mode at 0% input with chgtol = 1e-13
* ------------------------------------------------------------------------------
.include tt.spice
.include sources.spice
.option chgtol=1e-13

.param fclk=5.12e6
xbench clk bit sources fast=1 fclk={fclk} vin=0 rcm=10
+ tramp=1u tclk={1u+0.5/fclk} trst={1u+0.25/fclk}
.save v(clk) v(bit)

* Before the chopper was added, this run stopped at 8.52 us with a 2 ns
* step, 2.8 ns after a rising clock edge.
* regress.mk sets the step limit, and a run alone keeps that of the
* stopped run.
.control
if $?tmax = 0
  set tmax = 2n
end
let tstop = 10u
tran 10n $&tstop 0 $tmax uic
let tlast = time[length(time)-1]
echo regress: $&tlast $&tstop
.endc
.end
