* ------------------------------------------------------------------------------
* power.sp   analog supply power of the whole modulator, both modes
* ------------------------------------------------------------------------------
.include rig.spice

* One rig runs the fast mode, then the quiet mode after alterparam and reset,
* so that no time point is paid for twice. The current is averaged over
* clocks 30 to 44 of each mode, six after the reset ends.
.param fast=1 fclk=5.12e6
xr clk bit vdda rig fast={fast} fclk={fclk} vin=0 nclk=45

.save v(vdda) i(v.xr.xref.vdda)

.control
foreach fclk 5.12e6 1.28e6
  set mode = fast
  if $fclk < 2e6
    set mode = quiet
    alterparam fast=0
    alterparam fclk=$fclk
    reset
  end
  let per = 1/$fclk
  let tfrom = 1u + 30*per
  let tto = 1u + 44*per
  let tstop = tto + 0.2*per
  tran 10n $&tstop 0 2n uic
  meas tran iavg avg i(v.xr.xref.vdda) from=$&tfrom to=$&tto
  meas tran vavg avg v(vdda) from=$&tfrom to=$&tto
  let mw = -iavg*vavg*1e3
  echo {$mode}_mw = $&mw
end
.endc
.end
