v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
int2_sc.sch   second integrator capacitors and switches
------------------------------------------------------------} 0 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=X1P}
C {ipin.sym} -400 120 0 0 {name=p2 lab=X1N}
C {ipin.sym} -400 140 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -400 160 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -400 180 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VCMI}
C {iopin.sym} -400 220 0 0 {name=p7 lab=SUMP}
C {iopin.sym} -400 240 0 0 {name=p8 lab=SUMN}
C {iopin.sym} -400 260 0 0 {name=p9 lab=OUTP}
C {iopin.sym} -400 280 0 0 {name=p10 lab=OUTN}
C {ipin.sym} -400 300 0 0 {name=p11 lab=P1}
C {ipin.sym} -400 320 0 0 {name=p12 lab=P1B}
C {ipin.sym} -400 340 0 0 {name=p13 lab=P1E}
C {ipin.sym} -400 360 0 0 {name=p14 lab=P1EB}
C {ipin.sym} -400 380 0 0 {name=p15 lab=P2}
C {ipin.sym} -400 400 0 0 {name=p16 lab=P2B}
C {ipin.sym} -400 420 0 0 {name=p17 lab=P2E}
C {ipin.sym} -400 440 0 0 {name=p18 lab=P2EB}
C {ipin.sym} -400 460 0 0 {name=p19 lab=P2Y}
C {ipin.sym} -400 480 0 0 {name=p20 lab=P2YB}
C {ipin.sym} -400 500 0 0 {name=p21 lab=P2N}
C {ipin.sym} -400 520 0 0 {name=p22 lab=P2NB}
C {ipin.sym} -400 540 0 0 {name=p23 lab=RST}
C {ipin.sym} -400 560 0 0 {name=p24 lab=RSTB}
C {iopin.sym} -400 580 0 0 {name=p25 lab=VDDD}
C {iopin.sym} -400 600 0 0 {name=p26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CSAP model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l1 sig_type=std_logic lab=ATP}
C {lab_pin.sym} 0 230 0 1 {name=l2 sig_type=std_logic lab=ABP}
T {Cs2a 0.2 pF, a2 = 0.4} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=CSBP model=cap_cmim w=7.30u l=7.30u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l3 sig_type=std_logic lab=DTP}
C {lab_pin.sym} 260 230 0 1 {name=l4 sig_type=std_logic lab=DBP}
T {Cs2b 0.08 pF, b2 = 0.16} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CIP model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 230 0 1 {name=l6 sig_type=std_logic lab=OUTP}
T {Ci2 0.5 pF} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MAXPN l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l7 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 760 200 0 0 {name=l8 sig_type=std_logic lab=P1}
C {lab_pin.sym} 800 230 0 1 {name=l9 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 800 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {7k worst, 1.4 ns with Cs2a} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MAXPP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l11 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 1020 200 0 0 {name=l12 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1060 230 0 1 {name=l13 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 1060 200 0 1 {name=l14 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MACPN l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l15 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 1280 200 0 0 {name=l16 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1320 230 0 1 {name=l17 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1320 200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MACPP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l19 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1540 200 0 0 {name=l20 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1580 230 0 1 {name=l21 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 1580 200 0 1 {name=l22 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MATPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 1 {name=l23 sig_type=std_logic lab=ATP}
C {lab_pin.sym} 1800 200 0 0 {name=l24 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1840 230 0 1 {name=l25 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1840 200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {top plates switch both ways, as in int1_sc} 1850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MATPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} -20 400 0 0 {name=l28 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 20 430 0 1 {name=l29 sig_type=std_logic lab=ATP}
C {lab_pin.sym} 20 400 0 1 {name=l30 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MASPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l31 sig_type=std_logic lab=ATP}
C {lab_pin.sym} 240 400 0 0 {name=l32 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 280 430 0 1 {name=l33 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 280 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MASPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l35 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 500 400 0 0 {name=l36 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 540 430 0 1 {name=l37 sig_type=std_logic lab=ATP}
C {lab_pin.sym} 540 400 0 1 {name=l38 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MDCPN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l39 sig_type=std_logic lab=DBP}
C {lab_pin.sym} 760 400 0 0 {name=l40 sig_type=std_logic lab=P1}
C {lab_pin.sym} 800 430 0 1 {name=l41 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 800 400 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MDCPP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l43 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1020 400 0 0 {name=l44 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1060 430 0 1 {name=l45 sig_type=std_logic lab=DBP}
C {lab_pin.sym} 1060 400 0 1 {name=l46 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MRPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l47 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1280 400 0 0 {name=l48 sig_type=std_logic lab=P2YB}
C {lab_pin.sym} 1320 430 0 1 {name=l49 sig_type=std_logic lab=DBP}
C {lab_pin.sym} 1320 400 0 1 {name=l50 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MRNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l51 sig_type=std_logic lab=DBP}
C {lab_pin.sym} 1540 400 0 0 {name=l52 sig_type=std_logic lab=P2N}
C {lab_pin.sym} 1580 430 0 1 {name=l53 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1580 400 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MDTPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l55 sig_type=std_logic lab=DTP}
C {lab_pin.sym} 1800 400 0 0 {name=l56 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1840 430 0 1 {name=l57 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1840 400 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MDTPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l59 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 20 630 0 1 {name=l61 sig_type=std_logic lab=DTP}
C {lab_pin.sym} 20 600 0 1 {name=l62 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MDSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l63 sig_type=std_logic lab=DTP}
C {lab_pin.sym} 240 600 0 0 {name=l64 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 280 630 0 1 {name=l65 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 280 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MDSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l67 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 500 600 0 0 {name=l68 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 540 630 0 1 {name=l69 sig_type=std_logic lab=DTP}
C {lab_pin.sym} 540 600 0 1 {name=l70 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cpara.sym} 780 600 0 0 {name=CWATP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 570 0 1 {name=l71 sig_type=std_logic lab=ATP}
C {lab_pin.sym} 780 630 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 600 0 0 {name=CWABP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l73 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 1040 630 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=CWDTP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l75 sig_type=std_logic lab=DTP}
C {lab_pin.sym} 1300 630 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 600 0 0 {name=CWDBP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l77 sig_type=std_logic lab=DBP}
C {lab_pin.sym} 1560 630 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 600 0 0 {name=CSAN model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l79 sig_type=std_logic lab=ATN}
C {lab_pin.sym} 1820 630 0 1 {name=l80 sig_type=std_logic lab=ABN}
T {Cs2a 0.2 pF, a2 = 0.4} 1850 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CSBN model=cap_cmim w=7.30u l=7.30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l81 sig_type=std_logic lab=DTN}
C {lab_pin.sym} 0 830 0 1 {name=l82 sig_type=std_logic lab=DBN}
T {Cs2b 0.08 pF, b2 = 0.16} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=CIN model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 260 770 0 1 {name=l83 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 260 830 0 1 {name=l84 sig_type=std_logic lab=OUTN}
T {Ci2 0.5 pF} 290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MAXNN l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l85 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 500 800 0 0 {name=l86 sig_type=std_logic lab=P1}
C {lab_pin.sym} 540 830 0 1 {name=l87 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 540 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {7k worst, 1.4 ns with Cs2a} 550 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MAXNP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l89 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 760 800 0 0 {name=l90 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 800 830 0 1 {name=l91 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 800 800 0 1 {name=l92 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MACNN l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l93 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 1020 800 0 0 {name=l94 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1060 830 0 1 {name=l95 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 800 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MACNP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l97 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1280 800 0 0 {name=l98 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1320 830 0 1 {name=l99 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 1320 800 0 1 {name=l100 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MATNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l101 sig_type=std_logic lab=ATN}
C {lab_pin.sym} 1540 800 0 0 {name=l102 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1580 830 0 1 {name=l103 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1580 800 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {top plates switch both ways, as in int1_sc} 1590 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=MATNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l105 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1800 800 0 0 {name=l106 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1840 830 0 1 {name=l107 sig_type=std_logic lab=ATN}
C {lab_pin.sym} 1840 800 0 1 {name=l108 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MASNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l109 sig_type=std_logic lab=ATN}
C {lab_pin.sym} -20 1000 0 0 {name=l110 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 20 1030 0 1 {name=l111 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 20 1000 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MASNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l113 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 240 1000 0 0 {name=l114 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 280 1030 0 1 {name=l115 sig_type=std_logic lab=ATN}
C {lab_pin.sym} 280 1000 0 1 {name=l116 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MDCNN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l117 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 500 1000 0 0 {name=l118 sig_type=std_logic lab=P1}
C {lab_pin.sym} 540 1030 0 1 {name=l119 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 540 1000 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MDCNP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l121 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 760 1000 0 0 {name=l122 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 800 1030 0 1 {name=l123 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 800 1000 0 1 {name=l124 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MRPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l125 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1020 1000 0 0 {name=l126 sig_type=std_logic lab=P2NB}
C {lab_pin.sym} 1060 1030 0 1 {name=l127 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 1060 1000 0 1 {name=l128 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MRNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l129 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 1280 1000 0 0 {name=l130 sig_type=std_logic lab=P2Y}
C {lab_pin.sym} 1320 1030 0 1 {name=l131 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1320 1000 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MDTNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l133 sig_type=std_logic lab=DTN}
C {lab_pin.sym} 1540 1000 0 0 {name=l134 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1580 1030 0 1 {name=l135 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1580 1000 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1000 0 0 {name=MDTNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 1 {name=l137 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1800 1000 0 0 {name=l138 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1840 1030 0 1 {name=l139 sig_type=std_logic lab=DTN}
C {lab_pin.sym} 1840 1000 0 1 {name=l140 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MDSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l141 sig_type=std_logic lab=DTN}
C {lab_pin.sym} -20 1200 0 0 {name=l142 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 20 1230 0 1 {name=l143 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 20 1200 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MDSNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l145 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 240 1200 0 0 {name=l146 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 280 1230 0 1 {name=l147 sig_type=std_logic lab=DTN}
C {lab_pin.sym} 280 1200 0 1 {name=l148 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cpara.sym} 520 1200 0 0 {name=CWATN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l149 sig_type=std_logic lab=ATN}
C {lab_pin.sym} 520 1230 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 1200 0 0 {name=CWABN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1170 0 1 {name=l151 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 780 1230 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=CWDTN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l153 sig_type=std_logic lab=DTN}
C {lab_pin.sym} 1040 1230 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 1200 0 0 {name=CWDBN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l155 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 1300 1230 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MZON l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l157 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1540 1200 0 0 {name=l158 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1580 1230 0 1 {name=l159 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1580 1200 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {clamps the OTA while its inputs are tied} 1590 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1200 0 0 {name=MZOP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 1 {name=l161 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1800 1200 0 0 {name=l162 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1840 1230 0 1 {name=l163 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1840 1200 0 1 {name=l164 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MZSPN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l165 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -20 1400 0 0 {name=l166 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 1430 0 1 {name=l167 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 1400 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {summing node to VCMI in reset} 30 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=MZSPP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l169 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 240 1400 0 0 {name=l170 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 280 1430 0 1 {name=l171 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 280 1400 0 1 {name=l172 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MZSNN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l173 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 500 1400 0 0 {name=l174 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 1430 0 1 {name=l175 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 540 1400 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=MZSNP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l177 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 760 1400 0 0 {name=l178 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 800 1430 0 1 {name=l179 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 800 1400 0 1 {name=l180 sig_type=std_logic lab=VDDD}
