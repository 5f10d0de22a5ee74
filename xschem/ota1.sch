v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ota1.sch   folded-cascode OTA of the first integrator
------------------------------------------------------------} -400 -500 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -260 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -240 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=VBPC}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=VBNC}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=MODE}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=MODEB}
C {ipin.sym} -400 -80 0 0 {name=p12 lab=P1}
C {ipin.sym} -400 -60 0 0 {name=p13 lab=P1B}
C {ipin.sym} -400 -40 0 0 {name=p14 lab=P2}
C {ipin.sym} -400 -20 0 0 {name=p15 lab=P2B}
C {iopin.sym} -400 0 0 0 {name=p16 lab=VDDA}
C {iopin.sym} -400 20 0 0 {name=p17 lab=VSS}
T {input stage} 100 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MTAIL0 l=1.5u w=54u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDDA}
T {30 uA, gm/ID 12} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MTAIL1 l=1.5u w=162u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=PFAST}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=VDDA}
T {three more legs} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MINP l=0.35u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 180 260 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 220 290 0 1 {name=l11 lab=FOLDN}
C {lab_pin.sym} 220 260 0 1 {name=l12 lab=TAIL}
T {15 uA, gm/ID 25, short L for low Cgs} 160 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MINN l=0.35u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 620 260 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 660 290 0 1 {name=l15 lab=FOLDP}
C {lab_pin.sym} 660 260 0 1 {name=l16 lab=TAIL}
T {matched to MINP} 600 320 0 0 0.2 0.2 {}
T {OUTP branch} 1000 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MSP0 l=1.5u w=27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1080 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1120 30 0 1 {name=l19 lab=SRCP}
C {lab_pin.sym} 1120 0 0 1 {name=l20 lab=VDDA}
T {15 uA, gm/ID 12: Vdsat 0.16 V, room for the cascode at 1.08 V, 85 C} 1060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MSP1 l=1.5u w=81u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=PFAST}
C {lab_pin.sym} 1560 30 0 1 {name=l23 lab=SRCP}
C {lab_pin.sym} 1560 0 0 1 {name=l24 lab=VDDA}
T {three more legs} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=MCPP0 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l25 lab=SRCP}
C {lab_pin.sym} 1080 260 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 1120 290 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 1120 260 0 1 {name=l28 lab=VDDA}
T {15 uA a leg, gm/ID 18, Vdsat 0.13 V} 1060 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 260 0 0 {name=MCPP1 l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 230 0 1 {name=l29 lab=SRCP}
C {lab_pin.sym} 1520 260 0 0 {name=l30 lab=PCFAST}
C {lab_pin.sym} 1560 290 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 1560 260 0 1 {name=l32 lab=VDDA}
T {three more legs} 1500 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MCNP l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 1080 520 0 0 {name=l34 lab=BOOSTP}
C {lab_pin.sym} 1120 550 0 1 {name=l35 lab=FOLDP}
C {lab_pin.sym} 1120 520 0 1 {name=l36 lab=VSS}
T {60 uA fast, gm/ID 23, short for a light booster load} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 520 0 0 {name=MFP0 l=3u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 490 0 1 {name=l37 lab=FOLDP}
C {lab_pin.sym} 1520 520 0 0 {name=l38 lab=CTRL}
C {lab_pin.sym} 1560 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1560 520 0 1 {name=l40 lab=VSS}
T {30 uA, gm/ID 10, L 3 um against flicker} 1500 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=MFP1 l=3u w=54u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l41 lab=FOLDP}
C {lab_pin.sym} 1080 780 0 0 {name=l42 lab=NFAST}
C {lab_pin.sym} 1120 810 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 780 0 1 {name=l44 lab=VSS}
T {three more legs} 1060 840 0 0 0.2 0.2 {}
T {OUTP cascode booster} 1900 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MLSP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l45 lab=SHIFTP}
C {lab_pin.sym} 1980 0 0 0 {name=l46 lab=FOLDP}
C {lab_pin.sym} 2020 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l48 lab=SHIFTP}
T {0.5 uA, weak inversion, narrow for a low fold node} 1960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MLSIP l=5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 2420 0 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 2460 30 0 1 {name=l51 lab=SHIFTP}
C {lab_pin.sym} 2460 0 0 1 {name=l52 lab=VDDA}
T {0.5 uA, a tenth of the unit} 2400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MAP l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l53 lab=BOOSTP}
C {lab_pin.sym} 1980 260 0 0 {name=l54 lab=SHIFTP}
C {lab_pin.sym} 2020 290 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 260 0 1 {name=l56 lab=VSS}
T {strong inversion, fold node 0.20 V at tt} 1960 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 260 0 0 {name=MAIP l=5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 230 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 2420 260 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 2460 290 0 1 {name=l59 lab=BOOSTP}
C {lab_pin.sym} 2460 260 0 1 {name=l60 lab=VDDA}
T {2 uA, 60 um2 against flicker} 2400 320 0 0 0.2 0.2 {}
T {OUTN branch} 2800 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MSN0 l=1.5u w=27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 2880 0 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 2920 30 0 1 {name=l63 lab=SRCN}
C {lab_pin.sym} 2920 0 0 1 {name=l64 lab=VDDA}
T {as MSP0} 2860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 0 0 0 {name=MSN1 l=1.5u w=81u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -30 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 3320 0 0 0 {name=l66 lab=PFAST}
C {lab_pin.sym} 3360 30 0 1 {name=l67 lab=SRCN}
C {lab_pin.sym} 3360 0 0 1 {name=l68 lab=VDDA}
T {three more legs} 3300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 260 0 0 {name=MCPN0 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 230 0 1 {name=l69 lab=SRCN}
C {lab_pin.sym} 2880 260 0 0 {name=l70 lab=VBPC}
C {lab_pin.sym} 2920 290 0 1 {name=l71 lab=OUTN}
C {lab_pin.sym} 2920 260 0 1 {name=l72 lab=VDDA}
T {as MCPP0} 2860 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 260 0 0 {name=MCPN1 l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 230 0 1 {name=l73 lab=SRCN}
C {lab_pin.sym} 3320 260 0 0 {name=l74 lab=PCFAST}
C {lab_pin.sym} 3360 290 0 1 {name=l75 lab=OUTN}
C {lab_pin.sym} 3360 260 0 1 {name=l76 lab=VDDA}
T {three more legs} 3300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 520 0 0 {name=MCNN l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 490 0 1 {name=l77 lab=OUTN}
C {lab_pin.sym} 2880 520 0 0 {name=l78 lab=BOOSTN}
C {lab_pin.sym} 2920 550 0 1 {name=l79 lab=FOLDN}
C {lab_pin.sym} 2920 520 0 1 {name=l80 lab=VSS}
T {as MCNP} 2860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 520 0 0 {name=MFN0 l=3u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 490 0 1 {name=l81 lab=FOLDN}
C {lab_pin.sym} 3320 520 0 0 {name=l82 lab=CTRL}
C {lab_pin.sym} 3360 550 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3360 520 0 1 {name=l84 lab=VSS}
T {as MFP0} 3300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 780 0 0 {name=MFN1 l=3u w=54u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 750 0 1 {name=l85 lab=FOLDN}
C {lab_pin.sym} 2880 780 0 0 {name=l86 lab=NFAST}
C {lab_pin.sym} 2920 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2920 780 0 1 {name=l88 lab=VSS}
T {three more legs} 2860 840 0 0 0.2 0.2 {}
T {OUTN cascode booster} 3700 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MLSN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l89 lab=SHIFTN}
C {lab_pin.sym} 3780 0 0 0 {name=l90 lab=FOLDN}
C {lab_pin.sym} 3820 30 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 3820 0 0 1 {name=l92 lab=SHIFTN}
T {as MLSP} 3760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 0 0 0 {name=MLSIN l=5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4260 -30 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 4220 0 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 4260 30 0 1 {name=l95 lab=SHIFTN}
C {lab_pin.sym} 4260 0 0 1 {name=l96 lab=VDDA}
T {as MLSIP} 4200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 260 0 0 {name=MAN l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 230 0 1 {name=l97 lab=BOOSTN}
C {lab_pin.sym} 3780 260 0 0 {name=l98 lab=SHIFTN}
C {lab_pin.sym} 3820 290 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 3820 260 0 1 {name=l100 lab=VSS}
T {as MAP} 3760 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 260 0 0 {name=MAIN l=5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4260 230 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 4220 260 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 4260 290 0 1 {name=l103 lab=BOOSTN}
C {lab_pin.sym} 4260 260 0 1 {name=l104 lab=VDDA}
T {as MAIP} 4200 320 0 0 0.2 0.2 {}
T {mode legs} 4600 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 0 0 0 {name=MPFASTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -30 0 1 {name=l105 lab=PFAST}
C {lab_pin.sym} 4680 0 0 0 {name=l106 lab=MODE}
C {lab_pin.sym} 4720 30 0 1 {name=l107 lab=VBP}
C {lab_pin.sym} 4720 0 0 1 {name=l108 lab=VSS}
T {gate switch, no DC current} 4660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 0 0 0 {name=MPFASTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5160 -30 0 1 {name=l109 lab=VBP}
C {lab_pin.sym} 5120 0 0 0 {name=l110 lab=MODEB}
C {lab_pin.sym} 5160 30 0 1 {name=l111 lab=PFAST}
C {lab_pin.sym} 5160 0 0 1 {name=l112 lab=VDDA}
T {PMOS half, VBP reaches 0.95 V} 5100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 260 0 0 {name=MPFASTOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 230 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 4680 260 0 0 {name=l114 lab=MODE}
C {lab_pin.sym} 4720 290 0 1 {name=l115 lab=PFAST}
C {lab_pin.sym} 4720 260 0 1 {name=l116 lab=VDDA}
T {off rail} 4660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 260 0 0 {name=MPCFASTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5160 230 0 1 {name=l117 lab=PCFAST}
C {lab_pin.sym} 5120 260 0 0 {name=l118 lab=MODE}
C {lab_pin.sym} 5160 290 0 1 {name=l119 lab=VBPC}
C {lab_pin.sym} 5160 260 0 1 {name=l120 lab=VSS}
T {gate switch} 5100 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 520 0 0 {name=MPCFASTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 490 0 1 {name=l121 lab=VBPC}
C {lab_pin.sym} 4680 520 0 0 {name=l122 lab=MODEB}
C {lab_pin.sym} 4720 550 0 1 {name=l123 lab=PCFAST}
C {lab_pin.sym} 4720 520 0 1 {name=l124 lab=VDDA}
T {gate switch} 4660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 520 0 0 {name=MPCFASTOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5160 490 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 5120 520 0 0 {name=l126 lab=MODE}
C {lab_pin.sym} 5160 550 0 1 {name=l127 lab=PCFAST}
C {lab_pin.sym} 5160 520 0 1 {name=l128 lab=VDDA}
T {off rail} 5100 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 780 0 0 {name=MNFAST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 750 0 1 {name=l129 lab=NFAST}
C {lab_pin.sym} 4680 780 0 0 {name=l130 lab=MODE}
C {lab_pin.sym} 4720 810 0 1 {name=l131 lab=VBN}
C {lab_pin.sym} 4720 780 0 1 {name=l132 lab=VSS}
T {gate switch} 4660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 780 0 0 {name=MNFASTOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5160 750 0 1 {name=l133 lab=NFAST}
C {lab_pin.sym} 5120 780 0 0 {name=l134 lab=MODEB}
C {lab_pin.sym} 5160 810 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 5160 780 0 1 {name=l136 lab=VSS}
T {off rail} 5100 840 0 0 0.2 0.2 {}
T {common-mode feedback} 100 2050 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 2200 0 0 {name=CCP model=cap_cmim w=8.165u l=8.165u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2170 0 1 {name=l137 lab=CTRL}
C {lab_pin.sym} 200 2230 0 1 {name=l138 lab=OUTP}
T {fixed, 100 fF} 160 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2200 0 0 {name=CSP model=cap_cmim w=8.165u l=8.165u m=1 spiceprefix=X}
C {lab_pin.sym} 640 2170 0 1 {name=l139 lab=CMCTLP}
C {lab_pin.sym} 640 2230 0 1 {name=l140 lab=CMOUTP}
T {switched, 100 fF} 600 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2460 0 0 {name=MOUTPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l141 lab=OUTP}
C {lab_pin.sym} 180 2460 0 0 {name=l142 lab=P1}
C {lab_pin.sym} 220 2490 0 1 {name=l143 lab=CMOUTP}
C {lab_pin.sym} 220 2460 0 1 {name=l144 lab=VSS}
T {minimum, small charge injection} 160 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2460 0 0 {name=MOUTPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2430 0 1 {name=l145 lab=CMOUTP}
C {lab_pin.sym} 620 2460 0 0 {name=l146 lab=P1B}
C {lab_pin.sym} 660 2490 0 1 {name=l147 lab=OUTP}
C {lab_pin.sym} 660 2460 0 1 {name=l148 lab=VDDA}
T {PMOS half of the gate} 600 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2720 0 0 {name=MCTLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2690 0 1 {name=l149 lab=CTRL}
C {lab_pin.sym} 180 2720 0 0 {name=l150 lab=P1}
C {lab_pin.sym} 220 2750 0 1 {name=l151 lab=CMCTLP}
C {lab_pin.sym} 220 2720 0 1 {name=l152 lab=VSS}
T {NMOS alone, CTRL below 0.4 V} 160 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2720 0 0 {name=MVCMPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2690 0 1 {name=l153 lab=VCM}
C {lab_pin.sym} 620 2720 0 0 {name=l154 lab=P2}
C {lab_pin.sym} 660 2750 0 1 {name=l155 lab=CMOUTP}
C {lab_pin.sym} 660 2720 0 1 {name=l156 lab=VSS}
T {as MOUTPN} 600 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2980 0 0 {name=MVCMPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2950 0 1 {name=l157 lab=CMOUTP}
C {lab_pin.sym} 180 2980 0 0 {name=l158 lab=P2B}
C {lab_pin.sym} 220 3010 0 1 {name=l159 lab=VCM}
C {lab_pin.sym} 220 2980 0 1 {name=l160 lab=VDDA}
T {as MOUTPP} 160 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2980 0 0 {name=MVBNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2950 0 1 {name=l161 lab=VBN}
C {lab_pin.sym} 620 2980 0 0 {name=l162 lab=P2}
C {lab_pin.sym} 660 3010 0 1 {name=l163 lab=CMCTLP}
C {lab_pin.sym} 660 2980 0 1 {name=l164 lab=VSS}
T {as MCTLP} 600 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 3240 0 0 {name=CCN model=cap_cmim w=8.165u l=8.165u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3210 0 1 {name=l165 lab=CTRL}
C {lab_pin.sym} 200 3270 0 1 {name=l166 lab=OUTN}
T {as CCP} 160 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 3240 0 0 {name=CSN model=cap_cmim w=8.165u l=8.165u m=1 spiceprefix=X}
C {lab_pin.sym} 640 3210 0 1 {name=l167 lab=CMCTLN}
C {lab_pin.sym} 640 3270 0 1 {name=l168 lab=CMOUTN}
T {as CSP} 600 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3500 0 0 {name=MOUTNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3470 0 1 {name=l169 lab=OUTN}
C {lab_pin.sym} 180 3500 0 0 {name=l170 lab=P1}
C {lab_pin.sym} 220 3530 0 1 {name=l171 lab=CMOUTN}
C {lab_pin.sym} 220 3500 0 1 {name=l172 lab=VSS}
T {as MOUTPN} 160 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3500 0 0 {name=MOUTNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3470 0 1 {name=l173 lab=CMOUTN}
C {lab_pin.sym} 620 3500 0 0 {name=l174 lab=P1B}
C {lab_pin.sym} 660 3530 0 1 {name=l175 lab=OUTN}
C {lab_pin.sym} 660 3500 0 1 {name=l176 lab=VDDA}
T {as MOUTPP} 600 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3760 0 0 {name=MCTLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3730 0 1 {name=l177 lab=CTRL}
C {lab_pin.sym} 180 3760 0 0 {name=l178 lab=P1}
C {lab_pin.sym} 220 3790 0 1 {name=l179 lab=CMCTLN}
C {lab_pin.sym} 220 3760 0 1 {name=l180 lab=VSS}
T {as MCTLP} 160 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3760 0 0 {name=MVCMNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3730 0 1 {name=l181 lab=VCM}
C {lab_pin.sym} 620 3760 0 0 {name=l182 lab=P2}
C {lab_pin.sym} 660 3790 0 1 {name=l183 lab=CMOUTN}
C {lab_pin.sym} 660 3760 0 1 {name=l184 lab=VSS}
T {as MOUTPN} 600 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4020 0 0 {name=MVCMNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3990 0 1 {name=l185 lab=CMOUTN}
C {lab_pin.sym} 180 4020 0 0 {name=l186 lab=P2B}
C {lab_pin.sym} 220 4050 0 1 {name=l187 lab=VCM}
C {lab_pin.sym} 220 4020 0 1 {name=l188 lab=VDDA}
T {as MOUTPP} 160 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4020 0 0 {name=MVBNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3990 0 1 {name=l189 lab=VBN}
C {lab_pin.sym} 620 4020 0 0 {name=l190 lab=P2}
C {lab_pin.sym} 660 4050 0 1 {name=l191 lab=CMCTLN}
C {lab_pin.sym} 660 4020 0 1 {name=l192 lab=VSS}
T {as MCTLP} 600 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4280 0 0 {name=MVBNPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4250 0 1 {name=l227 lab=CMCTLP}
C {lab_pin.sym} 180 4280 0 0 {name=l228 lab=P2B}
C {lab_pin.sym} 220 4310 0 1 {name=l229 lab=VBN}
C {lab_pin.sym} 220 4280 0 1 {name=l230 lab=VDDA}
T {P2B feedthrough cancels MVBNP's on CMCTLP} 160 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4280 0 0 {name=MVBNNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 4250 0 1 {name=l231 lab=CMCTLN}
C {lab_pin.sym} 620 4280 0 0 {name=l232 lab=P2B}
C {lab_pin.sym} 660 4310 0 1 {name=l233 lab=VBN}
C {lab_pin.sym} 660 4280 0 1 {name=l234 lab=VDDA}
T {as MVBNPP} 600 4340 0 0 0.2 0.2 {}
T {wire loads} 1000 2050 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1100 2200 0 0 {name=CWBOOSTN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 2170 0 1 {name=l193 lab=BOOSTN}
C {lab_pin.sym} 1100 2230 0 1 {name=l194 lab=VSS}
T {1 fF a terminal, 2 fF at least} 1060 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1540 2200 0 0 {name=CWBOOSTP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1540 2170 0 1 {name=l195 lab=BOOSTP}
C {lab_pin.sym} 1540 2230 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 2460 0 0 {name=CWCMCTLN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 2430 0 1 {name=l197 lab=CMCTLN}
C {lab_pin.sym} 1100 2490 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 2460 0 0 {name=CWCMCTLP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1540 2430 0 1 {name=l199 lab=CMCTLP}
C {lab_pin.sym} 1540 2490 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 2720 0 0 {name=CWCMOUTN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 2690 0 1 {name=l201 lab=CMOUTN}
C {lab_pin.sym} 1100 2750 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 2720 0 0 {name=CWCMOUTP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1540 2690 0 1 {name=l203 lab=CMOUTP}
C {lab_pin.sym} 1540 2750 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 2980 0 0 {name=CWCTRL model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1100 2950 0 1 {name=l205 lab=CTRL}
C {lab_pin.sym} 1100 3010 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 2980 0 0 {name=CWFOLDN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1540 2950 0 1 {name=l207 lab=FOLDN}
C {lab_pin.sym} 1540 3010 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 3240 0 0 {name=CWFOLDP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 3210 0 1 {name=l209 lab=FOLDP}
C {lab_pin.sym} 1100 3270 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 3240 0 0 {name=CWNFAST model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1540 3210 0 1 {name=l211 lab=NFAST}
C {lab_pin.sym} 1540 3270 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 3500 0 0 {name=CWPCFAST model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 3470 0 1 {name=l213 lab=PCFAST}
C {lab_pin.sym} 1100 3530 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 3500 0 0 {name=CWPFAST model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1540 3470 0 1 {name=l215 lab=PFAST}
C {lab_pin.sym} 1540 3530 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 3760 0 0 {name=CWSHIFTN model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 3730 0 1 {name=l217 lab=SHIFTN}
C {lab_pin.sym} 1100 3790 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 3760 0 0 {name=CWSHIFTP model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1540 3730 0 1 {name=l219 lab=SHIFTP}
C {lab_pin.sym} 1540 3790 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 4020 0 0 {name=CWSRCN model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 3990 0 1 {name=l221 lab=SRCN}
C {lab_pin.sym} 1100 4050 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 4020 0 0 {name=CWSRCP model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1540 3990 0 1 {name=l223 lab=SRCP}
C {lab_pin.sym} 1540 4050 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 4280 0 0 {name=CWTAIL model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1100 4250 0 1 {name=l225 lab=TAIL}
C {lab_pin.sym} 1100 4310 0 1 {name=l226 lab=VSS}
T {The boosters hold each fold node one NMOS gate-source voltage below
the level shift, so VBNC is not used here: 0.21 V at tt, 0.16 V at ss
and -40 C and 0.27 V at 85 C, which leaves the NMOS cascode 0.07 V at
the -0.2 V end of its swing at 1.08 V.} -400 100 0 0 0.3 0.3 {}
T {The sink legs of the fast mode take VBN, not CTRL, so that switching
them in does not share charge with the control node.} -400 180 0 0 0.3 0.3 {}
T {The switched capacitors are refreshed to VCM - VBN in p2 and join
the fixed ones in p1.} -400 260 0 0 0.3 0.3 {}
T {The loop-model sweep (make sweep) needs a GBW of 1.25 MHz and a slew rate of
2.5 V/us quiet, 5 MHz and 5 V/us fast. The p2 loop crosses over at 20.5 and
52.2 MHz at tt (ota1_loop), and the branch currents slew about 18 and 74 V/us,
so the margin is over ten times: the 0.1% settling rows size this OTA.} -400 340 0 0 0.3 0.3 {}
