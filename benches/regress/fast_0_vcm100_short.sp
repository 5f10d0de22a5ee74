* ------------------------------------------------------------------------------
* fast_0_vcm100_short.sp   fast mode at 0%, VCM from 100 ohm, cut to 4.6 us
* ------------------------------------------------------------------------------
.include tt.spice
.include sources.spice
.option abstol=100p vntol=10u

.param fclk=5.12e6
xbench clk bit sources fast=1 fclk={fclk} vin=0 rcm=100
+ tramp=1u tclk={1u+0.5/fclk} trst={1u+0.25/fclk}
.save v(clk) v(bit)

* With a 20 ns step this run stopped at 4.22 us after 81 s.
* regress.mk sets the step limit, and a run alone keeps that of the
* stopped run.
.control
if $?tmax = 0
  set tmax = 20n
end
let tstop = 4.6u
tran 20n $&tstop 0 $tmax uic
let tlast = time[length(time)-1]
echo regress: $&tlast $&tstop
.endc
.end
