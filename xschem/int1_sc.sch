v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
int1_sc.sch   first integrator capacitors and switches
------------------------------------------------------------} 0 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=VINP}
C {ipin.sym} -400 120 0 0 {name=p2 lab=VINN}
C {ipin.sym} -400 140 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -400 160 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -400 180 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VCMI}
C {ipin.sym} -400 220 0 0 {name=p7 lab=X2P}
C {ipin.sym} -400 240 0 0 {name=p8 lab=X2N}
C {iopin.sym} -400 260 0 0 {name=p9 lab=SUMP}
C {iopin.sym} -400 280 0 0 {name=p10 lab=SUMN}
C {iopin.sym} -400 300 0 0 {name=p11 lab=OUTP}
C {iopin.sym} -400 320 0 0 {name=p12 lab=OUTN}
C {iopin.sym} -400 340 0 0 {name=p13 lab=AMPINP}
C {iopin.sym} -400 360 0 0 {name=p14 lab=AMPINN}
C {iopin.sym} -400 380 0 0 {name=p15 lab=AMPOUTP}
C {iopin.sym} -400 400 0 0 {name=p16 lab=AMPOUTN}
C {ipin.sym} -400 420 0 0 {name=p17 lab=P1}
C {ipin.sym} -400 440 0 0 {name=p18 lab=P1B}
C {ipin.sym} -400 460 0 0 {name=p19 lab=P1E}
C {ipin.sym} -400 480 0 0 {name=p20 lab=P1EB}
C {ipin.sym} -400 500 0 0 {name=p21 lab=P2}
C {ipin.sym} -400 520 0 0 {name=p22 lab=P2B}
C {ipin.sym} -400 540 0 0 {name=p23 lab=P2E}
C {ipin.sym} -400 560 0 0 {name=p24 lab=P2EB}
C {ipin.sym} -400 580 0 0 {name=p25 lab=P2Y}
C {ipin.sym} -400 600 0 0 {name=p26 lab=P2YB}
C {ipin.sym} -400 620 0 0 {name=p27 lab=P2N}
C {ipin.sym} -400 640 0 0 {name=p28 lab=P2NB}
C {ipin.sym} -400 660 0 0 {name=p29 lab=P1M}
C {ipin.sym} -400 680 0 0 {name=p30 lab=P1MB}
C {ipin.sym} -400 700 0 0 {name=p31 lab=P2M}
C {ipin.sym} -400 720 0 0 {name=p32 lab=P2MB}
C {ipin.sym} -400 740 0 0 {name=p33 lab=CH}
C {ipin.sym} -400 760 0 0 {name=p34 lab=CHB}
C {ipin.sym} -400 780 0 0 {name=p35 lab=RST}
C {ipin.sym} -400 800 0 0 {name=p36 lab=RSTB}
C {iopin.sym} -400 820 0 0 {name=p37 lab=VDDD}
C {iopin.sym} -400 840 0 0 {name=p38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CSP model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l1 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 230 0 1 {name=l2 sig_type=std_logic lab=BOTP}
T {Cs 1 pF, kT/C budget 11.4 uVrms quiet} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=CIP0 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l3 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 260 230 0 1 {name=l4 sig_type=std_logic lab=OUTP}
T {Ci unit 1 of 5, a1 = b1 = 0.2} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CIP1 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 230 0 1 {name=l6 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 780 200 0 0 {name=CIP2 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l7 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 780 230 0 1 {name=l8 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CIP3 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l9 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1040 230 0 1 {name=l10 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CIP4 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l11 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1300 230 0 1 {name=l12 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MINPN l=0.3u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l13 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 1540 200 0 0 {name=l14 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1580 230 0 1 {name=l15 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 1580 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {L 0.3u lowest Ron at ss, 1.8k worst} 1590 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MINPP l=0.3u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 1 {name=l17 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 1800 200 0 0 {name=l18 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1840 230 0 1 {name=l19 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 1840 200 0 1 {name=l20 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MRPP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=P2YB}
C {lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=VDDD}
T {500 ohm at 0.9 V, ss, in series with Cs in p2} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MRNP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l25 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 240 400 0 0 {name=l26 sig_type=std_logic lab=P2N}
C {lab_pin.sym} 280 430 0 1 {name=l27 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 280 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {500 ohm at 0.3 V, ss} 290 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MTCPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l29 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 500 400 0 0 {name=l30 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 540 430 0 1 {name=l31 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 540 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {top plate at VCMI, opens first} 550 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MTCPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l33 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 760 400 0 0 {name=l34 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 800 430 0 1 {name=l35 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 800 400 0 1 {name=l36 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MTSPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l37 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1020 400 0 0 {name=l38 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1060 430 0 1 {name=l39 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1060 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {800 ohm at 0.3 V, ss; PMOS above 0.6 V} 1070 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MTSPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l41 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1280 400 0 0 {name=l42 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1320 430 0 1 {name=l43 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1320 400 0 1 {name=l44 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=CRP0 model=cap_cmim w=1.29u l=1.29u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l45 sig_type=std_logic lab=RTP0}
C {lab_pin.sym} 1560 430 0 1 {name=l46 sig_type=std_logic lab=RBP0}
T {Cr unit 2.5 fF, g = 0.0005 each} 1590 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MRXP0N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l47 sig_type=std_logic lab=RBP0}
C {lab_pin.sym} 1800 400 0 0 {name=l48 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1840 430 0 1 {name=l49 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 1840 400 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {samples x2} 1850 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRXP0P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=X2P}
C {lab_pin.sym} -20 600 0 0 {name=l52 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 630 0 1 {name=l53 sig_type=std_logic lab=RBP0}
C {lab_pin.sym} 20 600 0 1 {name=l54 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MRCP0N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l55 sig_type=std_logic lab=RBP0}
C {lab_pin.sym} 240 600 0 0 {name=l56 sig_type=std_logic lab=P2}
C {lab_pin.sym} 280 630 0 1 {name=l57 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 280 600 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MRCP0P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l59 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 500 600 0 0 {name=l60 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 540 630 0 1 {name=l61 sig_type=std_logic lab=RBP0}
C {lab_pin.sym} 540 600 0 1 {name=l62 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MRTP0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l63 sig_type=std_logic lab=RTP0}
C {lab_pin.sym} 760 600 0 0 {name=l64 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 800 630 0 1 {name=l65 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 800 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MRTP0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l67 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1020 600 0 0 {name=l68 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1060 630 0 1 {name=l69 sig_type=std_logic lab=RTP0}
C {lab_pin.sym} 1060 600 0 1 {name=l70 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MRSP0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l71 sig_type=std_logic lab=RTP0}
C {lab_pin.sym} 1280 600 0 0 {name=l72 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1320 630 0 1 {name=l73 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1320 600 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {polarity crossed} 1330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MRSP0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l75 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1540 600 0 0 {name=l76 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1580 630 0 1 {name=l77 sig_type=std_logic lab=RTP0}
C {lab_pin.sym} 1580 600 0 1 {name=l78 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 1820 600 0 0 {name=CRP1 model=cap_cmim w=1.29u l=1.29u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l79 sig_type=std_logic lab=RTP1}
C {lab_pin.sym} 1820 630 0 1 {name=l80 sig_type=std_logic lab=RBP1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MRXP1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l81 sig_type=std_logic lab=RBP1}
C {lab_pin.sym} -20 800 0 0 {name=l82 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 20 830 0 1 {name=l83 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 20 800 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MRXP1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l85 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 240 800 0 0 {name=l86 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 280 830 0 1 {name=l87 sig_type=std_logic lab=RBP1}
C {lab_pin.sym} 280 800 0 1 {name=l88 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MRCP1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l89 sig_type=std_logic lab=RBP1}
C {lab_pin.sym} 500 800 0 0 {name=l90 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 540 830 0 1 {name=l91 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 540 800 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MRCP1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l93 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 760 800 0 0 {name=l94 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 800 830 0 1 {name=l95 sig_type=std_logic lab=RBP1}
C {lab_pin.sym} 800 800 0 1 {name=l96 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MRTP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l97 sig_type=std_logic lab=RTP1}
C {lab_pin.sym} 1020 800 0 0 {name=l98 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 1060 830 0 1 {name=l99 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1060 800 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MRTP1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l101 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1280 800 0 0 {name=l102 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 1320 830 0 1 {name=l103 sig_type=std_logic lab=RTP1}
C {lab_pin.sym} 1320 800 0 1 {name=l104 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MRSP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l105 sig_type=std_logic lab=RTP1}
C {lab_pin.sym} 1540 800 0 0 {name=l106 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 1580 830 0 1 {name=l107 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1580 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=MRSP1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l109 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1800 800 0 0 {name=l110 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 1840 830 0 1 {name=l111 sig_type=std_logic lab=RTP1}
C {lab_pin.sym} 1840 800 0 1 {name=l112 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CRP2 model=cap_cmim w=1.29u l=1.29u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l113 sig_type=std_logic lab=RTP2}
C {lab_pin.sym} 0 1030 0 1 {name=l114 sig_type=std_logic lab=RBP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MRXP2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l115 sig_type=std_logic lab=RBP2}
C {lab_pin.sym} 240 1000 0 0 {name=l116 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 280 1030 0 1 {name=l117 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 280 1000 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MRXP2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l119 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 500 1000 0 0 {name=l120 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 540 1030 0 1 {name=l121 sig_type=std_logic lab=RBP2}
C {lab_pin.sym} 540 1000 0 1 {name=l122 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MRCP2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l123 sig_type=std_logic lab=RBP2}
C {lab_pin.sym} 760 1000 0 0 {name=l124 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 800 1030 0 1 {name=l125 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 800 1000 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MRCP2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l127 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1020 1000 0 0 {name=l128 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 1060 1030 0 1 {name=l129 sig_type=std_logic lab=RBP2}
C {lab_pin.sym} 1060 1000 0 1 {name=l130 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MRTP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l131 sig_type=std_logic lab=RTP2}
C {lab_pin.sym} 1280 1000 0 0 {name=l132 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 1320 1030 0 1 {name=l133 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1320 1000 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MRTP2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l135 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1540 1000 0 0 {name=l136 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 1580 1030 0 1 {name=l137 sig_type=std_logic lab=RTP2}
C {lab_pin.sym} 1580 1000 0 1 {name=l138 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1000 0 0 {name=MRSP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 1 {name=l139 sig_type=std_logic lab=RTP2}
C {lab_pin.sym} 1800 1000 0 0 {name=l140 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 1840 1030 0 1 {name=l141 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1840 1000 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MRSP2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l143 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} -20 1200 0 0 {name=l144 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 20 1230 0 1 {name=l145 sig_type=std_logic lab=RTP2}
C {lab_pin.sym} 20 1200 0 1 {name=l146 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 260 1200 0 0 {name=CRP3 model=cap_cmim w=1.29u l=1.29u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l147 sig_type=std_logic lab=RTP3}
C {lab_pin.sym} 260 1230 0 1 {name=l148 sig_type=std_logic lab=RBP3}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MRXP3N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l149 sig_type=std_logic lab=RBP3}
C {lab_pin.sym} 500 1200 0 0 {name=l150 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 540 1230 0 1 {name=l151 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 540 1200 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MRXP3P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l153 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 760 1200 0 0 {name=l154 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 800 1230 0 1 {name=l155 sig_type=std_logic lab=RBP3}
C {lab_pin.sym} 800 1200 0 1 {name=l156 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MRCP3N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l157 sig_type=std_logic lab=RBP3}
C {lab_pin.sym} 1020 1200 0 0 {name=l158 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 1060 1230 0 1 {name=l159 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 1200 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MRCP3P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l161 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1280 1200 0 0 {name=l162 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 1320 1230 0 1 {name=l163 sig_type=std_logic lab=RBP3}
C {lab_pin.sym} 1320 1200 0 1 {name=l164 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MRTP3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l165 sig_type=std_logic lab=RTP3}
C {lab_pin.sym} 1540 1200 0 0 {name=l166 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 1580 1230 0 1 {name=l167 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1580 1200 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1200 0 0 {name=MRTP3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 1 {name=l169 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1800 1200 0 0 {name=l170 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 1840 1230 0 1 {name=l171 sig_type=std_logic lab=RTP3}
C {lab_pin.sym} 1840 1200 0 1 {name=l172 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MRSP3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l173 sig_type=std_logic lab=RTP3}
C {lab_pin.sym} -20 1400 0 0 {name=l174 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 20 1430 0 1 {name=l175 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 20 1400 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=MRSP3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l177 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 240 1400 0 0 {name=l178 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 280 1430 0 1 {name=l179 sig_type=std_logic lab=RTP3}
C {lab_pin.sym} 280 1400 0 1 {name=l180 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 520 1400 0 0 {name=CSN model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l181 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 520 1430 0 1 {name=l182 sig_type=std_logic lab=BOTN}
T {Cs 1 pF, kT/C budget 11.4 uVrms quiet} 550 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1400 0 0 {name=CIN0 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1370 0 1 {name=l183 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 780 1430 0 1 {name=l184 sig_type=std_logic lab=OUTN}
T {Ci unit 1 of 5, a1 = b1 = 0.2} 810 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1400 0 0 {name=CIN1 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 1 {name=l185 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1040 1430 0 1 {name=l186 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1300 1400 0 0 {name=CIN2 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l187 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1300 1430 0 1 {name=l188 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1560 1400 0 0 {name=CIN3 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 1 {name=l189 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1560 1430 0 1 {name=l190 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1820 1400 0 0 {name=CIN4 model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l191 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1820 1430 0 1 {name=l192 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MINNN l=0.3u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l193 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} -20 1600 0 0 {name=l194 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1630 0 1 {name=l195 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 20 1600 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {L 0.3u lowest Ron at ss, 1.8k worst} 30 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1600 0 0 {name=MINNP l=0.3u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l197 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 240 1600 0 0 {name=l198 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 280 1630 0 1 {name=l199 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 280 1600 0 1 {name=l200 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MRPN l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l201 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 500 1600 0 0 {name=l202 sig_type=std_logic lab=P2NB}
C {lab_pin.sym} 540 1630 0 1 {name=l203 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 540 1600 0 1 {name=l204 sig_type=std_logic lab=VDDD}
T {500 ohm at 0.9 V, ss, in series with Cs in p2} 550 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MRNN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l205 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 760 1600 0 0 {name=l206 sig_type=std_logic lab=P2Y}
C {lab_pin.sym} 800 1630 0 1 {name=l207 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 800 1600 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {500 ohm at 0.3 V, ss} 810 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MTCNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l209 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1020 1600 0 0 {name=l210 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1060 1630 0 1 {name=l211 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1060 1600 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {top plate at VCMI, opens first} 1070 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=MTCNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l213 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1280 1600 0 0 {name=l214 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1320 1630 0 1 {name=l215 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1320 1600 0 1 {name=l216 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=MTSNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l217 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1540 1600 0 0 {name=l218 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1580 1630 0 1 {name=l219 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1580 1600 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {800 ohm at 0.3 V, ss; PMOS above 0.6 V} 1590 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1600 0 0 {name=MTSNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 1 {name=l221 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1800 1600 0 0 {name=l222 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1840 1630 0 1 {name=l223 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1840 1600 0 1 {name=l224 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CRN0 model=cap_cmim w=1.29u l=1.29u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l225 sig_type=std_logic lab=RTN0}
C {lab_pin.sym} 0 1830 0 1 {name=l226 sig_type=std_logic lab=RBN0}
T {Cr unit 2.5 fF, g = 0.0005 each} 30 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MRXN0N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 1 {name=l227 sig_type=std_logic lab=RBN0}
C {lab_pin.sym} 240 1800 0 0 {name=l228 sig_type=std_logic lab=P1}
C {lab_pin.sym} 280 1830 0 1 {name=l229 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 280 1800 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {samples x2} 290 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MRXN0P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l231 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 500 1800 0 0 {name=l232 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 540 1830 0 1 {name=l233 sig_type=std_logic lab=RBN0}
C {lab_pin.sym} 540 1800 0 1 {name=l234 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MRCN0N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l235 sig_type=std_logic lab=RBN0}
C {lab_pin.sym} 760 1800 0 0 {name=l236 sig_type=std_logic lab=P2}
C {lab_pin.sym} 800 1830 0 1 {name=l237 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 800 1800 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MRCN0P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l239 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1020 1800 0 0 {name=l240 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1060 1830 0 1 {name=l241 sig_type=std_logic lab=RBN0}
C {lab_pin.sym} 1060 1800 0 1 {name=l242 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MRTN0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 1 {name=l243 sig_type=std_logic lab=RTN0}
C {lab_pin.sym} 1280 1800 0 0 {name=l244 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1320 1830 0 1 {name=l245 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1320 1800 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MRTN0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l247 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1540 1800 0 0 {name=l248 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1580 1830 0 1 {name=l249 sig_type=std_logic lab=RTN0}
C {lab_pin.sym} 1580 1800 0 1 {name=l250 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1800 0 0 {name=MRSN0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 1 {name=l251 sig_type=std_logic lab=RTN0}
C {lab_pin.sym} 1800 1800 0 0 {name=l252 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1840 1830 0 1 {name=l253 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1840 1800 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {polarity crossed} 1850 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MRSN0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l255 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -20 2000 0 0 {name=l256 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 20 2030 0 1 {name=l257 sig_type=std_logic lab=RTN0}
C {lab_pin.sym} 20 2000 0 1 {name=l258 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 260 2000 0 0 {name=CRN1 model=cap_cmim w=1.29u l=1.29u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1970 0 1 {name=l259 sig_type=std_logic lab=RTN1}
C {lab_pin.sym} 260 2030 0 1 {name=l260 sig_type=std_logic lab=RBN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=MRXN1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l261 sig_type=std_logic lab=RBN1}
C {lab_pin.sym} 500 2000 0 0 {name=l262 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 540 2030 0 1 {name=l263 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 540 2000 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2000 0 0 {name=MRXN1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l265 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 760 2000 0 0 {name=l266 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 800 2030 0 1 {name=l267 sig_type=std_logic lab=RBN1}
C {lab_pin.sym} 800 2000 0 1 {name=l268 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=MRCN1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l269 sig_type=std_logic lab=RBN1}
C {lab_pin.sym} 1020 2000 0 0 {name=l270 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 1060 2030 0 1 {name=l271 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 2000 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=MRCN1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 1 {name=l273 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1280 2000 0 0 {name=l274 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 1320 2030 0 1 {name=l275 sig_type=std_logic lab=RBN1}
C {lab_pin.sym} 1320 2000 0 1 {name=l276 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=MRTN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 1 {name=l277 sig_type=std_logic lab=RTN1}
C {lab_pin.sym} 1540 2000 0 0 {name=l278 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 1580 2030 0 1 {name=l279 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1580 2000 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2000 0 0 {name=MRTN1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 1 {name=l281 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1800 2000 0 0 {name=l282 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 1840 2030 0 1 {name=l283 sig_type=std_logic lab=RTN1}
C {lab_pin.sym} 1840 2000 0 1 {name=l284 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MRSN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l285 sig_type=std_logic lab=RTN1}
C {lab_pin.sym} -20 2200 0 0 {name=l286 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 20 2230 0 1 {name=l287 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 20 2200 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2200 0 0 {name=MRSN1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 1 {name=l289 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 240 2200 0 0 {name=l290 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 280 2230 0 1 {name=l291 sig_type=std_logic lab=RTN1}
C {lab_pin.sym} 280 2200 0 1 {name=l292 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 520 2200 0 0 {name=CRN2 model=cap_cmim w=1.29u l=1.29u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l293 sig_type=std_logic lab=RTN2}
C {lab_pin.sym} 520 2230 0 1 {name=l294 sig_type=std_logic lab=RBN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2200 0 0 {name=MRXN2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l295 sig_type=std_logic lab=RBN2}
C {lab_pin.sym} 760 2200 0 0 {name=l296 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 800 2230 0 1 {name=l297 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 800 2200 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2200 0 0 {name=MRXN2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l299 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 1020 2200 0 0 {name=l300 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 1060 2230 0 1 {name=l301 sig_type=std_logic lab=RBN2}
C {lab_pin.sym} 1060 2200 0 1 {name=l302 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MRCN2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l303 sig_type=std_logic lab=RBN2}
C {lab_pin.sym} 1280 2200 0 0 {name=l304 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 1320 2230 0 1 {name=l305 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1320 2200 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2200 0 0 {name=MRCN2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 1 {name=l307 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1540 2200 0 0 {name=l308 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 1580 2230 0 1 {name=l309 sig_type=std_logic lab=RBN2}
C {lab_pin.sym} 1580 2200 0 1 {name=l310 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2200 0 0 {name=MRTN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 1 {name=l311 sig_type=std_logic lab=RTN2}
C {lab_pin.sym} 1800 2200 0 0 {name=l312 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 1840 2230 0 1 {name=l313 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1840 2200 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MRTN2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l315 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} -20 2400 0 0 {name=l316 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 20 2430 0 1 {name=l317 sig_type=std_logic lab=RTN2}
C {lab_pin.sym} 20 2400 0 1 {name=l318 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=MRSN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l319 sig_type=std_logic lab=RTN2}
C {lab_pin.sym} 240 2400 0 0 {name=l320 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 280 2430 0 1 {name=l321 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 280 2400 0 1 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MRSN2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l323 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 500 2400 0 0 {name=l324 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 540 2430 0 1 {name=l325 sig_type=std_logic lab=RTN2}
C {lab_pin.sym} 540 2400 0 1 {name=l326 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 780 2400 0 0 {name=CRN3 model=cap_cmim w=1.29u l=1.29u m=1 spiceprefix=X}
C {lab_pin.sym} 780 2370 0 1 {name=l327 sig_type=std_logic lab=RTN3}
C {lab_pin.sym} 780 2430 0 1 {name=l328 sig_type=std_logic lab=RBN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MRXN3N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l329 sig_type=std_logic lab=RBN3}
C {lab_pin.sym} 1020 2400 0 0 {name=l330 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 1060 2430 0 1 {name=l331 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 1060 2400 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2400 0 0 {name=MRXN3P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 1 {name=l333 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 1280 2400 0 0 {name=l334 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 1320 2430 0 1 {name=l335 sig_type=std_logic lab=RBN3}
C {lab_pin.sym} 1320 2400 0 1 {name=l336 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2400 0 0 {name=MRCN3N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 1 {name=l337 sig_type=std_logic lab=RBN3}
C {lab_pin.sym} 1540 2400 0 0 {name=l338 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 1580 2430 0 1 {name=l339 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 2400 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2400 0 0 {name=MRCN3P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2370 0 1 {name=l341 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1800 2400 0 0 {name=l342 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 1840 2430 0 1 {name=l343 sig_type=std_logic lab=RBN3}
C {lab_pin.sym} 1840 2400 0 1 {name=l344 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MRTN3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l345 sig_type=std_logic lab=RTN3}
C {lab_pin.sym} -20 2600 0 0 {name=l346 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 20 2630 0 1 {name=l347 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 2600 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2600 0 0 {name=MRTN3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 1 {name=l349 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 240 2600 0 0 {name=l350 sig_type=std_logic lab=P1MB}
C {lab_pin.sym} 280 2630 0 1 {name=l351 sig_type=std_logic lab=RTN3}
C {lab_pin.sym} 280 2600 0 1 {name=l352 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=MRSN3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l353 sig_type=std_logic lab=RTN3}
C {lab_pin.sym} 500 2600 0 0 {name=l354 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 540 2630 0 1 {name=l355 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 540 2600 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2600 0 0 {name=MRSN3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 1 {name=l357 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 760 2600 0 0 {name=l358 sig_type=std_logic lab=P2MB}
C {lab_pin.sym} 800 2630 0 1 {name=l359 sig_type=std_logic lab=RTN3}
C {lab_pin.sym} 800 2600 0 1 {name=l360 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MCIPS l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l361 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1020 2600 0 0 {name=l362 sig_type=std_logic lab=CHB}
C {lab_pin.sym} 1060 2630 0 1 {name=l363 sig_type=std_logic lab=AMPINN}
C {lab_pin.sym} 1060 2600 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {95 ohm at VCMI, ff: 8kTR is input noise} 1070 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=MCIPX l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l365 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1280 2600 0 0 {name=l366 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1320 2630 0 1 {name=l367 sig_type=std_logic lab=AMPINP}
C {lab_pin.sym} 1320 2600 0 1 {name=l368 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=MCOPSN l=0.3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 1 {name=l369 sig_type=std_logic lab=AMPOUTP}
C {lab_pin.sym} 1540 2600 0 0 {name=l370 sig_type=std_logic lab=CHB}
C {lab_pin.sym} 1580 2630 0 1 {name=l371 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 2600 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {L 0.3u lowest Ron mid-rail at ss; pole 5x p1 crossover} 1590 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2600 0 0 {name=MCOPSP l=0.3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2570 0 1 {name=l373 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1800 2600 0 0 {name=l374 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1840 2630 0 1 {name=l375 sig_type=std_logic lab=AMPOUTP}
C {lab_pin.sym} 1840 2600 0 1 {name=l376 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MCOPXN l=0.3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l377 sig_type=std_logic lab=AMPOUTP}
C {lab_pin.sym} -20 2800 0 0 {name=l378 sig_type=std_logic lab=CH}
C {lab_pin.sym} 20 2830 0 1 {name=l379 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 2800 0 1 {name=l380 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2800 0 0 {name=MCOPXP l=0.3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 1 {name=l381 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 2800 0 0 {name=l382 sig_type=std_logic lab=CHB}
C {lab_pin.sym} 280 2830 0 1 {name=l383 sig_type=std_logic lab=AMPOUTP}
C {lab_pin.sym} 280 2800 0 1 {name=l384 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2800 0 0 {name=MCINS l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 1 {name=l385 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 500 2800 0 0 {name=l386 sig_type=std_logic lab=CHB}
C {lab_pin.sym} 540 2830 0 1 {name=l387 sig_type=std_logic lab=AMPINP}
C {lab_pin.sym} 540 2800 0 1 {name=l388 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2800 0 0 {name=MCINX l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 1 {name=l389 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 760 2800 0 0 {name=l390 sig_type=std_logic lab=CH}
C {lab_pin.sym} 800 2830 0 1 {name=l391 sig_type=std_logic lab=AMPINN}
C {lab_pin.sym} 800 2800 0 1 {name=l392 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2800 0 0 {name=MCONSN l=0.3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 1 {name=l393 sig_type=std_logic lab=AMPOUTN}
C {lab_pin.sym} 1020 2800 0 0 {name=l394 sig_type=std_logic lab=CHB}
C {lab_pin.sym} 1060 2830 0 1 {name=l395 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1060 2800 0 1 {name=l396 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2800 0 0 {name=MCONSP l=0.3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 1 {name=l397 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1280 2800 0 0 {name=l398 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1320 2830 0 1 {name=l399 sig_type=std_logic lab=AMPOUTN}
C {lab_pin.sym} 1320 2800 0 1 {name=l400 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2800 0 0 {name=MCONXN l=0.3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 1 {name=l401 sig_type=std_logic lab=AMPOUTN}
C {lab_pin.sym} 1540 2800 0 0 {name=l402 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1580 2830 0 1 {name=l403 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 2800 0 1 {name=l404 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2800 0 0 {name=MCONXP l=0.3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2770 0 1 {name=l405 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1800 2800 0 0 {name=l406 sig_type=std_logic lab=CHB}
C {lab_pin.sym} 1840 2830 0 1 {name=l407 sig_type=std_logic lab=AMPOUTN}
C {lab_pin.sym} 1840 2800 0 1 {name=l408 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MZON l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l409 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 3000 0 0 {name=l410 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 3030 0 1 {name=l411 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 3000 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {clamps the OTA while its inputs are tied} 30 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3000 0 0 {name=MZOP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2970 0 1 {name=l413 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 3000 0 0 {name=l414 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 280 3030 0 1 {name=l415 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 3000 0 1 {name=l416 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3000 0 0 {name=MZSPN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 1 {name=l417 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 500 3000 0 0 {name=l418 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 3030 0 1 {name=l419 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 540 3000 0 1 {name=l420 sig_type=std_logic lab=VSS}
T {summing node to VCMI in reset} 550 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3000 0 0 {name=MZSPP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2970 0 1 {name=l421 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 760 3000 0 0 {name=l422 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 800 3030 0 1 {name=l423 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 800 3000 0 1 {name=l424 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=MZSNN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l425 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1020 3000 0 0 {name=l426 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1060 3030 0 1 {name=l427 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1060 3000 0 1 {name=l428 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3000 0 0 {name=MZSNP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2970 0 1 {name=l429 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1280 3000 0 0 {name=l430 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1320 3030 0 1 {name=l431 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1320 3000 0 1 {name=l432 sig_type=std_logic lab=VDDD}
