v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=IN_P}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=IN_N}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=MC}
C {opin.sym} -200 -280 0 0 {name=p7 lab=CLKO}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=IB}
T {Junction areas of every MOS come from the kit subcircuit (as, ad, ps, pd computed from w and ng).} 200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {unit 2u/0.5u, small drain area on the tails} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=5}
C {lab_pin.sym} 540 170 0 1 {name=l5 lab=CKT_P}
C {lab_pin.sym} 500 200 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 540 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l8 lab=VSS}
T {5 units: 0.1 mA follower} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=5}
C {lab_pin.sym} 860 170 0 1 {name=l9 lab=CKT_N}
C {lab_pin.sym} 820 200 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 860 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 200 0 1 {name=l12 lab=VSS}
T {5 units: 0.1 mA follower} 780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 200 0 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=8}
C {lab_pin.sym} 1180 170 0 1 {name=l13 lab=TA1}
C {lab_pin.sym} 1140 200 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1180 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1180 200 0 1 {name=l16 lab=VSS}
T {8 units: 0.16 mA latch tail} 1100 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 200 0 0 {name=M5 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=8}
C {lab_pin.sym} 1500 170 0 1 {name=l17 lab=TA2}
C {lab_pin.sym} 1460 200 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 1500 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1500 200 0 1 {name=l20 lab=VSS}
T {8 units: 0.16 mA latch tail} 1420 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=M6 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=8}
C {lab_pin.sym} 1820 170 0 1 {name=l21 lab=TB1}
C {lab_pin.sym} 1780 200 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 1820 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l24 lab=VSS}
T {8 units: 0.16 mA latch tail} 1740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 440 0 0 {name=M7 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=8}
C {lab_pin.sym} 220 410 0 1 {name=l25 lab=TB2}
C {lab_pin.sym} 180 440 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 220 470 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 440 0 1 {name=l28 lab=VSS}
T {8 units: 0.16 mA latch tail} 140 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=M8 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=3}
C {lab_pin.sym} 540 410 0 1 {name=l29 lab=VREF}
C {lab_pin.sym} 500 440 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 540 470 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 540 440 0 1 {name=l32 lab=VSS}
T {3 units: 60 uA into the reference load} 460 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 440 0 0 {name=M9 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=5}
C {lab_pin.sym} 860 410 0 1 {name=l33 lab=LST_P}
C {lab_pin.sym} 820 440 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 860 470 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 860 440 0 1 {name=l36 lab=VSS}
T {5 units: 0.1 mA, sets the fall slew into the comparator gates} 780 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 440 0 0 {name=M10 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=5}
C {lab_pin.sym} 1180 410 0 1 {name=l37 lab=LST_N}
C {lab_pin.sym} 1140 440 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 1180 470 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1180 440 0 1 {name=l40 lab=VSS}
T {5 units: 0.1 mA level shift} 1100 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 440 0 0 {name=M11 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1500 410 0 1 {name=l41 lab=PB}
C {lab_pin.sym} 1460 440 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 1500 470 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1500 440 0 1 {name=l44 lab=VSS}
T {1 unit: 20 uA into the PMOS mirror} 1420 485 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 440 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 410 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1780 440 0 0 {name=l46 lab=IN_P}
C {lab_pin.sym} 1820 470 0 1 {name=l47 lab=CKT_P}
C {lab_pin.sym} 1820 440 0 1 {name=l48 lab=VSS}
T {shifts clock one Vbe down} 1740 485 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 680 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 650 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 180 680 0 0 {name=l50 lab=IN_N}
C {lab_pin.sym} 220 710 0 1 {name=l51 lab=CKT_N}
C {lab_pin.sym} 220 680 0 1 {name=l52 lab=VSS}
T {Nx=4: CKT_N sits Vt ln4 above CKT_P when the input is balanced, so the operating point finds the latches in one clock phase} 140 725 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 680 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 650 0 1 {name=l53 lab=AMT}
C {lab_pin.sym} 500 680 0 0 {name=l54 lab=CKT_N}
C {lab_pin.sym} 540 710 0 1 {name=l55 lab=TA1}
C {lab_pin.sym} 540 680 0 1 {name=l56 lab=VSS}
T {clock pair, Nx=1 is ample at 0.16 mA} 460 725 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 680 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 650 0 1 {name=l57 lab=AMH}
C {lab_pin.sym} 820 680 0 0 {name=l58 lab=CKT_P}
C {lab_pin.sym} 860 710 0 1 {name=l59 lab=TA1}
C {lab_pin.sym} 860 680 0 1 {name=l60 lab=VSS}
T {clock pair, Nx=1 is ample at 0.16 mA} 780 725 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 680 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 650 0 1 {name=l61 lab=DA_P}
C {lab_pin.sym} 1140 680 0 0 {name=l62 lab=QA_P}
C {lab_pin.sym} 1180 710 0 1 {name=l63 lab=AMT}
C {lab_pin.sym} 1180 680 0 1 {name=l64 lab=VSS}
T {NOR input, single-ended against VREF} 1100 725 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 680 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 650 0 1 {name=l65 lab=DA_P}
C {lab_pin.sym} 1460 680 0 0 {name=l66 lab=QB_P}
C {lab_pin.sym} 1500 710 0 1 {name=l67 lab=AMT}
C {lab_pin.sym} 1500 680 0 1 {name=l68 lab=VSS}
T {NOR input} 1420 725 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 680 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 650 0 1 {name=l69 lab=DA_N}
C {lab_pin.sym} 1780 680 0 0 {name=l70 lab=VREF}
C {lab_pin.sym} 1820 710 0 1 {name=l71 lab=AMT}
C {lab_pin.sym} 1820 680 0 1 {name=l72 lab=VSS}
T {NOR reference side} 1740 725 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 920 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 890 0 1 {name=l73 lab=DA_P}
C {lab_pin.sym} 180 920 0 0 {name=l74 lab=DA_N}
C {lab_pin.sym} 220 950 0 1 {name=l75 lab=AMH}
C {lab_pin.sym} 220 920 0 1 {name=l76 lab=VSS}
T {hold pair, Nx=1} 140 965 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 920 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 890 0 1 {name=l77 lab=DA_N}
C {lab_pin.sym} 500 920 0 0 {name=l78 lab=DA_P}
C {lab_pin.sym} 540 950 0 1 {name=l79 lab=AMH}
C {lab_pin.sym} 540 920 0 1 {name=l80 lab=VSS}
T {hold pair, Nx=1} 460 965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 920 0 0 {name=R1 w=1u l=7.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 890 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 840 950 0 0 {name=l82 lab=DA_P}
T {2 kohm: 0.32 V swing at 0.16 mA} 780 965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 920 0 0 {name=R2 w=1u l=7.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 890 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 1160 950 0 0 {name=l84 lab=DA_N}
T {2 kohm} 1100 965 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 920 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 890 0 1 {name=l85 lab=AST}
C {lab_pin.sym} 1460 920 0 0 {name=l86 lab=CKT_P}
C {lab_pin.sym} 1500 950 0 1 {name=l87 lab=TA2}
C {lab_pin.sym} 1500 920 0 1 {name=l88 lab=VSS}
T {clock pair, Nx=1 is ample at 0.16 mA} 1420 965 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 920 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 890 0 1 {name=l89 lab=ASH}
C {lab_pin.sym} 1780 920 0 0 {name=l90 lab=CKT_N}
C {lab_pin.sym} 1820 950 0 1 {name=l91 lab=TA2}
C {lab_pin.sym} 1820 920 0 1 {name=l92 lab=VSS}
T {clock pair, Nx=1 is ample at 0.16 mA} 1740 965 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1160 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1130 0 1 {name=l93 lab=QA_N}
C {lab_pin.sym} 180 1160 0 0 {name=l94 lab=DA_P}
C {lab_pin.sym} 220 1190 0 1 {name=l95 lab=AST}
C {lab_pin.sym} 220 1160 0 1 {name=l96 lab=VSS}
T {track pair, Nx=1} 140 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 1160 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1130 0 1 {name=l97 lab=QA_P}
C {lab_pin.sym} 500 1160 0 0 {name=l98 lab=DA_N}
C {lab_pin.sym} 540 1190 0 1 {name=l99 lab=AST}
C {lab_pin.sym} 540 1160 0 1 {name=l100 lab=VSS}
T {track pair, Nx=1} 460 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1160 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1130 0 1 {name=l101 lab=QA_N}
C {lab_pin.sym} 820 1160 0 0 {name=l102 lab=QA_P}
C {lab_pin.sym} 860 1190 0 1 {name=l103 lab=ASH}
C {lab_pin.sym} 860 1160 0 1 {name=l104 lab=VSS}
T {hold pair, Nx=1} 780 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 1160 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 1130 0 1 {name=l105 lab=QA_P}
C {lab_pin.sym} 1140 1160 0 0 {name=l106 lab=QA_N}
C {lab_pin.sym} 1180 1190 0 1 {name=l107 lab=ASH}
C {lab_pin.sym} 1180 1160 0 1 {name=l108 lab=VSS}
T {hold pair, Nx=1} 1100 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 1160 0 0 {name=R3 w=1u l=7.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1130 0 0 {name=l109 lab=VDDA}
C {lab_pin.sym} 1480 1190 0 0 {name=l110 lab=QA_P}
T {2 kohm} 1420 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1160 0 0 {name=R4 w=1u l=7.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1130 0 0 {name=l111 lab=VDDA}
C {lab_pin.sym} 1800 1190 0 0 {name=l112 lab=QA_N}
T {2 kohm} 1740 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1400 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1370 0 1 {name=l113 lab=BMT}
C {lab_pin.sym} 180 1400 0 0 {name=l114 lab=CKT_N}
C {lab_pin.sym} 220 1430 0 1 {name=l115 lab=TB1}
C {lab_pin.sym} 220 1400 0 1 {name=l116 lab=VSS}
T {clock pair, Nx=1 is ample at 0.16 mA} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 1400 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1370 0 1 {name=l117 lab=BMH}
C {lab_pin.sym} 500 1400 0 0 {name=l118 lab=CKT_P}
C {lab_pin.sym} 540 1430 0 1 {name=l119 lab=TB1}
C {lab_pin.sym} 540 1400 0 1 {name=l120 lab=VSS}
T {clock pair, Nx=1 is ample at 0.16 mA} 460 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1400 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1370 0 1 {name=l121 lab=DB_P}
C {lab_pin.sym} 820 1400 0 0 {name=l122 lab=QA_N}
C {lab_pin.sym} 860 1430 0 1 {name=l123 lab=BMT}
C {lab_pin.sym} 860 1400 0 1 {name=l124 lab=VSS}
T {NOR of inverted inputs gives QA AND MC} 780 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 1400 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 1370 0 1 {name=l125 lab=DB_P}
C {lab_pin.sym} 1140 1400 0 0 {name=l126 lab=MCX}
C {lab_pin.sym} 1180 1430 0 1 {name=l127 lab=BMT}
C {lab_pin.sym} 1180 1400 0 1 {name=l128 lab=VSS}
T {modulus input, CML level} 1100 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 1400 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 1370 0 1 {name=l129 lab=DB_N}
C {lab_pin.sym} 1460 1400 0 0 {name=l130 lab=VREF}
C {lab_pin.sym} 1500 1430 0 1 {name=l131 lab=BMT}
C {lab_pin.sym} 1500 1400 0 1 {name=l132 lab=VSS}
T {reference side} 1420 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1400 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1370 0 1 {name=l133 lab=DB_P}
C {lab_pin.sym} 1780 1400 0 0 {name=l134 lab=DB_N}
C {lab_pin.sym} 1820 1430 0 1 {name=l135 lab=BMH}
C {lab_pin.sym} 1820 1400 0 1 {name=l136 lab=VSS}
T {hold pair, Nx=1} 1740 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1640 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1610 0 1 {name=l137 lab=DB_N}
C {lab_pin.sym} 180 1640 0 0 {name=l138 lab=DB_P}
C {lab_pin.sym} 220 1670 0 1 {name=l139 lab=BMH}
C {lab_pin.sym} 220 1640 0 1 {name=l140 lab=VSS}
T {hold pair, Nx=1} 140 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1640 0 0 {name=R5 w=1u l=7.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1610 0 0 {name=l141 lab=VDDA}
C {lab_pin.sym} 520 1670 0 0 {name=l142 lab=DB_P}
T {2 kohm} 460 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1640 0 0 {name=R6 w=1u l=7.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1610 0 0 {name=l143 lab=VDDA}
C {lab_pin.sym} 840 1670 0 0 {name=l144 lab=DB_N}
T {2 kohm} 780 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 1640 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 1610 0 1 {name=l145 lab=BST}
C {lab_pin.sym} 1140 1640 0 0 {name=l146 lab=CKT_P}
C {lab_pin.sym} 1180 1670 0 1 {name=l147 lab=TB2}
C {lab_pin.sym} 1180 1640 0 1 {name=l148 lab=VSS}
T {clock pair, Nx=1 is ample at 0.16 mA} 1100 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 1640 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 1610 0 1 {name=l149 lab=BSH}
C {lab_pin.sym} 1460 1640 0 0 {name=l150 lab=CKT_N}
C {lab_pin.sym} 1500 1670 0 1 {name=l151 lab=TB2}
C {lab_pin.sym} 1500 1640 0 1 {name=l152 lab=VSS}
T {clock pair, Nx=1 is ample at 0.16 mA} 1420 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1640 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1610 0 1 {name=l153 lab=QB_N}
C {lab_pin.sym} 1780 1640 0 0 {name=l154 lab=DB_P}
C {lab_pin.sym} 1820 1670 0 1 {name=l155 lab=BST}
C {lab_pin.sym} 1820 1640 0 1 {name=l156 lab=VSS}
T {track pair, Nx=1} 1740 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1880 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1850 0 1 {name=l157 lab=QB_P}
C {lab_pin.sym} 180 1880 0 0 {name=l158 lab=DB_N}
C {lab_pin.sym} 220 1910 0 1 {name=l159 lab=BST}
C {lab_pin.sym} 220 1880 0 1 {name=l160 lab=VSS}
T {track pair, Nx=1} 140 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 1880 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1850 0 1 {name=l161 lab=QB_N}
C {lab_pin.sym} 500 1880 0 0 {name=l162 lab=QB_P}
C {lab_pin.sym} 540 1910 0 1 {name=l163 lab=BSH}
C {lab_pin.sym} 540 1880 0 1 {name=l164 lab=VSS}
T {hold pair, Nx=1} 460 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1880 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1850 0 1 {name=l165 lab=QB_P}
C {lab_pin.sym} 820 1880 0 0 {name=l166 lab=QB_N}
C {lab_pin.sym} 860 1910 0 1 {name=l167 lab=BSH}
C {lab_pin.sym} 860 1880 0 1 {name=l168 lab=VSS}
T {hold pair, Nx=1} 780 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 1880 0 0 {name=R7 w=1u l=7.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1850 0 0 {name=l169 lab=VDDA}
C {lab_pin.sym} 1160 1910 0 0 {name=l170 lab=QB_P}
T {2 kohm} 1100 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 1880 0 0 {name=R8 w=1u l=7.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1850 0 0 {name=l171 lab=VDDA}
C {lab_pin.sym} 1480 1910 0 0 {name=l172 lab=QB_N}
T {2 kohm} 1420 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1880 0 0 {name=R9 w=1u l=9.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1850 0 0 {name=l173 lab=VDDA}
C {lab_pin.sym} 1800 1910 0 0 {name=l174 lab=VREF}
T {2.6 kohm at 60 uA: half the latch swing} 1740 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2120 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2090 0 0 {name=l175 lab=VDDA}
C {lab_pin.sym} 200 2150 0 0 {name=l176 lab=VREF}
T {about 0.1 pF: holds VREF against emitter kick} 140 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2120 0 0 {name=R10 w=1u l=7.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2090 0 0 {name=l177 lab=VDDA}
C {lab_pin.sym} 520 2150 0 0 {name=l178 lab=MCX}
T {2 kohm at 0.16 mA: latch swing, fast MCX edge} 460 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2120 0 0 {name=M12 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=8}
C {lab_pin.sym} 860 2090 0 1 {name=l179 lab=MCX}
C {lab_pin.sym} 820 2120 0 0 {name=l180 lab=IB}
C {lab_pin.sym} 860 2150 0 1 {name=l181 lab=MCS}
C {lab_pin.sym} 860 2120 0 1 {name=l182 lab=VSS}
T {8 units: 0.16 mA switched by MC} 780 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2120 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1180 2090 0 1 {name=l183 lab=MCS}
C {lab_pin.sym} 1140 2120 0 0 {name=l184 lab=MC}
C {lab_pin.sym} 1180 2150 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1180 2120 0 1 {name=l186 lab=VSS}
T {switch at ground, full 1.2 V drive} 1100 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 2120 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 2090 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 1460 2120 0 0 {name=l188 lab=QA_P}
C {lab_pin.sym} 1500 2150 0 1 {name=l189 lab=LSE_P}
C {lab_pin.sym} 1500 2120 0 1 {name=l190 lab=VSS}
T {follower, Nx=1} 1420 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 2120 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 2090 0 1 {name=l191 lab=VDDA}
C {lab_pin.sym} 1780 2120 0 0 {name=l192 lab=QA_N}
C {lab_pin.sym} 1820 2150 0 1 {name=l193 lab=LSE_N}
C {lab_pin.sym} 1820 2120 0 1 {name=l194 lab=VSS}
T {follower, Nx=1} 1740 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 2360 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 2330 0 1 {name=l195 lab=LSE_P}
C {lab_pin.sym} 180 2360 0 0 {name=l196 lab=LSE_P}
C {lab_pin.sym} 220 2390 0 1 {name=l197 lab=LST_P}
C {lab_pin.sym} 220 2360 0 1 {name=l198 lab=VSS}
T {diode, second Vbe of shift} 140 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 2360 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 2330 0 1 {name=l199 lab=LSE_N}
C {lab_pin.sym} 500 2360 0 0 {name=l200 lab=LSE_N}
C {lab_pin.sym} 540 2390 0 1 {name=l201 lab=LST_N}
C {lab_pin.sym} 540 2360 0 1 {name=l202 lab=VSS}
T {diode, second Vbe of shift} 460 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2360 0 0 {name=M14 model=sg13_hv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 2330 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 820 2360 0 0 {name=l204 lab=PB}
C {lab_pin.sym} 860 2390 0 1 {name=l205 lab=PB}
C {lab_pin.sym} 860 2360 0 1 {name=l206 lab=VDDA}
T {PMOS mirror diode, 20 uA} 780 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 2360 0 0 {name=M15 model=sg13_hv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=10}
C {lab_pin.sym} 1180 2330 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 1140 2360 0 0 {name=l208 lab=PB}
C {lab_pin.sym} 1180 2390 0 1 {name=l209 lab=PT}
C {lab_pin.sym} 1180 2360 0 1 {name=l210 lab=VDDA}
T {10 units: 0.2 mA comparator tail} 1100 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2360 0 0 {name=M16 model=sg13_hv_pmos spiceprefix=X w=16u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1500 2330 0 1 {name=l211 lab=PT}
C {lab_pin.sym} 1460 2360 0 0 {name=l212 lab=LST_P}
C {lab_pin.sym} 1500 2390 0 1 {name=l213 lab=NA}
C {lab_pin.sym} 1500 2360 0 1 {name=l214 lab=PT}
T {input pair, wide so the 0.32 V input steers most of the tail} 1420 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2360 0 0 {name=M17 model=sg13_hv_pmos spiceprefix=X w=16u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1820 2330 0 1 {name=l215 lab=PT}
C {lab_pin.sym} 1780 2360 0 0 {name=l216 lab=LST_N}
C {lab_pin.sym} 1820 2390 0 1 {name=l217 lab=NB}
C {lab_pin.sym} 1820 2360 0 1 {name=l218 lab=PT}
T {input pair} 1740 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 2570 0 1 {name=l219 lab=NA}
C {lab_pin.sym} 180 2600 0 0 {name=l220 lab=NA}
C {lab_pin.sym} 220 2630 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 220 2600 0 1 {name=l222 lab=VSS}
T {diode} 140 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 540 2570 0 1 {name=l223 lab=NB}
C {lab_pin.sym} 500 2600 0 0 {name=l224 lab=NB}
C {lab_pin.sym} 540 2630 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 540 2600 0 1 {name=l226 lab=VSS}
T {diode} 460 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=M20 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=2}
C {lab_pin.sym} 860 2570 0 1 {name=l227 lab=X}
C {lab_pin.sym} 820 2600 0 0 {name=l228 lab=NA}
C {lab_pin.sym} 860 2630 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 860 2600 0 1 {name=l230 lab=VSS}
T {1:2, fast edge on X} 780 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2600 0 0 {name=M21 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1180 2570 0 1 {name=l231 lab=PD}
C {lab_pin.sym} 1140 2600 0 0 {name=l232 lab=NB}
C {lab_pin.sym} 1180 2630 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 1180 2600 0 1 {name=l234 lab=VSS}
T {NB copy into the VDDD mirror} 1100 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2600 0 0 {name=M22 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1500 2570 0 1 {name=l235 lab=VDDD}
C {lab_pin.sym} 1460 2600 0 0 {name=l236 lab=PD}
C {lab_pin.sym} 1500 2630 0 1 {name=l237 lab=PD}
C {lab_pin.sym} 1500 2600 0 1 {name=l238 lab=VDDD}
T {diode at VDDD} 1420 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=M23 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=2}
C {lab_pin.sym} 1820 2570 0 1 {name=l239 lab=VDDD}
C {lab_pin.sym} 1780 2600 0 0 {name=l240 lab=PD}
C {lab_pin.sym} 1820 2630 0 1 {name=l241 lab=X}
C {lab_pin.sym} 1820 2600 0 1 {name=l242 lab=VDDD}
T {1:2, fast edge on X} 1740 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2840 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 2810 0 1 {name=l243 lab=CLKO}
C {lab_pin.sym} 180 2840 0 0 {name=l244 lab=X}
C {lab_pin.sym} 220 2870 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 220 2840 0 1 {name=l246 lab=VSS}
T {weak pull-down, CLKO rises early} 140 2885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2840 0 0 {name=M25 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 540 2810 0 1 {name=l247 lab=VDDD}
C {lab_pin.sym} 500 2840 0 0 {name=l248 lab=X}
C {lab_pin.sym} 540 2870 0 1 {name=l249 lab=CLKO}
C {lab_pin.sym} 540 2840 0 1 {name=l250 lab=VDDD}
T {strong pull-up for the rising edge the counter uses} 460 2885 0 0 0.2 0.2 {}
C {capa.sym} 840 2840 0 0 {name=C2 m=1 value=4f}
C {lab_pin.sym} 840 2810 0 0 {name=l251 lab=CKT_P}
C {lab_pin.sym} 840 2870 0 0 {name=l252 lab=VSS}
T {wire estimate} 780 2885 0 0 0.2 0.2 {}
C {capa.sym} 1160 2840 0 0 {name=C3 m=1 value=4f}
C {lab_pin.sym} 1160 2810 0 0 {name=l253 lab=CKT_N}
C {lab_pin.sym} 1160 2870 0 0 {name=l254 lab=VSS}
T {wire estimate} 1100 2885 0 0 0.2 0.2 {}
C {capa.sym} 1480 2840 0 0 {name=C4 m=1 value=4f}
C {lab_pin.sym} 1480 2810 0 0 {name=l255 lab=DA_P}
C {lab_pin.sym} 1480 2870 0 0 {name=l256 lab=VSS}
T {wire estimate} 1420 2885 0 0 0.2 0.2 {}
C {capa.sym} 1800 2840 0 0 {name=C5 m=1 value=4f}
C {lab_pin.sym} 1800 2810 0 0 {name=l257 lab=DA_N}
C {lab_pin.sym} 1800 2870 0 0 {name=l258 lab=VSS}
T {wire estimate} 1740 2885 0 0 0.2 0.2 {}
C {capa.sym} 200 3080 0 0 {name=C6 m=1 value=4f}
C {lab_pin.sym} 200 3050 0 0 {name=l259 lab=QA_P}
C {lab_pin.sym} 200 3110 0 0 {name=l260 lab=VSS}
T {wire estimate} 140 3125 0 0 0.2 0.2 {}
C {capa.sym} 520 3080 0 0 {name=C7 m=1 value=4f}
C {lab_pin.sym} 520 3050 0 0 {name=l261 lab=QA_N}
C {lab_pin.sym} 520 3110 0 0 {name=l262 lab=VSS}
T {wire estimate} 460 3125 0 0 0.2 0.2 {}
C {capa.sym} 840 3080 0 0 {name=C8 m=1 value=4f}
C {lab_pin.sym} 840 3050 0 0 {name=l263 lab=DB_P}
C {lab_pin.sym} 840 3110 0 0 {name=l264 lab=VSS}
T {wire estimate} 780 3125 0 0 0.2 0.2 {}
C {capa.sym} 1160 3080 0 0 {name=C9 m=1 value=4f}
C {lab_pin.sym} 1160 3050 0 0 {name=l265 lab=DB_N}
C {lab_pin.sym} 1160 3110 0 0 {name=l266 lab=VSS}
T {wire estimate} 1100 3125 0 0 0.2 0.2 {}
C {capa.sym} 1480 3080 0 0 {name=C10 m=1 value=4f}
C {lab_pin.sym} 1480 3050 0 0 {name=l267 lab=QB_P}
C {lab_pin.sym} 1480 3110 0 0 {name=l268 lab=VSS}
T {wire estimate} 1420 3125 0 0 0.2 0.2 {}
C {capa.sym} 1800 3080 0 0 {name=C11 m=1 value=4f}
C {lab_pin.sym} 1800 3050 0 0 {name=l269 lab=QB_N}
C {lab_pin.sym} 1800 3110 0 0 {name=l270 lab=VSS}
T {wire estimate} 1740 3125 0 0 0.2 0.2 {}
C {capa.sym} 200 3320 0 0 {name=C12 m=1 value=4f}
C {lab_pin.sym} 200 3290 0 0 {name=l271 lab=MCX}
C {lab_pin.sym} 200 3350 0 0 {name=l272 lab=VSS}
T {wire estimate} 140 3365 0 0 0.2 0.2 {}
C {capa.sym} 520 3320 0 0 {name=C13 m=1 value=4f}
C {lab_pin.sym} 520 3290 0 0 {name=l273 lab=X}
C {lab_pin.sym} 520 3350 0 0 {name=l274 lab=VSS}
T {wire estimate} 460 3365 0 0 0.2 0.2 {}
C {capa.sym} 840 3320 0 0 {name=C14 m=1 value=5f}
C {lab_pin.sym} 840 3290 0 0 {name=l275 lab=CLKO}
C {lab_pin.sym} 840 3350 0 0 {name=l276 lab=VSS}
T {wire estimate} 780 3365 0 0 0.2 0.2 {}
