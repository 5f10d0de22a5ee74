* ------------------------------------------------------------------------------
* power.sp   analog supply power of the whole modulator, both modes
* ------------------------------------------------------------------------------
.include rig.spice

* The current is averaged over clocks 14 to 28 of each mode, six after the
* reset ends.
xq clkq bitq vddq rig fast=0 fclk=1.28e6 vin=0 nclk=29
xf clkf bitf vddf rig fast=1 fclk=5.12e6 vin=0 nclk=29

.tran 10n 23.3u 0 2n uic
.save v(vddq) v(vddf) i(v.xq.xref.vdda) i(v.xf.xref.vdda)

.control
run
meas tran iquiet avg i(v.xq.xref.vdda) from=11.938u to=22.875u
meas tran ifast avg i(v.xf.xref.vdda) from=3.734u  to=6.469u
meas tran vq avg v(vddq) from=11.938u to=22.875u
meas tran vf avg v(vddf) from=3.734u  to=6.469u
let quiet_mw = -iquiet*vq*1e3
let fast_mw  = -ifast*vf*1e3
print quiet_mw fast_mw
.endc
.end
