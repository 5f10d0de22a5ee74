* ------------------------------------------------------------------------------
* sources.spice   bench sources of the runs that once stopped
* ------------------------------------------------------------------------------
* As in the benches of those runs, every source ramps from 0 V in tramp, the
* references come from 10 ohm with 100 pF of decoupling and RST_N rises at
* trst, ahead of the first clock edge at tclk. rcm is the VCM source
* resistance, 100 ohm in the runs with the looser tolerances.
.subckt sources CLK BIT params: fast=0 fclk=1.28e6 vin=0 nclk=193 rcm=10
+ tramp=1u tclk=1.39u trst=1.2u
vdda  vdda  0     pwl(0 0 {tramp} {vdd})
vddd  vddd  0     pwl(0 0 {tramp} {vddd})
vcm   cm0   0     pwl(0 0 {tramp} {vdd/2})
rcm   cm0   vcm   {rcm}
ccm   vcm   0     100p
vrp   rp0   0     pwl(0 0 {tramp} {vdd/2+0.3})
rrp   rp0   vrefp 10
crp   vrefp 0     100p
vrn   rn0   0     pwl(0 0 {tramp} {vdd/2-0.3})
rrn   rn0   vrefn 10
crn   vrefn 0     100p
ibias vdda  ibias pwl(0 0 {tramp} 5u)

vinp  inp0  0     pwl(0 0 {tramp} {vdd/2+vin/2})
rinp  inp0  vinp  100
vinn  inn0  0     pwl(0 0 {tramp} {vdd/2-vin/2})
rinn  inn0  vinn  100

vclk  clk0  0     pulse(0 {vddd} {tclk} 150p 150p {0.5/fclk-150p} {1/fclk} {nclk})
rclk  clk0  CLK   50
vmode mode0 0     pwl(0 0 {tramp} {fast*vddd})
rmode mode0 mode  1k
vrst  rst0  0     pwl(0 0 {trst} 0 {trst+200p} {vddd})
rrst  rst0  rstn  1k

xdut  vinp vinn vrefp vrefn vcm ibias CLK mode rstn BIT vdda vddd 0 modulator
.ends sources
