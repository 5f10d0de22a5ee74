# ------------------------------------------------------------------------------
# sheet_logic.py   schematic writer for the clocked logic cells
# ------------------------------------------------------------------------------
import json, sys
from collections import defaultdict

RULE = "-" * 60
TITLE = "=" * 48

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"


def um(x):
    s = ("%.3f" % x).rstrip("0").rstrip(".")
    return s + "u"


class Sheet:
    def __init__(self, name, banner, vdd, vss="VSS"):
        self.name, self.banner, self.vdd, self.vss = name, banner, vdd, vss
        self.lines = []
        self.label = 0
        self.pins = []
        self.sections = []
        self.terms = defaultdict(int)
        self.ports = set()
        self.count = defaultdict(int)
        self.devices = []

    # layout state
    def section(self, title):
        self.sections.append([title, []])

    def _slot(self, kind, item):
        self.sections[-1][1].append((kind, item))

    def port(self, kind, net):
        self.pins.append((kind, net))
        self.ports.add(net)

    def mos(self, kind, name, d, g, s, b, w, l, ng, note, row):
        for net in (d, g, s):
            self.terms[net] += 1
        self.devices.append((name, kind, d, g, s, b, w, l, ng))
        self._slot("mos", dict(kind=kind, name=name, d=d, g=g, s=s, b=b, w=w, l=l, ng=ng, note=note, row=row))

    def nmos(self, name, d, g, s, w, l=0.13, ng=1, note="", row=1, b=None):
        self.mos("n", name, d, g, s, b or self.vss, w, l, ng, note, row)

    def pmos(self, name, d, g, s, w, l=0.13, ng=1, note="", row=0, b=None):
        self.mos("p", name, d, g, s, b or self.vdd, w, l, ng, note, row)

    def mim(self, name, plus, minus, side, note):
        self.sync()
        self.terms[plus] += 1
        self.terms[minus] += 1
        self._slot("mim", dict(name=name, plus=plus, minus=minus, side=side, note=note))

    def note(self, text):
        self._slot("note", text)

    def sync(self):
        self._slot("sync", None)

    # gates
    def inv(self, name, a, y, wn, wp, ln=0.13, lp=0.13, note="", notep=None, ngn=1, ngp=1):
        self.sync()
        self.pmos("MP" + name, y, a, self.vdd, wp, lp, ngp, notep if notep is not None else note)
        self.nmos("MN" + name, y, a, self.vss, wn, ln, ngn, note)

    def nand2(self, name, a, b, y, wn, wp, note="", stack=None):
        self.sync()
        mid = stack or (y.lower() + "_stack")
        self.pmos("MP" + name + "A", y, a, self.vdd, wp, note=note)
        self.pmos("MP" + name + "B", y, b, self.vdd, wp, note=note)
        self.nmos("MN" + name + "A", y, a, mid, wn, note=note)
        self.nmos("MN" + name + "B", mid, b, self.vss, wn, note=note)

    def nor2(self, name, a, b, y, wn, wp, note="", stack=None):
        self.sync()
        mid = stack or (y.lower() + "_stack")
        self.pmos("MP" + name + "A", mid, a, self.vdd, wp, note=note)
        self.pmos("MP" + name + "B", y, b, mid, wp, note=note)
        self.nmos("MN" + name + "A", y, a, self.vss, wn, note=note)
        self.nmos("MN" + name + "B", y, b, self.vss, wn, note=note)

    # output
    def lab(self, x, y, net, flip):
        self.label += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}" % (x, y, flip, self.label, net))

    def text(self, s, x, y, size=0.2):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (s, x, y, size, size))

    def render(self, wire=None, wire_min=2, step=300, per_row=12):
        out = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.lines = []
        self.text("%s\n%s   %s\n%s" % (RULE, self.name + ".sch", self.banner, RULE), 0, -500, 0.5)
        self.text("Written by scripts/schematics/%s.py, which holds the sizes." % self.name, 0, -360, 0.3)
        for i, (kind, net) in enumerate(self.pins):
            self.lines.append("C {%s.sym} -500 %d 0 0 {name=p%d lab=%s}" % (kind, -300 + 20 * i, i + 1, net))
        y0 = -300
        # wire loads
        loads = []
        for net, n in sorted(self.terms.items()):
            if net in self.ports or net in (self.vdd, self.vss):
                continue
            loads.append((net, max(wire_min, n)))
        self.section("Wire loads")
        self._slot("sync", None)
        for net, c in loads:
            self._slot("cpara", dict(net=net, c=c))
        index = 0
        for title, slots in self.sections:
            self.text("%s\n%s\n%s" % (TITLE, title, TITLE), 0, y0, 0.4)
            y0 += 200
            cursor = [0, 0]
            base = y0 + 100
            for kind, item in slots:
                if kind == "sync":
                    c = max(cursor)
                    if c >= per_row:
                        c = 0
                        base += 800
                    cursor = [c, c]
                    continue
                if kind == "note":
                    self.text(item, 0, base - 60, 0.25)
                    base += 60
                    continue
                if kind == "mos":
                    row = item["row"]
                    x = 60 + cursor[row] * step
                    yy = base + 300 * row
                    cursor[row] += 1
                    sym = NMOS if item["kind"] == "n" else PMOS
                    model = "sg13_lv_nmos" if item["kind"] == "n" else "sg13_lv_pmos"
                    self.lines.append("C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}"
                                      % (sym, x, yy, item["name"], um(item["l"]), um(item["w"]), item["ng"], model))
                    top, bot = (item["d"], item["s"]) if item["kind"] == "n" else (item["s"], item["d"])
                    self.lab(x + 20, yy - 30, top, 1)
                    self.lab(x + 20, yy + 30, bot, 1)
                    self.lab(x - 20, yy, item["g"], 0)
                    self.lab(x + 20, yy, item["b"], 1)
                    if item["note"]:
                        self.text(item["note"], x - 20, yy + 50, 0.15)
                elif kind == "mim":
                    x = 60 + cursor[0] * step
                    yy = base
                    cursor[0] += 1
                    cursor[1] = max(cursor[1], cursor[0])
                    side = item["side"]
                    self.lines.append("C {%s} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}"
                                      % (CMIM, x, yy, item["name"], um(side), um(side)))
                    self.lab(x, yy - 30, item["plus"], 1)
                    self.lab(x, yy + 30, item["minus"], 1)
                    self.text(item["note"], x - 20, yy + 50, 0.15)
                elif kind == "cpara":
                    if cursor[0] >= per_row * 3 // 2:
                        cursor = [0, 0]
                        base += 300
                    x = 60 + cursor[0] * (step * 2 // 3)
                    yy = base
                    cursor[0] += 1
                    index += 1
                    self.lines.append("C {%s} %d %d 0 0 {name=CW%d model=cparasitic C=%df spiceprefix=X}"
                                      % (CPARA, x, yy, index, item["c"]))
                    self.lab(x, yy - 30, item["net"], 1)
                    self.lab(x, yy + 30, self.vss, 1)
            y0 = base + 700
        return "\n".join(out + self.lines) + "\n"
