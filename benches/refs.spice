* ------------------------------------------------------------------------------
* refs.spice   supplies, references and bias current of the whole-circuit benches
* ------------------------------------------------------------------------------
* Everything ramps from 0 V in tramp, as at power-up. The references come
* from a buffer of 10 ohm with 100 pF of decoupling, as a reference buffer's
* output would; the bias current from an ideal 5 uA source on VDDA.
.subckt refs VDDA VDDD VCM VREFP VREFN IBIAS params: tramp=1u
vdda  VDDA  0     pwl(0 0 {tramp} {vdd})
vddd  VDDD  0     pwl(0 0 {tramp} {vddd})
vcm   cm0   0     pwl(0 0 {tramp} {vdd/2})
rcm   cm0   VCM   10
ccm   VCM   0     100p
vrp   rp0   0     pwl(0 0 {tramp} {vdd/2+0.3})
rrp   rp0   VREFP 10
crp   VREFP 0     100p
vrn   rn0   0     pwl(0 0 {tramp} {vdd/2-0.3})
rrn   rn0   VREFN 10
crn   VREFN 0     100p
ibias VDDA  IBIAS pwl(0 0 {tramp} 5u)
.ends refs
