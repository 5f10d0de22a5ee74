# ------------------------------------------------------------------------------
# sheet_analog.py   schematic writer for the OTAs and the bias bank
# ------------------------------------------------------------------------------
import math
import os

PIN = {  # pin offsets at rotation 0
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "cmim": {"P": (0, -30), "M": (0, 30)},
    "cpara": {"P": (0, -30), "M": (0, 30)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
       "cmim": "sg13g2_pr/cap_cmim.sym", "cpara": "sg13g2_pr/cap_cpara.sym", "rppd": "sg13g2_pr/rppd.sym"}


def um(x):
    s = f"{x:.3f}".rstrip("0").rstrip(".")
    return s + "u"


class Cell:
    def __init__(self, name, title, ports):
        self.name, self.title, self.ports = name, title, ports
        self.devs = []
        self.texts = []

    def mos(self, kind, name, d, g, s, b, w, l, ng=1, note="", group=None):
        self.devs.append(dict(kind=kind, name=name, pins=dict(D=d, G=g, S=s, B=b), w=w, l=l, ng=ng, note=note, group=group))

    def nmos(self, *a, **k):
        self.mos("nmos", *a, **k)

    def pmos(self, *a, **k):
        self.mos("pmos", *a, **k)

    def cap(self, name, top, bottom, c_ff, note="", group=None):
        side = math.sqrt(c_ff / 1.5)
        side = round(side * 200) / 200
        self.devs.append(dict(kind="cmim", name=name, pins=dict(P=top, M=bottom), side=side, note=note, group=group))

    def res(self, name, p, m, w, l, note="", group=None):
        self.devs.append(dict(kind="rppd", name=name, pins=dict(P=p, M=m), w=w, l=l, note=note, group=group))

    def wires(self, minimum=2):
        portset = set(self.ports)
        count = {}
        for d in self.devs:
            for pin, net in d["pins"].items():
                if net in portset:
                    continue
                count[net] = count.get(net, 0) + 1
        for k, net in enumerate(sorted(count)):
            c = max(minimum, count[net])
            note = "1 fF a terminal, 2 fF at least" if k == 0 else ""
            self.devs.append(dict(kind="cpara", name="CW" + net, pins=dict(P=net, M="VSS"), c=c, note=note, group="wire loads"))

    def spice_line(self, d):
        n = d["pins"]
        if d["kind"] in ("nmos", "pmos"):
            return f"X{d['name']} {n['D']} {n['G']} {n['S']} {n['B']} sg13_lv_{d['kind']} w={um(d['w'])} l={um(d['l'])} ng={d['ng']} m=1"

    def sch(self):
        out = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        rule = "-" * 60
        out.append(f"T {{{rule}\n{self.name}.sch   {self.title}\n{rule}}} -400 -500 0 0 0.5 0.5 {{}}")
        out.append("T {Written by scripts/schematics/ota_bias.py, which holds the sizes.} -400 -360 0 0 0.3 0.3 {}")
        for i, (port, kind) in enumerate(self.ports.items()):
            out.append(f"C {{{kind}.sym}} -400 {-300 + 20 * i} 0 0 {{name=p{i + 1} lab={port}}}")
        # place devices by group, one column per group
        groups = []
        for d in self.devs:
            if d["group"] not in groups:
                groups.append(d["group"])
        label = 0
        for gi, grp in enumerate(groups):
            members = [d for d in self.devs if d["group"] == grp]
            x0 = 200 + (gi % 6) * 900
            y0 = (gi // 6) * 2200
            if grp:
                out.append(f"T {{{grp}}} {x0 - 100} {y0 - 150} 0 0 0.4 0.4 {{}}")
            for k, d in enumerate(members):
                x = x0 + (k % 2) * 440
                y = y0 + (k // 2) * 260
                kind = d["kind"]
                if kind in ("nmos", "pmos"):
                    attrs = f"name={d['name']} l={um(d['l'])} w={um(d['w'])} ng={d['ng']} m=1 model=sg13_lv_{kind} spiceprefix=X"
                elif kind == "cmim":
                    attrs = f"name={d['name']} model=cap_cmim w={um(d['side'])} l={um(d['side'])} m=1 spiceprefix=X"
                elif kind == "cpara":
                    attrs = f"name={d['name']} model=cparasitic C={d['c']}f spiceprefix=X"
                elif kind == "rppd":
                    attrs = f"name={d['name']} w={um(d['w'])} l={um(d['l'])} model=rppd body=VSS spiceprefix=X b=0 m=1"
                out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs}}}")
                for pin, (dx, dy) in PIN[kind].items():
                    label += 1
                    flip = 0 if pin == "G" else 1
                    out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={d['pins'][pin]}}}")
                if d["note"]:
                    out.append(f"T {{{d['note']}}} {x - 40} {y + 60} 0 0 0.2 0.2 {{}}")
        for t in self.texts:
            out.append(t)
        return "\n".join(out) + "\n"


