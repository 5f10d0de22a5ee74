* ------------------------------------------------------------------------------
* power.sp   analog supply power of the whole modulator, both modes
* ------------------------------------------------------------------------------
.include rig.spice

* The current is averaged over clocks 20 to 40 of each mode, after the ramp.
xq clkq bitq vddq rig fast=0 fclk=1.28e6 vin=0 nclk=41
xf clkf bitf vddf rig fast=1 fclk=5.12e6 vin=0 nclk=41

.tran 10n 33u 0 2n uic
.save v(vddq) v(vddf) i(v.xq.xref.vdda) i(v.xf.xref.vdda)

.control
run
meas tran iquiet avg i(v.xq.xref.vdda) from=16.625u to=32.25u
meas tran ifast avg i(v.xf.xref.vdda) from=4.906u  to=8.8125u
meas tran vq avg v(vddq) from=16.625u to=32.25u
meas tran vf avg v(vddf) from=4.906u  to=8.8125u
let quiet_mw = -iquiet*vq*1e3
let fast_mw  = -ifast*vf*1e3
print quiet_mw fast_mw
.endc
.end
