* ------------------------------------------------------------------------------
* power.sp   analog supply power of the whole modulator, both modes
* ------------------------------------------------------------------------------
.include rig.spice

* Idle current comes from a transient, because a failed operating point
* falls back to a transient one silently.
xq clkq bitq vddq rig fast=0 fclk=1.28e6 vin=0 nclk=41
xf clkf bitf vddf rig fast=1 fclk=5.12e6 vin=0 nclk=41

.tran 1n 32u
.save v(vddq) v(vddf) i(v.xq.vdda) i(v.xf.vdda)

.control
run
meas tran iquiet avg i(v.xq.vdda) from=15.625u to=31.25u
meas tran ifast avg i(v.xf.vdda) from=3.906u  to=7.8125u
meas tran vq avg v(vddq) from=15.625u to=31.25u
meas tran vf avg v(vddf) from=3.906u  to=7.8125u
let quiet_mw = -iquiet*vq*1e3
let fast_mw  = -ifast*vf*1e3
print quiet_mw fast_mw
.endc
.end