def bias(p):
    c = Cell("bias", "mirror bank, cascode gates and input level",
             {"IBIAS": "ipin", "MODE": "ipin", "MODEB": "ipin", "VBP": "opin", "VBPC": "opin", "VBNC": "opin",
              "VBN": "opin", "VCMI": "opin", "VDDA": "iopin", "VSS": "iopin"})
    un_w, un_l = p["un_w"], p["un_l"]
    up_w, up_l = p["up_w"], p["up_l"]
    g = "reference"
    c.nmos("MNREF", "NREF", "NREF", "VSS", "VSS", un_w, un_l, 1, "NMOS unit, 5 uA, gm/ID 10", g)
    c.nmos("MNREFC", "IBIAS", "IBIAS", "NREF", "VSS", p["nrc_w"], p["nrc_l"], 1, "stacked diode, cascode gate of the sinks", g)
    g = "VBP and VBPC"
    c.nmos("MN1", "NSINK1", "NREF", "VSS", "VSS", un_w, un_l, 1, "copy of MNREF", g)
    c.nmos("MN1C", "VBP", "IBIAS", "NSINK1", "VSS", p["nrc_w"], p["nrc_l"], 1, "copy of MNREFC", g)
    c.pmos("MP1C", "VBP", "VBPC", "PSRC1", "VDDA", p["pc_w"], p["pc_l"], p["pc_ng"], "PMOS cascode unit, gm/ID 18", g)
    c.pmos("MP1", "PSRC1", "VBP", "VDDA", "VDDA", up_w, up_l, 1, "PMOS unit, 5 uA, gm/ID 10", g)
    c.nmos("MN2", "NSINK2", "NREF", "VSS", "VSS", un_w, un_l, 1, "copy of MNREF", g)
    c.nmos("MN2C", "VBPC", "IBIAS", "NSINK2", "VSS", p["nrc_w"], p["nrc_l"], 1, "copy of MNREFC", g)
    c.pmos("MBPC", "VBPC", "VBPC", "VDDA", "VDDA", p["bpc_w"], p["bpc_l"], p.get("bpc_ng", 1), "strong inversion, 0.22 V across the sources", g)
    g = "VBN and VBNC"
    c.pmos("MP3", "PSRC3", "VBP", "VDDA", "VDDA", up_w, up_l, 1, "PMOS unit", g)
    c.pmos("MP3C", "VBN", "VBPC", "PSRC3", "VDDA", p["pc_w"], p["pc_l"], p["pc_ng"], "PMOS cascode unit", g)
    c.nmos("MN3C", "VBN", "VBNC", "FOLD", "VSS", p["nc_w"], p["nc_l"], p["nc_ng"], "NMOS cascode unit, fast density", g)
    c.nmos("MN3", "FOLD", "VBN", "VSS", "VSS", un_w, un_l, 1, "NMOS unit, gm/ID 10", g)
    c.pmos("MLSR", "VSS", "FOLD", "SHIFT", "SHIFT", p["ls_w"], p["ls_l"], 1, "as the OTA level shift", g)
    c.pmos("MLSIR", "SHIFT", "VBP", "VDDA", "VDDA", p["bi_w"], p["bi_l"], 1, "1 uA, a fifth of the unit", g)
    c.nmos("MAR", "VBNC", "SHIFT", "VSS", "VSS", p["a_w"], p["a_l"], 1, "as the OTA booster", g)
    c.pmos("MAIR", "VBNC", "VBP", "VDDA", "VDDA", p["bi_w"], p["bi_l"], 1, "1 uA load", g)
    g = "VCMI"
    c.pmos("MP5", "PSRC5", "VBP", "VDDA", "VDDA", up_w, up_l, 1, "PMOS unit", g)
    c.pmos("MP5C", "VCMI", "VBPC", "PSRC5", "VDDA", p["pc_w"], p["pc_l"], p["pc_ng"], "PMOS cascode unit", g)
    c.res("RCMI", "VCMI", "VSS", p["rcmi_w"], p["rcmi_l"], "60 kOhm, 0.3 V at 5 uA", g)
    g = "hold capacitors"
    c.cap("CVCMI", "VCMI", "VSS", p["c_vcmi"], "2 pF, int1 top plates in p1", g)
    c.cap("CVBN", "VBN", "VSS", p["c_dec"], "1 pF, mode and CMFB charge", g)
    c.cap("CVBNC", "VBNC", "VSS", p["c_dec"], "1 pF", g)
    c.cap("CVBP", "VBP", "VDDA", p["c_dec"], "1 pF, mode-leg charge", g)
    c.cap("CVBPC", "VBPC", "VDDA", p["c_dec"], "1 pF", g)
    c.wires()
    c.texts.append("T {MODE and MODEB are not used. The OTA legs scale the currents,\nso the bank draws the same 27 uA in both modes.} -400 -80 0 0 0.3 0.3 {}")
    c.texts.append("T {The NMOS unit MN3 sits at the fold-node voltage that the booster copy\nsets, so the OTA sink legs on VBN copy it at the same drain voltage.} -400 0 0 0 0.3 0.3 {}")
    return c


