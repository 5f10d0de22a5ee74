# ------------------------------------------------------------------------------
# clkgen.py   sizes of the clock generator
# ------------------------------------------------------------------------------
from pathlib import Path

from sheet_logic import Sheet

P = dict(
    # gap delay: long NMOS discharging an NMOS gate
    gap_l=2.0, gap_w=0.5, gap_cw=1.6, gap_cl=1.6,
    # lead delay
    lead_l=1.4, lead_w=0.5, lead_cw=1.0, lead_cl=1.0,
    # final driver stages (Wn; Wp = ratio * Wn)
    ratio=2.2,
    big_n=3.0, mid_n=1.0, small_n=0.4,
    dac_n=2.0, dac_mid=0.7,
    mode_n=0.6, strobe_n=0.8,
    trip_n=2.0, trip_p=0.5, late_n=1.6,
)

PORTS = [("ipin", "CLK"), ("ipin", "MODE"), ("ipin", "Y"), ("ipin", "RST_N")] + \
    [("opin", n) for n in "P1 P1B P1E P1EB P2 P2B P2E P2EB P2Y P2YB P2N P2NB P1M P1MB P2M P2MB STROBE MODEB".split()] + \
    [("opin", n) for n in "CH CHB RST RSTB ARM".split()] + \
    [("iopin", "VDDD"), ("iopin", "VSS")]

s = Sheet("clkgen", "non-overlapping two-phase clock generator", "VDDD")
for kind, net in PORTS:
    s.port(kind, net)
r = P["ratio"]


def wp(wn):
    return round(wn * r, 2)


