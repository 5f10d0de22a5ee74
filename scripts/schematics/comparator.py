# ------------------------------------------------------------------------------
# comparator.py   sizes of the comparator
# ------------------------------------------------------------------------------
from pathlib import Path

from sheet_logic import Sheet

P = dict(
    in_w=8.0, in_l=0.5, in_ng=4,
    tail_w=4.0,
    latch_nw=2.0, latch_pw=2.0, latch_l=0.2,
    reset_w=0.5,
    buf_n=0.5, buf_p=1.1,
    sr_n=1.0, sr_p=1.5,
)

PORTS = [("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"), ("ipin", "RST_N"),
         ("opin", "Y"), ("opin", "YB"), ("iopin", "VDDA"), ("iopin", "VDDD"), ("iopin", "VSS")]

s = Sheet("comparator", "StrongARM latch with preset NAND SR latch", "VDDA")
for kind, net in PORTS:
    s.port(kind, net)

s.section("StrongARM latch")
s.note("Each latch output drives one inverter of the same size, to keep the load symmetric.")
s.sync()
s.pmos("MPRP", "drain_p", "CLK", "VDDA", P["reset_w"], note="reset")
s.nmos("MNIP", "drain_p", "INP", "tail", P["in_w"], P["in_l"], P["in_ng"],
       note="L=%gu lowers VT for 0.6 V CM at ss, area for offset" % P["in_l"])
s.sync()
s.pmos("MPRN", "drain_n", "CLK", "VDDA", P["reset_w"], note="reset")
s.nmos("MNIN", "drain_n", "INN", "tail", P["in_w"], P["in_l"], P["in_ng"],
       note="matched to MNIP")
s.sync()
s.pmos("MPLP", "latch_p", "latch_n", "VDDA", P["latch_pw"], P["latch_l"], note="area for offset")
s.nmos("MNLP", "latch_p", "latch_n", "drain_p", P["latch_nw"], P["latch_l"], note="area for offset")
s.sync()
s.pmos("MPLN", "latch_n", "latch_p", "VDDA", P["latch_pw"], P["latch_l"], note="area for offset")
s.nmos("MNLN", "latch_n", "latch_p", "drain_n", P["latch_nw"], P["latch_l"], note="area for offset")
s.sync()
s.pmos("MPOP", "latch_p", "CLK", "VDDA", P["reset_w"], note="reset")
s.nmos("MNT", "tail", "CLK", "VSS", P["tail_w"], note="tail switch")
s.sync()
s.pmos("MPON", "latch_n", "CLK", "VDDA", P["reset_w"], note="reset")

s.vdd = "VDDD"
s.section("Output buffers and preset")
s.inv("BP", "latch_p", "set", P["buf_n"], P["buf_p"], note="equal load on both sides")
s.inv("BN", "latch_n", "reset", P["buf_n"], P["buf_p"], note="equal load on both sides")
s.inv("PR", "RST_N", "preset", 0.4, 0.9, note="preset")
s.nor2("SG", "set", "preset", "set_n", 0.5, 1.1, note="RST_N low sets Y")
s.nand2("RG", "reset", "RST_N", "reset_n", 0.8, 0.8, note="RST_N low holds off reset")

s.section("SR latch")
s.nand2("SETQ", "set_n", "YB", "Y", P["sr_n"], P["sr_p"], note="drives clkgen and 20 fF")
s.nand2("RSTQ", "reset_n", "Y", "YB", P["sr_n"], P["sr_p"], note="drives clkgen and 20 fF")

Path(__file__).resolve().parents[2].joinpath("xschem", s.name + ".sch").write_text(s.render())