def ota(name, p):
    c = Cell(name, p["title"],
             {"INP": "ipin", "INN": "ipin", "OUTP": "opin", "OUTN": "opin", "VCM": "ipin", "VBP": "ipin",
              "VBPC": "ipin", "VBNC": "ipin", "VBN": "ipin", "MODE": "ipin", "MODEB": "ipin", "P1": "ipin",
              "P1B": "ipin", "P2": "ipin", "P2B": "ipin", "VDDA": "iopin", "VSS": "iopin"})
    u = p["units"]
    n = p["notes"]
    up_w, up_l, un_w, un_l = p["up_w"], p["up_l"], p["un_w"], p["un_l"]
    g = "input stage"
    c.pmos("MTAIL0", "TAIL", "VBP", "VDDA", "VDDA", up_w * u["tail"], up_l, u["tail"], n["tail"], g)
    c.pmos("MTAIL1", "TAIL", "PFAST", "VDDA", "VDDA", up_w * u["tail"] * 3, up_l, u["tail"] * 3, "three more legs", g)
    c.pmos("MINP", "FOLDN", "INP", "TAIL", "TAIL", p["in_w"], p["in_l"], p["in_ng"], n["pair"], g)
    c.pmos("MINN", "FOLDP", "INN", "TAIL", "TAIL", p["in_w"], p["in_l"], p["in_ng"], "matched to MINP", g)
    for s, o in (("P", "OUTP"), ("N", "OUTN")):
        g = f"{o} branch"
        first = s == "P"
        c.pmos(f"MS{s}0", f"SRC{s}", "VBP", "VDDA", "VDDA", up_w * u["src"], up_l, u["src"], n["src"] if first else "as MSP0", g)
        c.pmos(f"MS{s}1", f"SRC{s}", "PFAST", "VDDA", "VDDA", up_w * u["src"] * 3, up_l, u["src"] * 3, "three more legs", g)
        c.pmos(f"MCP{s}0", o, "VBPC", f"SRC{s}", "VDDA", p["pc_w"] * u["src"], p["pc_l"], p["pc_ng"] * u["src"], n["pc"] if first else "as MCPP0", g)
        c.pmos(f"MCP{s}1", o, "PCFAST", f"SRC{s}", "VDDA", p["pc_w"] * u["src"] * 3, p["pc_l"], p["pc_ng"] * u["src"] * 3, "three more legs", g)
        c.nmos(f"MCN{s}", o, f"BOOST{s}", f"FOLD{s}", "VSS", p["nc_w"], p["nc_l"], p["nc_ng"], n["nc"] if first else "as MCNP", g)
        c.nmos(f"MF{s}0", f"FOLD{s}", "CTRL", "VSS", "VSS", un_w * u["fold"], un_l, u["fold"], n["fold"] if first else "as MFP0", g)
        c.nmos(f"MF{s}1", f"FOLD{s}", "NFAST", "VSS", "VSS", un_w * u["fold"] * 3, un_l, u["fold"] * 3, "three more legs", g)
        g = f"{o} cascode booster"
        c.pmos(f"MLS{s}", "VSS", f"FOLD{s}", f"SHIFT{s}", f"SHIFT{s}", p["ls_w"], p["ls_l"], p["ls_ng"], n["ls"] if first else "as MLSP", g)
        c.pmos(f"MLSI{s}", f"SHIFT{s}", "VBP", "VDDA", "VDDA", p["bi_w"], p["bi_l"], 1, n["bi"] if first else "as MLSIP", g)
        c.nmos(f"MA{s}", f"BOOST{s}", f"SHIFT{s}", "VSS", "VSS", p["a_w"], p["a_l"], 1, n["a"] if first else "as MAP", g)
        c.pmos(f"MAI{s}", f"BOOST{s}", "VBP", "VDDA", "VDDA", p.get("ai_w", p["bi_w"]), p.get("ai_l", p["bi_l"]), 1,
               n.get("ai", n["bi"]) if first else "as MAIP", g)
    g = "mode legs"
    sw = p["sw"]
    c.nmos("MPFASTN", "PFAST", "MODE", "VBP", "VSS", sw["w"], sw["l"], 1, "gate switch, no DC current", g)
    c.pmos("MPFASTP", "PFAST", "MODEB", "VBP", "VDDA", sw["pw"], sw["l"], 1, "PMOS half, VBP reaches 0.95 V", g)
    c.pmos("MPFASTOFF", "PFAST", "MODE", "VDDA", "VDDA", sw["w"], sw["l"], 1, "off rail", g)
    c.nmos("MPCFASTN", "PCFAST", "MODE", "VBPC", "VSS", sw["w"], sw["l"], 1, "gate switch", g)
    c.pmos("MPCFASTP", "PCFAST", "MODEB", "VBPC", "VDDA", sw["pw"], sw["l"], 1, "gate switch", g)
    c.pmos("MPCFASTOFF", "PCFAST", "MODE", "VDDA", "VDDA", sw["w"], sw["l"], 1, "off rail", g)
    c.nmos("MNFAST", "NFAST", "MODE", "VBN", "VSS", sw["w"], sw["l"], 1, "gate switch", g)
    c.nmos("MNFASTOFF", "NFAST", "MODEB", "VSS", "VSS", sw["w"], sw["l"], 1, "off rail", g)
    g = "common-mode feedback"
    cm = p["cm"]
    for s, o in (("P", "OUTP"), ("N", "OUTN")):
        first = s == "P"
        c.cap(f"CC{s}", "CTRL", o, cm["cc"], f"fixed, {cm['cc']:g} fF" if first else "as CCP", g)
        c.cap(f"CS{s}", f"CMCTL{s}", f"CMOUT{s}", cm["cs"], f"switched, {cm['cs']:g} fF" if first else "as CSP", g)
        c.nmos(f"MOUT{s}N", o, "P1", f"CMOUT{s}", "VSS", cm["tw"], cm["tl"], 1, "minimum, small charge injection" if first else "as MOUTPN", g)
        c.pmos(f"MOUT{s}P", o, "P1B", f"CMOUT{s}", "VDDA", cm["tpw"], cm["tl"], 1, "PMOS half of the gate" if first else "as MOUTPP", g)
        c.nmos(f"MCTL{s}", "CTRL", "P1", f"CMCTL{s}", "VSS", cm["nw"], cm["tl"], 1, "NMOS alone, CTRL below 0.4 V" if first else "as MCTLP", g)
        c.nmos(f"MVCM{s}N", "VCM", "P2", f"CMOUT{s}", "VSS", cm["tw"], cm["tl"], 1, "as MOUTPN" if first else "as MOUTPN", g)
        c.pmos(f"MVCM{s}P", "VCM", "P2B", f"CMOUT{s}", "VDDA", cm["tpw"], cm["tl"], 1, "as MOUTPP" if first else "as MOUTPP", g)
        c.nmos(f"MVBN{s}", "VBN", "P2", f"CMCTL{s}", "VSS", cm["nw"], cm["tl"], 1, "as MCTLP" if first else "as MCTLP", g)
    # A drawn cell takes its wiring from extraction, so it has no wire loads.
    if not p.get("drawn"):
        c.wires()
    c.texts.append("T {The boosters hold each fold node near 0.24 V, one NMOS gate-source\nvoltage below the level shift, so VBNC is not used here.} -400 100 0 0 0.3 0.3 {}")
    c.texts.append("T {The sink legs of the fast mode take VBN, not CTRL, so that switching\nthem in does not share charge with the control node.} -400 180 0 0 0.3 0.3 {}")
    c.texts.append("T {The switched capacitors are refreshed to VCM - VBN in p2 and join\nthe fixed ones in p1.} -400 260 0 0 0.3 0.3 {}")
    if p.get("sizing"):
        c.texts.append(f"T {{{p['sizing']}}} -400 340 0 0 0.3 0.3 {{}}")
    return c


def write(cell, folder):
    with open(os.path.join(folder, cell.name + ".sch"), "w") as f:
        f.write(cell.sch())
