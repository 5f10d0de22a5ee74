v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch   mirror bank, cascode gates and input level
------------------------------------------------------------} -400 -500 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=MODE}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=MODEB}
C {opin.sym} -400 -240 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 -220 0 0 {name=p5 lab=VBPC}
C {opin.sym} -400 -200 0 0 {name=p6 lab=VBNC}
C {opin.sym} -400 -180 0 0 {name=p7 lab=VBN}
C {opin.sym} -400 -160 0 0 {name=p8 lab=VCMI}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=VSS}
T {reference} 100 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNREF l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=NREF}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=NREF}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {NMOS unit, 5 uA, gm/ID 10} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNREFC l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=NREF}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=VSS}
T {stacked diode, cascode gate of the sinks} 600 60 0 0 0.2 0.2 {}
T {VBP and VBPC} 1000 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN1 l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l9 lab=NSINK1}
C {lab_pin.sym} 1080 0 0 0 {name=l10 lab=NREF}
C {lab_pin.sym} 1120 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l12 lab=VSS}
T {copy of MNREF} 1060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=MN1C l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 1520 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1560 30 0 1 {name=l15 lab=NSINK1}
C {lab_pin.sym} 1560 0 0 1 {name=l16 lab=VSS}
T {copy of MNREFC} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=MP1C l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l17 lab=PSRC1}
C {lab_pin.sym} 1080 260 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 1120 290 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 1120 260 0 1 {name=l20 lab=VDDA}
T {PMOS cascode unit, gm/ID 18} 1060 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 260 0 0 {name=MP1 l=1.5u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 230 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1520 260 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1560 290 0 1 {name=l23 lab=PSRC1}
C {lab_pin.sym} 1560 260 0 1 {name=l24 lab=VDDA}
T {PMOS unit, 5 uA, gm/ID 12, the density of the OTA sources} 1500 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MN2 l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l25 lab=NSINK2}
C {lab_pin.sym} 1080 520 0 0 {name=l26 lab=NREF}
C {lab_pin.sym} 1120 550 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1120 520 0 1 {name=l28 lab=VSS}
T {copy of MNREF} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 520 0 0 {name=MN2C l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 490 0 1 {name=l29 lab=VBPC}
C {lab_pin.sym} 1520 520 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 1560 550 0 1 {name=l31 lab=NSINK2}
C {lab_pin.sym} 1560 520 0 1 {name=l32 lab=VSS}
T {copy of MNREFC} 1500 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=MBPC l=1.4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1080 780 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 1120 810 0 1 {name=l35 lab=VBPC}
C {lab_pin.sym} 1120 780 0 1 {name=l36 lab=VDDA}
T {strong inversion, 0.22 V across the sources} 1060 840 0 0 0.2 0.2 {}
T {VBN and VBNC} 1900 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP3 l=1.5u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 2020 30 0 1 {name=l39 lab=PSRC3}
C {lab_pin.sym} 2020 0 0 1 {name=l40 lab=VDDA}
T {PMOS unit} 1960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MP3C l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l41 lab=PSRC3}
C {lab_pin.sym} 2420 0 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 2460 30 0 1 {name=l43 lab=VBN}
C {lab_pin.sym} 2460 0 0 1 {name=l44 lab=VDDA}
T {PMOS cascode unit} 2400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MN3C l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l45 lab=VBN}
C {lab_pin.sym} 1980 260 0 0 {name=l46 lab=VBNC}
C {lab_pin.sym} 2020 290 0 1 {name=l47 lab=FOLD}
C {lab_pin.sym} 2020 260 0 1 {name=l48 lab=VSS}
T {NMOS cascode unit, fast density} 1960 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 260 0 0 {name=MN3 l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 230 0 1 {name=l49 lab=FOLD}
C {lab_pin.sym} 2420 260 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 2460 290 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2460 260 0 1 {name=l52 lab=VSS}
T {NMOS unit, gm/ID 10} 2400 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=MLSR l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l53 lab=SHIFT}
C {lab_pin.sym} 1980 520 0 0 {name=l54 lab=FOLD}
C {lab_pin.sym} 2020 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 520 0 1 {name=l56 lab=SHIFT}
T {as the OTA level shift} 1960 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 520 0 0 {name=MLSIR l=5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 490 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 2420 520 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 2460 550 0 1 {name=l59 lab=SHIFT}
C {lab_pin.sym} 2460 520 0 1 {name=l60 lab=VDDA}
T {1 uA, a fifth of the unit} 2400 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 780 0 0 {name=MAR l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l61 lab=VBNC}
C {lab_pin.sym} 1980 780 0 0 {name=l62 lab=SHIFT}
C {lab_pin.sym} 2020 810 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 780 0 1 {name=l64 lab=VSS}
T {as the OTA booster} 1960 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 780 0 0 {name=MAIR l=5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 750 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 2420 780 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 2460 810 0 1 {name=l67 lab=VBNC}
C {lab_pin.sym} 2460 780 0 1 {name=l68 lab=VDDA}
T {1 uA load} 2400 840 0 0 0.2 0.2 {}
T {VCMI} 2800 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MP5 l=1.5u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 2880 0 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 2920 30 0 1 {name=l71 lab=PSRC5}
C {lab_pin.sym} 2920 0 0 1 {name=l72 lab=VDDA}
T {five PMOS units, 25 uA} 2860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 0 0 0 {name=MP5C l=0.5u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -30 0 1 {name=l73 lab=PSRC5}
C {lab_pin.sym} 3320 0 0 0 {name=l74 lab=VBPC}
C {lab_pin.sym} 3360 30 0 1 {name=l75 lab=VCMI}
C {lab_pin.sym} 3360 0 0 1 {name=l76 lab=VDDA}
T {five PMOS cascode units} 3300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 260 0 0 {name=RCMI w=0.5u l=23.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 230 0 1 {name=l77 lab=VCMI}
C {lab_pin.sym} 2900 290 0 1 {name=l78 lab=VSS}
T {12 kOhm, 0.3 V at 25 uA: the int1 summing nodes settle on it within the reset at ss} 2860 320 0 0 0.2 0.2 {}
T {hold capacitors} 3700 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3800 0 0 0 {name=CVCMI model=cap_cmim w=36.515u l=36.515u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l79 lab=VCMI}
C {lab_pin.sym} 3800 30 0 1 {name=l80 lab=VSS}
T {2 pF, int1 top plates in p1} 3760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4240 0 0 0 {name=CVBN model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 4240 -30 0 1 {name=l81 lab=VBN}
C {lab_pin.sym} 4240 30 0 1 {name=l82 lab=VSS}
T {1 pF, mode and CMFB charge} 4200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 260 0 0 {name=CVBNC model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 230 0 1 {name=l83 lab=VBNC}
C {lab_pin.sym} 3800 290 0 1 {name=l84 lab=VSS}
T {1 pF} 3760 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4240 260 0 0 {name=CVBP model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 4240 230 0 1 {name=l85 lab=VBP}
C {lab_pin.sym} 4240 290 0 1 {name=l86 lab=VDDA}
T {1 pF, mode-leg charge} 4200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 520 0 0 {name=CVBPC model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 490 0 1 {name=l87 lab=VBPC}
C {lab_pin.sym} 3800 550 0 1 {name=l88 lab=VDDA}
T {1 pF} 3760 580 0 0 0.2 0.2 {}
T {wire loads} 4600 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 4700 0 0 0 {name=CWFOLD model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4700 -30 0 1 {name=l89 lab=FOLD}
C {lab_pin.sym} 4700 30 0 1 {name=l90 lab=VSS}
T {1 fF a terminal, 2 fF at least} 4660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5140 0 0 0 {name=CWNREF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5140 -30 0 1 {name=l91 lab=NREF}
C {lab_pin.sym} 5140 30 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4700 260 0 0 {name=CWNSINK1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4700 230 0 1 {name=l93 lab=NSINK1}
C {lab_pin.sym} 4700 290 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5140 260 0 0 {name=CWNSINK2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5140 230 0 1 {name=l95 lab=NSINK2}
C {lab_pin.sym} 5140 290 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4700 520 0 0 {name=CWPSRC1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4700 490 0 1 {name=l97 lab=PSRC1}
C {lab_pin.sym} 4700 550 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5140 520 0 0 {name=CWPSRC3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5140 490 0 1 {name=l99 lab=PSRC3}
C {lab_pin.sym} 5140 550 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4700 780 0 0 {name=CWPSRC5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4700 750 0 1 {name=l101 lab=PSRC5}
C {lab_pin.sym} 4700 810 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5140 780 0 0 {name=CWSHIFT model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 5140 750 0 1 {name=l103 lab=SHIFT}
C {lab_pin.sym} 5140 810 0 1 {name=l104 lab=VSS}
T {MODE and MODEB are not used. The OTA legs scale the currents,
so the bank draws the same 27 uA in both modes.} -400 -80 0 0 0.3 0.3 {}
T {The NMOS unit MN3 sits at the fold-node voltage that the booster copy
sets, so the OTA sink legs on VBN copy it at the same drain voltage.} -400 0 0 0 0.3 0.3 {}
