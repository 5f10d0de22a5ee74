* ------------------------------------------------------------------------------
* fast_m50_vcm100.sp   modulator_tt, fast mode at -50%, VCM from 100 ohm
* ------------------------------------------------------------------------------
.include tt.spice
.include sources.spice
.option abstol=100p vntol=10u

.param fclk=5.12e6
xbench clk bit sources fast=1 fclk={fclk} vin=-0.3 rcm=100
+ tramp=1u tclk={1u+0.5/fclk} trst={1u+0.25/fclk}
.save v(clk) v(bit)

* The run of 38.9 us stopped at 19.85 us with a 20 ns step, on a rising
* clock edge, so this one ends at 22 us.
* regress.mk sets the step limit, and a run alone keeps that of the
* stopped run.
.control
if $?tmax = 0
  set tmax = 20n
end
let tstop = 22u
tran 20n $&tstop 0 $tmax uic
let tlast = time[length(time)-1]
echo regress: $&tlast $&tstop
.endc
.end
