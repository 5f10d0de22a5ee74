# ------------------------------------------------------------------------------
# ota_bias.py   sizes of both OTAs and the bias bank
# ------------------------------------------------------------------------------
import copy
from pathlib import Path

import sheet_analog as gen

BIAS = dict(un_w=3, un_l=3, up_w=6, up_l=1.5, nrc_w=1.5, nrc_l=1,
            pc_w=10, pc_l=0.5, pc_ng=1, nc_w=3, nc_l=0.5, nc_ng=1,
            bpc_w=1.5, bpc_l=1.4,
            ls_w=5, ls_l=0.5, bi_w=4, bi_l=5, a_w=0.5, a_l=12,
            rcmi_w=0.5, rcmi_l=116, c_vcmi=2000, c_dec=1000)

OTA1 = dict(title="folded-cascode OTA of the first integrator",
            units=dict(tail=6, src=3, fold=6),
            up_w=6, up_l=1.5, un_w=3, un_l=3,
            in_w=80, in_l=0.35, in_ng=8,
            pc_w=10, pc_l=0.5, pc_ng=1,
            nc_w=80, nc_l=1, nc_ng=8,
            ls_w=10, ls_l=2, ls_ng=1, bi_w=2, bi_l=5, ai_w=8, ai_l=5, a_w=0.5, a_l=6,
            sw=dict(w=0.5, pw=1, l=0.13),
            cm=dict(cc=100, cs=100, tw=0.5, tpw=1, nw=0.5, tl=0.13),
            sizing="The loop-model sweep (make sweep) needs a GBW of 1.25 MHz and a slew rate of\n"
                   "2.5 V/us quiet, 5 MHz and 5 V/us fast. The p2 loop crosses over at 28.5 and\n"
                   "74.8 MHz at tt (ota1_loop), and the branch currents slew about 18 and 74 V/us,\n"
                   "so the margin is over ten times: the 0.1% settling rows size this OTA.",
            notes=dict(tail="30 uA, gm/ID 10", pair="15 uA, gm/ID 25, short L for low Cgs",
                       src="15 uA, gm/ID 10, low gm against noise", pc="15 uA a leg, gm/ID 18, Vdsat 0.13 V",
                       nc="60 uA fast, gm/ID 20, gate area slows the booster",
                       fold="30 uA, gm/ID 10, L 3 um against flicker",
                       ls="0.5 uA, weak inversion", bi="0.5 uA, a tenth of the unit",
                       ai="2 uA, gm/ID 10, 40 um2 against flicker",
                       a="strong inversion, fold node 0.24 V"))

OTA2 = copy.deepcopy(OTA1)
OTA2.pop("sizing")
OTA1["drawn"] = True
OTA2.update(title="folded-cascode OTA of the second integrator",
            units=dict(tail=2, src=1, fold=2), in_w=27, in_l=1, in_ng=3, nc_w=13.5, nc_l=0.5, nc_ng=3,
            ls_w=2.5, ls_l=0.5, ls_ng=1, bi_w=2, bi_l=5, ai_w=2, ai_l=5, a_w=0.25, a_l=12,
            cm=dict(cc=40, cs=40, tw=0.5, tpw=1, nw=0.5, tl=0.13),
            notes=dict(tail="10 uA, gm/ID 10", pair="5 uA, gm/ID 20",
                       src="5 uA, gm/ID 10", pc="5 uA, gm/ID 18, Vdsat 0.13 V",
                       nc="20 uA fast, gm/ID 19, Vdsat 0.13 V", fold="10 uA, gm/ID 10",
                       ls="0.5 uA, weak inversion", bi="0.5 uA, a tenth of the unit",
                       a="strong inversion, fold node 0.24 V"))

if __name__ == "__main__":
    folder = Path(__file__).resolve().parents[2] / "xschem"
    gen.write(gen.bias(BIAS), folder)
    gen.write(gen.ota("ota1", OTA1), folder)
    gen.write(gen.ota("ota2", OTA2), folder)
