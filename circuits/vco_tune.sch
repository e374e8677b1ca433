v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1000 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -1200 -980 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1200 -960 0 0 {name=p3 lab=VTUNE}
C {ipin.sym} -1200 -940 0 0 {name=p4 lab=BAND0}
C {ipin.sym} -1200 -920 0 0 {name=p5 lab=BAND1}
C {ipin.sym} -1200 -900 0 0 {name=p6 lab=BAND2}
C {ipin.sym} -1200 -880 0 0 {name=p7 lab=BAND3}
C {ipin.sym} -1200 -860 0 0 {name=p8 lab=VT_HOLD}
C {ipin.sym} -1200 -840 0 0 {name=p9 lab=VMID}
C {ipin.sym} -1200 -820 0 0 {name=p10 lab=IB}
C {opin.sym} -1200 -800 0 0 {name=p11 lab=ITUNE_A}
C {opin.sym} -1200 -780 0 0 {name=p12 lab=ITUNE_L}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=6}
C {lab_pin.sym} 20 -630 0 1 {name=l13 lab=IB}
C {lab_pin.sym} -20 -600 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 20 -570 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l16 lab=VSS}
T {IB diode, one unit sink carries IB/6} 30 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -600 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=11}
C {lab_pin.sym} 220 -630 0 1 {name=l17 lab=SUM_A}
C {lab_pin.sym} 180 -600 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 220 -570 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -600 0 1 {name=l20 lab=VSS}
T {11 units always to the amplifier tails, sets band 0} 230 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=4}
C {lab_pin.sym} 20 -330 0 1 {name=l21 lab=BIT_A0}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 20 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l24 lab=VSS}
T {4 units a step added to the amplifier tails} 30 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M7 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 -130 0 1 {name=l25 lab=SUM_A}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=BAND0}
C {lab_pin.sym} 20 -70 0 1 {name=l27 lab=BIT_A0}
C {lab_pin.sym} 20 -100 0 1 {name=l28 lab=VSS}
T {switch} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=M11 model=sg13_hv_nmos spiceprefix=X w=1.5u l=2u ng=1 m=1}
C {lab_pin.sym} 220 -330 0 1 {name=l29 lab=BIT_L0}
C {lab_pin.sym} 180 -300 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 220 -270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l32 lab=VSS}
T {0.75 unit a step taken from the latch tails} 230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M15 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 220 -130 0 1 {name=l33 lab=SUM_L}
C {lab_pin.sym} 180 -100 0 0 {name=l34 lab=BAND0_B}
C {lab_pin.sym} 220 -70 0 1 {name=l35 lab=BIT_L0}
C {lab_pin.sym} 220 -100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M19 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 420 -70 0 1 {name=l37 lab=BAND0_B}
C {lab_pin.sym} 380 -100 0 0 {name=l38 lab=BAND0}
C {lab_pin.sym} 420 -130 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 420 -100 0 1 {name=l40 lab=VDDA}
T {inverter} 430 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M23 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 420 70 0 1 {name=l41 lab=BAND0_B}
C {lab_pin.sym} 380 100 0 0 {name=l42 lab=BAND0}
C {lab_pin.sym} 420 130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -300 0 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=8}
C {lab_pin.sym} 1020 -330 0 1 {name=l45 lab=BIT_A1}
C {lab_pin.sym} 980 -300 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1020 -270 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M8 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1020 -130 0 1 {name=l49 lab=SUM_A}
C {lab_pin.sym} 980 -100 0 0 {name=l50 lab=BAND1}
C {lab_pin.sym} 1020 -70 0 1 {name=l51 lab=BIT_A1}
C {lab_pin.sym} 1020 -100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=M12 model=sg13_hv_nmos spiceprefix=X w=1.5u l=2u ng=1 m=2}
C {lab_pin.sym} 1220 -330 0 1 {name=l53 lab=BIT_L1}
C {lab_pin.sym} 1180 -300 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 1220 -270 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=M16 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1220 -130 0 1 {name=l57 lab=SUM_L}
C {lab_pin.sym} 1180 -100 0 0 {name=l58 lab=BAND1_B}
C {lab_pin.sym} 1220 -70 0 1 {name=l59 lab=BIT_L1}
C {lab_pin.sym} 1220 -100 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M20 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1420 -70 0 1 {name=l61 lab=BAND1_B}
C {lab_pin.sym} 1380 -100 0 0 {name=l62 lab=BAND1}
C {lab_pin.sym} 1420 -130 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 1420 -100 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M24 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1420 70 0 1 {name=l65 lab=BAND1_B}
C {lab_pin.sym} 1380 100 0 0 {name=l66 lab=BAND1}
C {lab_pin.sym} 1420 130 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -300 0 0 {name=M5 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=16}
C {lab_pin.sym} 2020 -330 0 1 {name=l69 lab=BIT_A2}
C {lab_pin.sym} 1980 -300 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 2020 -270 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 -300 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=M9 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2020 -130 0 1 {name=l73 lab=SUM_A}
C {lab_pin.sym} 1980 -100 0 0 {name=l74 lab=BAND2}
C {lab_pin.sym} 2020 -70 0 1 {name=l75 lab=BIT_A2}
C {lab_pin.sym} 2020 -100 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -300 0 0 {name=M13 model=sg13_hv_nmos spiceprefix=X w=1.5u l=2u ng=1 m=4}
C {lab_pin.sym} 2220 -330 0 1 {name=l77 lab=BIT_L2}
C {lab_pin.sym} 2180 -300 0 0 {name=l78 lab=IB}
C {lab_pin.sym} 2220 -270 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2220 -300 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -100 0 0 {name=M17 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2220 -130 0 1 {name=l81 lab=SUM_L}
C {lab_pin.sym} 2180 -100 0 0 {name=l82 lab=BAND2_B}
C {lab_pin.sym} 2220 -70 0 1 {name=l83 lab=BIT_L2}
C {lab_pin.sym} 2220 -100 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=M21 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2420 -70 0 1 {name=l85 lab=BAND2_B}
C {lab_pin.sym} 2380 -100 0 0 {name=l86 lab=BAND2}
C {lab_pin.sym} 2420 -130 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 2420 -100 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=M25 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2420 70 0 1 {name=l89 lab=BAND2_B}
C {lab_pin.sym} 2380 100 0 0 {name=l90 lab=BAND2}
C {lab_pin.sym} 2420 130 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 100 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -300 0 0 {name=M6 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=32}
C {lab_pin.sym} 3020 -330 0 1 {name=l93 lab=BIT_A3}
C {lab_pin.sym} 2980 -300 0 0 {name=l94 lab=IB}
C {lab_pin.sym} 3020 -270 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3020 -300 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -100 0 0 {name=M10 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 3020 -130 0 1 {name=l97 lab=SUM_A}
C {lab_pin.sym} 2980 -100 0 0 {name=l98 lab=BAND3}
C {lab_pin.sym} 3020 -70 0 1 {name=l99 lab=BIT_A3}
C {lab_pin.sym} 3020 -100 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -300 0 0 {name=M14 model=sg13_hv_nmos spiceprefix=X w=1.5u l=2u ng=1 m=8}
C {lab_pin.sym} 3220 -330 0 1 {name=l101 lab=BIT_L3}
C {lab_pin.sym} 3180 -300 0 0 {name=l102 lab=IB}
C {lab_pin.sym} 3220 -270 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3220 -300 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -100 0 0 {name=M18 model=sg13_hv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 3220 -130 0 1 {name=l105 lab=SUM_L}
C {lab_pin.sym} 3180 -100 0 0 {name=l106 lab=BAND3_B}
C {lab_pin.sym} 3220 -70 0 1 {name=l107 lab=BIT_L3}
C {lab_pin.sym} 3220 -100 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -100 0 0 {name=M22 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 3420 -70 0 1 {name=l109 lab=BAND3_B}
C {lab_pin.sym} 3380 -100 0 0 {name=l110 lab=BAND3}
C {lab_pin.sym} 3420 -130 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 3420 -100 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 100 0 0 {name=M26 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 3420 70 0 1 {name=l113 lab=BAND3_B}
C {lab_pin.sym} 3380 100 0 0 {name=l114 lab=BAND3}
C {lab_pin.sym} 3420 130 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3420 100 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M27 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=4}
C {lab_pin.sym} 20 370 0 1 {name=l117 lab=FINE_A}
C {lab_pin.sym} -20 400 0 0 {name=l118 lab=IB}
C {lab_pin.sym} 20 430 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l120 lab=VSS}
T {split tail, 4 units a side} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M28 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=4}
C {lab_pin.sym} 220 370 0 1 {name=l121 lab=FINE_L}
C {lab_pin.sym} 180 400 0 0 {name=l122 lab=IB}
C {lab_pin.sym} 220 430 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M29 model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=1 m=1}
C {lab_pin.sym} 20 170 0 1 {name=l125 lab=SUM_A}
C {lab_pin.sym} -20 200 0 0 {name=l126 lab=VTUNE}
C {lab_pin.sym} 20 230 0 1 {name=l127 lab=FINE_A}
C {lab_pin.sym} 20 200 0 1 {name=l128 lab=VSS}
T {VTUNE side feeds the amplifier, so raising VTUNE raises f} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M30 model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=1 m=1}
C {lab_pin.sym} 220 170 0 1 {name=l129 lab=SUM_L}
C {lab_pin.sym} 180 200 0 0 {name=l130 lab=VMID}
C {lab_pin.sym} 220 230 0 1 {name=l131 lab=FINE_L}
C {lab_pin.sym} 220 200 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R1 w=0.5e-6 l=39e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l133 lab=FINE_A}
C {lab_pin.sym} 400 330 0 0 {name=l134 lab=FINE_L}
T {20 kohm, fully steered and so clamped beyond about 0.6 V from VMID} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=M31 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=4}
C {lab_pin.sym} 20 730 0 1 {name=l135 lab=SUM_A}
C {lab_pin.sym} -20 700 0 0 {name=l136 lab=SUM_A}
C {lab_pin.sym} 20 670 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 20 700 0 1 {name=l138 lab=VDDA}
T {amplifier share, up to 270 uA} 30 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=M32 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=4}
C {lab_pin.sym} 220 730 0 1 {name=l139 lab=ITUNE_A}
C {lab_pin.sym} 180 700 0 0 {name=l140 lab=SUM_A}
C {lab_pin.sym} 220 670 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 220 700 0 1 {name=l142 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=M33 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=4}
C {lab_pin.sym} 420 730 0 1 {name=l143 lab=SUM_L}
C {lab_pin.sym} 380 700 0 0 {name=l144 lab=SUM_L}
C {lab_pin.sym} 420 670 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 420 700 0 1 {name=l146 lab=VDDA}
T {latch share} 430 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=M34 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=4}
C {lab_pin.sym} 620 730 0 1 {name=l147 lab=ITUNE_L}
C {lab_pin.sym} 580 700 0 0 {name=l148 lab=SUM_L}
C {lab_pin.sym} 620 670 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 620 700 0 1 {name=l150 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M35 model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 970 0 1 {name=l151 lab=VTUNE}
C {lab_pin.sym} -20 1000 0 0 {name=l152 lab=VT_HOLD}
C {lab_pin.sym} 20 1030 0 1 {name=l153 lab=VMID}
C {lab_pin.sym} 20 1000 0 1 {name=l154 lab=VSS}
T {transmission gate of about 0.7 kohm presets the loop filter to VMID} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=M36 model=sg13_hv_pmos spiceprefix=X w=20u l=0.45u ng=1 m=1}
C {lab_pin.sym} 220 1030 0 1 {name=l155 lab=VTUNE}
C {lab_pin.sym} 180 1000 0 0 {name=l156 lab=VT_HOLD_B}
C {lab_pin.sym} 220 970 0 1 {name=l157 lab=VMID}
C {lab_pin.sym} 220 1000 0 1 {name=l158 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=M37 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 420 1030 0 1 {name=l159 lab=VT_HOLD_B}
C {lab_pin.sym} 380 1000 0 0 {name=l160 lab=VT_HOLD}
C {lab_pin.sym} 420 970 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 420 1000 0 1 {name=l162 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=M38 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 420 1170 0 1 {name=l163 lab=VT_HOLD_B}
C {lab_pin.sym} 380 1200 0 0 {name=l164 lab=VT_HOLD}
C {lab_pin.sym} 420 1230 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l166 lab=VSS}
T {MOS junction areas come from the kit subcircuit, which computes them from w and ng.} 0 1400 0 0 0.2 0.2 {}
