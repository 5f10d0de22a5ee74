v {xschem version=3.4.5 file_version=1.2

* ------------------------------------------------------------
* modulator.sym   symbol of the whole modulator
* ------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** modulator is defined in spice/modulator.spice"
}
V {}
S {}
E {}
L 4 -130 -110 130 -110 {}
L 4 130 -110 130 110 {}
L 4 130 110 -130 110 {}
L 4 -130 110 -130 -110 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 4 -150 60 -130 60 {}
L 4 -150 80 -130 80 {}
L 4 130 -40 150 -40 {}
L 4 130 0 150 0 {bus=true}
L 4 130 40 150 40 {}
L 4 -20 -130 -20 -110 {}
L 4 20 -130 20 -110 {}
L 4 0 110 0 130 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VINP dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VINN dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VREFP dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VREFN dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=VCM dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=IBIAS dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=CLK dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=MODE dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=RST_N dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=BIT dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=DATA[15:0] dir=out}
B 5 147.5 37.5 152.5 42.5 {name=VALID dir=out}
B 5 -22.5 -132.5 -17.5 -127.5 {name=VDDA dir=inout}
B 5 17.5 -132.5 22.5 -127.5 {name=VDDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {VINP} -125 -86 0 0 0.2 0.2 {}
T {VINN} -125 -66 0 0 0.2 0.2 {}
T {VREFP} -125 -46 0 0 0.2 0.2 {}
T {VREFN} -125 -26 0 0 0.2 0.2 {}
T {VCM} -125 -6 0 0 0.2 0.2 {}
T {IBIAS} -125 14 0 0 0.2 0.2 {}
T {CLK} -125 34 0 0 0.2 0.2 {}
T {MODE} -125 54 0 0 0.2 0.2 {}
T {RST_N} -125 74 0 0 0.2 0.2 {}
T {BIT} 125 -46 0 1 0.2 0.2 {}
T {DATA[15:0]} 125 -6 0 1 0.2 0.2 {}
T {VALID} 125 34 0 1 0.2 0.2 {}
T {VDDA} -20 -105 0 0 0.2 0.2 {hcenter=true}
T {VDDD} 20 -105 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 93 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -130 0 0 0.2 0.2 {}
