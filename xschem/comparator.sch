v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch   StrongARM latch with preset NAND SR latch
------------------------------------------------------------} 0 -500 0 0 0.5 0.5 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 -280 0 0 {name=p2 lab=INN}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=CLK}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=RST_N}
C {opin.sym} -500 -220 0 0 {name=p5 lab=Y}
C {opin.sym} -500 -200 0 0 {name=p6 lab=YB}
C {iopin.sym} -500 -180 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -500 -160 0 0 {name=p8 lab=VDDD}
C {iopin.sym} -500 -140 0 0 {name=p9 lab=VSS}
T {================================================
StrongARM latch
================================================} 0 -300 0 0 0.4 0.4 {}
T {Each latch output drives one inverter of the same size, to keep the load symmetric.} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 60 0 0 {name=MPRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 30 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 40 60 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 80 60 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {reset} 40 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 360 0 0 {name=MNIP l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 330 0 1 {name=l5 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 80 390 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 360 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 360 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {L=0.5u lowers VT for 0.6 V CM at ss, area for offset} 40 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 60 0 0 {name=MPRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 90 0 1 {name=l10 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 340 60 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 380 60 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {reset} 340 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 360 0 0 {name=MNIN l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l13 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 380 390 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 360 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 380 360 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matched to MNIP} 340 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 60 0 0 {name=MPLP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 30 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 90 0 1 {name=l18 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 640 60 0 0 {name=l19 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 680 60 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {area for offset} 640 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 360 0 0 {name=MNLP l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 330 0 1 {name=l21 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 680 390 0 1 {name=l22 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 640 360 0 0 {name=l23 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 680 360 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {area for offset} 640 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 60 0 0 {name=MPLN l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 90 0 1 {name=l26 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 940 60 0 0 {name=l27 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 980 60 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {area for offset} 940 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 360 0 0 {name=MNLN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 1 {name=l29 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 980 390 0 1 {name=l30 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 940 360 0 0 {name=l31 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 980 360 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {area for offset} 940 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=MPOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 90 0 1 {name=l34 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1240 60 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1280 60 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {reset} 1240 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 360 0 0 {name=MNT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 330 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 390 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 360 0 0 {name=l39 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1280 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {tail switch} 1240 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 60 0 0 {name=MPON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 90 0 1 {name=l42 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1540 60 0 0 {name=l43 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1580 60 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {reset} 1540 110 0 0 0.15 0.15 {}
T {================================================
Output buffers and preset
================================================} 0 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1060 0 0 {name=MPBP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1030 0 1 {name=l45 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 1090 0 1 {name=l46 sig_type=std_logic lab=set}
C {lab_pin.sym} 40 1060 0 0 {name=l47 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 80 1060 0 1 {name=l48 sig_type=std_logic lab=VDDD}
T {equal load on both sides} 40 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1360 0 0 {name=MNBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1330 0 1 {name=l49 sig_type=std_logic lab=set}
C {lab_pin.sym} 80 1390 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 1360 0 0 {name=l51 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 80 1360 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {equal load on both sides} 40 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1060 0 0 {name=MPBN l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 1 {name=l53 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 380 1090 0 1 {name=l54 sig_type=std_logic lab=reset}
C {lab_pin.sym} 340 1060 0 0 {name=l55 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 380 1060 0 1 {name=l56 sig_type=std_logic lab=VDDD}
T {equal load on both sides} 340 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1360 0 0 {name=MNBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1330 0 1 {name=l57 sig_type=std_logic lab=reset}
C {lab_pin.sym} 380 1390 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1360 0 0 {name=l59 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 380 1360 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {equal load on both sides} 340 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1060 0 0 {name=MPPR l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1030 0 1 {name=l61 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 680 1090 0 1 {name=l62 sig_type=std_logic lab=preset}
C {lab_pin.sym} 640 1060 0 0 {name=l63 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 680 1060 0 1 {name=l64 sig_type=std_logic lab=VDDD}
T {preset} 640 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1360 0 0 {name=MNPR l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1330 0 1 {name=l65 sig_type=std_logic lab=preset}
C {lab_pin.sym} 680 1390 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1360 0 0 {name=l67 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 680 1360 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {preset} 640 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1060 0 0 {name=MPSGA l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1030 0 1 {name=l69 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 980 1090 0 1 {name=l70 sig_type=std_logic lab=set_n_stack}
C {lab_pin.sym} 940 1060 0 0 {name=l71 sig_type=std_logic lab=set}
C {lab_pin.sym} 980 1060 0 1 {name=l72 sig_type=std_logic lab=VDDD}
T {RST_N low sets Y} 940 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1060 0 0 {name=MPSGB l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 1 {name=l73 sig_type=std_logic lab=set_n_stack}
C {lab_pin.sym} 1280 1090 0 1 {name=l74 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1240 1060 0 0 {name=l75 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1280 1060 0 1 {name=l76 sig_type=std_logic lab=VDDD}
T {RST_N low sets Y} 1240 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1360 0 0 {name=MNSGA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1330 0 1 {name=l77 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 980 1390 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1360 0 0 {name=l79 sig_type=std_logic lab=set}
C {lab_pin.sym} 980 1360 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {RST_N low sets Y} 940 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1360 0 0 {name=MNSGB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=l81 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1280 1390 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1360 0 0 {name=l83 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1280 1360 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {RST_N low sets Y} 1240 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1060 0 0 {name=MPRGA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 1 {name=l85 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1580 1090 0 1 {name=l86 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1540 1060 0 0 {name=l87 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1580 1060 0 1 {name=l88 sig_type=std_logic lab=VDDD}
T {RST_N low holds off reset} 1540 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1060 0 0 {name=MPRGB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1030 0 1 {name=l89 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1880 1090 0 1 {name=l90 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1840 1060 0 0 {name=l91 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1880 1060 0 1 {name=l92 sig_type=std_logic lab=VDDD}
T {RST_N low holds off reset} 1840 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1360 0 0 {name=MNRGA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1330 0 1 {name=l93 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1580 1390 0 1 {name=l94 sig_type=std_logic lab=reset_n_stack}
C {lab_pin.sym} 1540 1360 0 0 {name=l95 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1580 1360 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {RST_N low holds off reset} 1540 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1360 0 0 {name=MNRGB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1330 0 1 {name=l97 sig_type=std_logic lab=reset_n_stack}
C {lab_pin.sym} 1880 1390 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1360 0 0 {name=l99 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1880 1360 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {RST_N low holds off reset} 1840 1410 0 0 0.15 0.15 {}
T {================================================
SR latch
================================================} 0 1760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2060 0 0 {name=MPSETQA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2030 0 1 {name=l101 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 2090 0 1 {name=l102 sig_type=std_logic lab=Y}
C {lab_pin.sym} 40 2060 0 0 {name=l103 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 80 2060 0 1 {name=l104 sig_type=std_logic lab=VDDD}
T {drives clkgen and 20 fF} 40 2110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2060 0 0 {name=MPSETQB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2030 0 1 {name=l105 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 380 2090 0 1 {name=l106 sig_type=std_logic lab=Y}
C {lab_pin.sym} 340 2060 0 0 {name=l107 sig_type=std_logic lab=YB}
C {lab_pin.sym} 380 2060 0 1 {name=l108 sig_type=std_logic lab=VDDD}
T {drives clkgen and 20 fF} 340 2110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2360 0 0 {name=MNSETQA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2330 0 1 {name=l109 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 2390 0 1 {name=l110 sig_type=std_logic lab=y_stack}
C {lab_pin.sym} 40 2360 0 0 {name=l111 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 80 2360 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {drives clkgen and 20 fF} 40 2410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2360 0 0 {name=MNSETQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2330 0 1 {name=l113 sig_type=std_logic lab=y_stack}
C {lab_pin.sym} 380 2390 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2360 0 0 {name=l115 sig_type=std_logic lab=YB}
C {lab_pin.sym} 380 2360 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {drives clkgen and 20 fF} 340 2410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2060 0 0 {name=MPRSTQA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2030 0 1 {name=l117 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 680 2090 0 1 {name=l118 sig_type=std_logic lab=YB}
C {lab_pin.sym} 640 2060 0 0 {name=l119 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 680 2060 0 1 {name=l120 sig_type=std_logic lab=VDDD}
T {drives clkgen and 20 fF} 640 2110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2060 0 0 {name=MPRSTQB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2030 0 1 {name=l121 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 980 2090 0 1 {name=l122 sig_type=std_logic lab=YB}
C {lab_pin.sym} 940 2060 0 0 {name=l123 sig_type=std_logic lab=Y}
C {lab_pin.sym} 980 2060 0 1 {name=l124 sig_type=std_logic lab=VDDD}
T {drives clkgen and 20 fF} 940 2110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2360 0 0 {name=MNRSTQA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2330 0 1 {name=l125 sig_type=std_logic lab=YB}
C {lab_pin.sym} 680 2390 0 1 {name=l126 sig_type=std_logic lab=yb_stack}
C {lab_pin.sym} 640 2360 0 0 {name=l127 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 680 2360 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {drives clkgen and 20 fF} 640 2410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2360 0 0 {name=MNRSTQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2330 0 1 {name=l129 sig_type=std_logic lab=yb_stack}
C {lab_pin.sym} 980 2390 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2360 0 0 {name=l131 sig_type=std_logic lab=Y}
C {lab_pin.sym} 980 2360 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {drives clkgen and 20 fF} 940 2410 0 0 0.15 0.15 {}
T {================================================
Wire loads
================================================} 0 2760 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 60 3060 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 60 3030 0 1 {name=l133 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 60 3090 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 3060 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 3030 0 1 {name=l135 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 260 3090 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 3060 0 0 {name=CW3 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 460 3030 0 1 {name=l137 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 460 3090 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 3060 0 0 {name=CW4 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 660 3030 0 1 {name=l139 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 660 3090 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 3060 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 860 3030 0 1 {name=l141 sig_type=std_logic lab=preset}
C {lab_pin.sym} 860 3090 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1060 3060 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1060 3030 0 1 {name=l143 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1060 3090 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 3060 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 3030 0 1 {name=l145 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1260 3090 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1460 3060 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1460 3030 0 1 {name=l147 sig_type=std_logic lab=reset_n_stack}
C {lab_pin.sym} 1460 3090 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1660 3060 0 0 {name=CW9 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1660 3030 0 1 {name=l149 sig_type=std_logic lab=set}
C {lab_pin.sym} 1660 3090 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1860 3060 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1860 3030 0 1 {name=l151 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1860 3090 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2060 3060 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2060 3030 0 1 {name=l153 sig_type=std_logic lab=set_n_stack}
C {lab_pin.sym} 2060 3090 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2260 3060 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2260 3030 0 1 {name=l155 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2260 3090 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2460 3060 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2460 3030 0 1 {name=l157 sig_type=std_logic lab=y_stack}
C {lab_pin.sym} 2460 3090 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2660 3060 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2660 3030 0 1 {name=l159 sig_type=std_logic lab=yb_stack}
C {lab_pin.sym} 2660 3090 0 1 {name=l160 sig_type=std_logic lab=VSS}
