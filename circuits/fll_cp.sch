v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=UP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=DN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=IB}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=OUT}
T {MOS junction areas come from the kit subcircuit (as, ad, ps, pd left at 0)} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=N0 model=sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=n_rep0}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
T {IB diode, 2 units of 10 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=N1 model=sg13_hv_nmos w=0.73e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l12 lab=n_rep0}
C {lab_pin.sym} 240 0 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 280 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l15 lab=VSS}
T {on-resistance copy of N9 in the reference leg} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=N2 model=sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l16 lab=p_bias}
C {lab_pin.sym} 500 0 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 540 30 0 1 {name=l18 lab=n_rep1}
C {lab_pin.sym} 540 0 0 1 {name=l19 lab=VSS}
T {20 uA into the PMOS reference} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=N3 model=sg13_hv_nmos w=0.73e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l20 lab=n_rep1}
C {lab_pin.sym} 760 0 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 800 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l23 lab=VSS}
T {same copy for the PMOS reference mirror} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=P0 model=sg13_hv_pmos w=6e-6 l=0.5e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l24 lab=p_bias}
C {lab_pin.sym} 1020 0 0 0 {name=l25 lab=p_bias}
C {lab_pin.sym} 1060 -30 0 1 {name=l26 lab=p_rep}
C {lab_pin.sym} 1060 0 0 1 {name=l27 lab=VDDA}
T {PMOS reference, 2 units of 10 uA} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=P1 model=sg13_hv_pmos w=2.3e-6 l=0.4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l28 lab=p_rep}
C {lab_pin.sym} 1280 0 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1320 -30 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 1320 0 0 1 {name=l31 lab=VDDA}
T {on-resistance copy of P3 in the reference leg} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=P2 model=sg13_hv_pmos w=6e-6 l=0.5e-6 ng=1 m=64 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l32 lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=p_bias}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=p_source}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=VDDA}
T {64 units: 0.55 mA up in a pulse, 0.63 mA static} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=P3 model=sg13_hv_pmos w=64e-6 l=0.4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l36 lab=p_source}
C {lab_pin.sym} 240 200 0 0 {name=l37 lab=up_b}
C {lab_pin.sym} 280 170 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 280 200 0 1 {name=l39 lab=VDDA}
T {source switch, about 60 mV drop} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=N8 model=sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=67 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l40 lab=OUT}
C {lab_pin.sym} 500 200 0 0 {name=l41 lab=IB}
C {lab_pin.sym} 540 230 0 1 {name=l42 lab=n_source}
C {lab_pin.sym} 540 200 0 1 {name=l43 lab=VSS}
T {67 units: 0.55 mA down in a pulse} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=N9 model=sg13_hv_nmos w=20e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l44 lab=n_source}
C {lab_pin.sym} 760 200 0 0 {name=l45 lab=dn_on}
C {lab_pin.sym} 800 230 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l47 lab=VSS}
T {source switch, about 60 mV drop} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l48 lab=VDDA}
C {lab_pin.sym} 1040 230 0 0 {name=l49 lab=p_bias}
T {2 pF holds the PMOS gate line when P2 turns on} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=VSS}
T {2 pF holds the NMOS gate line when N8 turns on} 1340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=P4 model=sg13_hv_pmos w=2e-6 l=0.4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l52 lab=up_nand}
C {lab_pin.sym} -20 400 0 0 {name=l53 lab=UP}
C {lab_pin.sym} 20 370 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l55 lab=VDDA}
T {NAND(UP, EN), sized to pass 0.3 ns pulses at the slow corner} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=P5 model=sg13_hv_pmos w=2e-6 l=0.4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l56 lab=up_nand}
C {lab_pin.sym} 240 400 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 280 370 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 280 400 0 1 {name=l59 lab=VDDA}
T {EN input of the UP gate} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=N4 model=sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l60 lab=up_nand}
C {lab_pin.sym} 500 400 0 0 {name=l61 lab=UP}
C {lab_pin.sym} 540 430 0 1 {name=l62 lab=up_mid}
C {lab_pin.sym} 540 400 0 1 {name=l63 lab=VSS}
T {series pair as wide as the pull-ups} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=N5 model=sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l64 lab=up_mid}
C {lab_pin.sym} 760 400 0 0 {name=l65 lab=EN}
C {lab_pin.sym} 800 430 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l67 lab=VSS}
T {EN input, series pair} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=P9 model=sg13_hv_pmos w=6e-6 l=0.4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l68 lab=up_on}
C {lab_pin.sym} 1020 400 0 0 {name=l69 lab=up_nand}
C {lab_pin.sym} 1060 370 0 1 {name=l70 lab=VDDA}
C {lab_pin.sym} 1060 400 0 1 {name=l71 lab=VDDA}
T {two inverters drive the 64 um P3 gate} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=N11 model=sg13_hv_nmos w=3e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l72 lab=up_on}
C {lab_pin.sym} 1280 400 0 0 {name=l73 lab=up_nand}
C {lab_pin.sym} 1320 430 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l75 lab=VSS}
T {first buffer stage} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=P10 model=sg13_hv_pmos w=16e-6 l=0.4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l76 lab=up_b}
C {lab_pin.sym} -20 600 0 0 {name=l77 lab=up_on}
C {lab_pin.sym} 20 570 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l79 lab=VDDA}
T {P3 gate driver} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=N12 model=sg13_hv_nmos w=8e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l80 lab=up_b}
C {lab_pin.sym} 240 600 0 0 {name=l81 lab=up_on}
C {lab_pin.sym} 280 630 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l83 lab=VSS}
T {pulls P3 on quickly} 300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=P6 model=sg13_hv_pmos w=2e-6 l=0.4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l84 lab=dn_b}
C {lab_pin.sym} 500 600 0 0 {name=l85 lab=DN}
C {lab_pin.sym} 540 570 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 540 600 0 1 {name=l87 lab=VDDA}
T {NAND(DN, EN)} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=P7 model=sg13_hv_pmos w=2e-6 l=0.4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l88 lab=dn_b}
C {lab_pin.sym} 760 600 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 800 570 0 1 {name=l90 lab=VDDA}
C {lab_pin.sym} 800 600 0 1 {name=l91 lab=VDDA}
T {EN input of the DN gate} 820 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=N6 model=sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l92 lab=dn_b}
C {lab_pin.sym} 1020 600 0 0 {name=l93 lab=DN}
C {lab_pin.sym} 1060 630 0 1 {name=l94 lab=dn_mid}
C {lab_pin.sym} 1060 600 0 1 {name=l95 lab=VSS}
T {series pair as wide as the pull-ups} 1080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=N7 model=sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l96 lab=dn_mid}
C {lab_pin.sym} 1280 600 0 0 {name=l97 lab=EN}
C {lab_pin.sym} 1320 630 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l99 lab=VSS}
T {EN input, series pair} 1340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=P8 model=sg13_hv_pmos w=8e-6 l=0.4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l100 lab=dn_on}
C {lab_pin.sym} -20 800 0 0 {name=l101 lab=dn_b}
C {lab_pin.sym} 20 770 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} 20 800 0 1 {name=l103 lab=VDDA}
T {N9 gate driver} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=N10 model=sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l104 lab=dn_on}
C {lab_pin.sym} 240 800 0 0 {name=l105 lab=dn_b}
C {lab_pin.sym} 280 830 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 280 800 0 1 {name=l107 lab=VSS}
T {N9 gate driver pull-down} 300 840 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C3 value=20f}
C {lab_pin.sym} 0 970 0 0 {name=l108 lab=OUT}
C {lab_pin.sym} 0 1030 0 0 {name=l109 lab=VSS}
T {wire estimate} 40 1040 0 0 0.2 0.2 {}
C {capa.sym} 260 1000 0 0 {name=C4 value=10f}
C {lab_pin.sym} 260 970 0 0 {name=l110 lab=p_source}
C {lab_pin.sym} 260 1030 0 0 {name=l111 lab=VSS}
T {wire estimate} 300 1040 0 0 0.2 0.2 {}
C {capa.sym} 520 1000 0 0 {name=C5 value=10f}
C {lab_pin.sym} 520 970 0 0 {name=l112 lab=n_source}
C {lab_pin.sym} 520 1030 0 0 {name=l113 lab=VSS}
T {wire estimate} 560 1040 0 0 0.2 0.2 {}
C {capa.sym} 780 1000 0 0 {name=C6 value=10f}
C {lab_pin.sym} 780 970 0 0 {name=l114 lab=p_bias}
C {lab_pin.sym} 780 1030 0 0 {name=l115 lab=VSS}
T {wire estimate} 820 1040 0 0 0.2 0.2 {}
C {capa.sym} 1040 1000 0 0 {name=C7 value=10f}
C {lab_pin.sym} 1040 970 0 0 {name=l116 lab=IB}
C {lab_pin.sym} 1040 1030 0 0 {name=l117 lab=VSS}
T {wire estimate} 1080 1040 0 0 0.2 0.2 {}
C {capa.sym} 1300 1000 0 0 {name=C8 value=10f}
C {lab_pin.sym} 1300 970 0 0 {name=l118 lab=up_b}
C {lab_pin.sym} 1300 1030 0 0 {name=l119 lab=VSS}
T {wire estimate} 1340 1040 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=C9 value=10f}
C {lab_pin.sym} 0 1170 0 0 {name=l120 lab=dn_on}
C {lab_pin.sym} 0 1230 0 0 {name=l121 lab=VSS}
T {wire estimate} 40 1240 0 0 0.2 0.2 {}