def ng(w):
    return max(1, -int(-w // 2.5))


def driver(tag, low, out, outb, final, mid, gate=None, gate_note=""):
    """Active-low phase node to a true output and its complement."""
    name = tag.lower()
    first = name + "_on"
    if gate is None:
        s.inv(tag + "S", low, first, mid, wp(mid), note="fanout 4")
    else:
        s.nor2(tag + "S", low, gate, first, mid, wp(mid) * 2, note=gate_note)
    s.inv(tag + "T", first, name + "_off", mid, wp(mid), note="taper")
    s.inv(tag + "O", name + "_off", out, final, wp(final), ngn=ng(final), ngp=ng(wp(final)),
          note="edge below 0.5 ns")
    s.inv(tag + "C", first, outb, final, wp(final), ngn=ng(final), ngp=ng(wp(final)),
          note="one stage less than true")


def delay(k, tag, cap, inv, start, node, out, key, reset_note, length_note):
    """Delay stage: a long NMOS discharges an NMOS gate capacitor, and an
    inverter that trips near VT restores the edge; a PMOS resets it fast."""
    s.pmos("MP%s%d" % (tag, k), node, start, "VDDD", 1.0, note=reset_note)
    s.nmos("MN%s%d" % (tag, k), node, start, "VSS", P[key + "_w"], P[key + "_l"], note=length_note)
    s.nmos("MC%s%d" % (cap, k), "VSS", node, "VSS", P[key + "_cw"], P[key + "_cl"],
           note="gate capacitor, tracks the long NMOS")
    s.inv("%s%d" % (inv, k), node, out, P["trip_n"], P["trip_p"], note="trips near VT, tracks the ramp")


s.section("Clock input")
s.inv("CKN", "CLK", "clock_n", 0.5, 1.1, note="input buffer")
s.inv("CK", "clock_n", "clock", 0.5, 1.1, note="input buffer")
s.inv("MB", "MODE", "MODEB", P["mode_n"], wp(P["mode_n"]), note="static, feeds OTA legs")
s.inv("YN", "Y", "y_n", 0.4, 0.9, note="light load on the latch")

for k, ck, other in ((1, "clock", "late2_n"), (2, "clock_n", "late1_n")):
    s.section("Phase %d non-overlap and delays" % k)
    if k == 1:
        s.note("The delay capacitors are NMOS gates rather than MIM, so their oxide spread cancels\n"
               "that of the long NMOS. The restoring inverters trip near VT for the same reason.\n"
               "The early path repeats the late NAND and inverter (input tied high), so P1E rises with P1.")
    s.nand2("ST%d" % k, ck, other, "start%d" % k, 0.6, 0.6, note="cross-coupled NAND")
    s.inv("LA%d" % k, "start%d" % k, "launch%d" % k, 0.5, 1.1, note="drives the long gate")
    s.sync()
    delay(k, "RA", "GAP", "EA", "launch%d" % k, "ramp%d" % k, "early%d" % k, "gap",
          "fast reset of the ramp", "L=%gu sets the gap, flat over corners" % P["gap_l"])
    s.inv("EN%d" % k, "early%d" % k, "early%d_n" % k, 0.8, 1.8, note="fanout 4")
    s.sync()
    delay(k, "HO", "LEAD", "HE", "early%d_n" % k, "hold%d" % k, "held%d" % k, "lead",
          "fast reset of the hold node", "L=%gu sets the lead" % P["lead_l"])
    s.nand2("LT%d" % k, "early%d_n" % k, "held%d" % k, "late%d" % k, P["late_n"], P["late_n"], note="late phase, fanout 4")
    s.inv("LN%d" % k, "late%d" % k, "late%d_n" % k, 1.0, 2.2, note="fanout 5")
    s.inv("LX%d" % k, "late%d" % k, "late%d_tap" % k, 1.0, 2.2, note="strobe or DAC load off late%d_n" % k)
    s.nand2("EG%d" % k, "early%d_n" % k, "VDDD", "early%d_gate" % k, 0.8, 0.8, note="matches the late NAND")
    s.inv("ED%d" % k, "early%d_gate" % k, "early%d_drive" % k, 1.0, 2.2, note="matches the late inverter")

big, mid, small = P["big_n"], P["mid_n"], P["small_n"]
for k in (1, 2):
    s.section("Phase %d drivers" % k)
    driver("P%d" % k, "late%d_n" % k, "P%d" % k, "P%dB" % k, big, mid)
    driver("P%dE" % k, "early%d_drive" % k, "P%dE" % k, "P%dEB" % k, big, mid)
    driver("P%dM" % k, "late%d_n" % k, "P%dM" % k, "P%dMB" % k, 0.6, 0.3, gate="MODEB", gate_note="MODE gate")

s.section("DAC drivers")
driver("P2Y", "late2_tap", "P2Y", "P2YB", P["dac_n"], P["dac_mid"], gate="y_n", gate_note="Y gate")
driver("P2N", "late2_tap", "P2N", "P2NB", P["dac_n"], P["dac_mid"], gate="Y", gate_note="Y gate")

s.section("Comparator strobe")
s.inv("SB1", "late1_tap", "strobe_on", 0.4, 0.9, note="first stage")
s.inv("SB2", "strobe_on", "strobe_off", 0.4, 0.9, note="taper")
s.inv("SB3", "strobe_off", "STROBE", P["strobe_n"], wp(P["strobe_n"]), note="30 fF load")



def latch(tag, d, enable, q, qb):
    """Static NAND latch, transparent while enable is high."""
    s.inv(tag + "I", d, tag.lower() + "_dn", 0.4, 0.9, note="data complement")
    s.nand2(tag + "S", d, enable, tag.lower() + "_set_n", 0.5, 0.5)
    s.nand2(tag + "R", tag.lower() + "_dn", enable, tag.lower() + "_reset_n", 0.5, 0.5)
    s.nand2(tag + "Q", tag.lower() + "_set_n", qb, q, 0.5, 0.5)
    s.nand2(tag + "B", tag.lower() + "_reset_n", q, qb, 0.5, 0.5)


s.section("Reset and chopper flip-flops")
s.note("The flip-flops take the rising edge of P2B, after every p2 switch has opened, so the\n"
       "choppers turn over in the gap before p1 and the reset ends on a phase boundary.\n"
       "CLK runs through the reset, which clears the chopper state synchronously.\n"
       "ARM frees the comparator's latch one clock after the integrators: their first\n"
       "decision would otherwise fall on x2 = 0 exactly, which leaves the latch metastable.")
s.inv("FC", "P2B", "flop_enable_n", 0.4, 0.9, note="master enable")
s.inv("FE", "flop_enable_n", "flop_enable", 0.4, 0.9, note="slave enable")
latch("RM", "RST_N", "flop_enable_n", "reset_master", "reset_master_n")
latch("RS", "reset_master", "flop_enable", "run", "run_n")
latch("AM", "run", "flop_enable_n", "arm_master", "arm_master_n")
latch("AS", "arm_master", "flop_enable", "armed", "armed_n")
s.nor2("TD", "chop", "run_n", "chop_next", 0.4, 1.8, note="toggle, held low in reset")
latch("TM", "chop_next", "flop_enable_n", "chop_master", "chop_master_n")
latch("TS", "chop_master", "flop_enable", "chop", "chop_n")

s.section("Chopper and reset drivers")
s.inv("CHA", "chop", "ch_mid_n", 0.6, 1.3, note="taper")
s.inv("CHO", "ch_mid_n", "CH", 4.0, 8.8, ngn=2, ngp=4, note="0.55 pF of chopper gates")
s.inv("CBA", "chop_n", "chb_mid_n", 0.6, 1.3, note="taper")
s.inv("CBO", "chb_mid_n", "CHB", 4.0, 8.8, ngn=2, ngp=4, note="0.55 pF of chopper gates")
s.inv("RSA", "run", "RST", 0.5, 1.1, note="reset switches of both integrators")
s.inv("RSB", "run_n", "RSTB", 0.5, 1.1, note="reset switches of both integrators")
s.inv("ARA", "armed", "arm_n", 0.4, 0.9, note="buffer")
s.inv("ARB", "arm_n", "ARM", 0.4, 0.9, note="comparator preset")

Path(__file__).resolve().parents[2].joinpath("xschem", s.name + ".sch").write_text(s.render())
