v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=HOLD_P}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=HOLD_N}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=PULSE}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=IB}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=OUT}
T {MOS junction areas come from the kit subcircuit (as, ad, ps, pd left at 0)} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=N0 model=sg13_hv_nmos w=4e-6 l=2e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
T {IB diode, 2 units of 10 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=N1 model=sg13_hv_nmos w=4e-6 l=2e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l12 lab=pcas}
C {lab_pin.sym} 240 0 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 280 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l15 lab=VSS}
T {20 uA into the PMOS reference} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=P0 model=sg13_hv_pmos w=8e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l16 lab=pgate}
C {lab_pin.sym} 500 0 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 540 -30 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 540 0 0 1 {name=l19 lab=VDDA}
T {PMOS reference diode, 8u/1u like the folding sources} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 w=1e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l20 lab=pgate}
C {lab_pin.sym} 780 30 0 0 {name=l21 lab=pcas}
T {15 k: cascode gate 0.3 V below the source gate} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=N2 model=sg13_hv_nmos w=4e-6 l=2e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l22 lab=src_p}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l25 lab=VSS}
T {tail 20 uA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=N3 model=sg13_hv_nmos w=4e-6 l=2e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l26 lab=src_n}
C {lab_pin.sym} 240 200 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 280 230 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l29 lab=VSS}
T {tail 20 uA} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=N4 model=sg13_hv_nmos w=10e-6 l=0.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l30 lab=fold_p}
C {lab_pin.sym} 500 200 0 0 {name=l31 lab=HOLD_P}
C {lab_pin.sym} 540 230 0 1 {name=l32 lab=src_p}
C {lab_pin.sym} 540 200 0 1 {name=l33 lab=VSS}
T {small pair: 13 fF on each hold node} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=N5 model=sg13_hv_nmos w=10e-6 l=0.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l34 lab=fold_n}
C {lab_pin.sym} 760 200 0 0 {name=l35 lab=HOLD_N}
C {lab_pin.sym} 800 230 0 1 {name=l36 lab=src_n}
C {lab_pin.sym} 800 200 0 1 {name=l37 lab=VSS}
T {same as N4} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=R1 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l38 lab=src_p}
C {lab_pin.sym} 1040 230 0 0 {name=l39 lab=src_n}
T {R1 sets gm = 2/(R1 + 2/gm_pair), about 150 uS for the core loop gain} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=P1 model=sg13_hv_pmos w=8e-6 l=1e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l40 lab=fold_p}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=pgate}
C {lab_pin.sym} 20 370 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l43 lab=VDDA}
T {folding source 40 uA: W/L 16 for 0.2 V, and L=1u halves the folding-node capacitance} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=P2 model=sg13_hv_pmos w=8e-6 l=1e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l44 lab=fold_n}
C {lab_pin.sym} 240 400 0 0 {name=l45 lab=pgate}
C {lab_pin.sym} 280 370 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 280 400 0 1 {name=l47 lab=VDDA}
T {folding source, as P1} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=P3 model=sg13_hv_pmos w=8e-6 l=0.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l48 lab=mirror}
C {lab_pin.sym} 500 400 0 0 {name=l49 lab=pcas}
C {lab_pin.sym} 540 370 0 1 {name=l50 lab=fold_p}
C {lab_pin.sym} 540 400 0 1 {name=l51 lab=VDDA}
T {cascode 8u/0.5u: less capacitance on the folding node, which settles early in the pulse} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 0 {name=P4 model=sg13_hv_pmos w=8e-6 l=0.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l52 lab=x}
C {lab_pin.sym} 760 400 0 0 {name=l53 lab=pcas}
C {lab_pin.sym} 800 370 0 1 {name=l54 lab=fold_n}
C {lab_pin.sym} 800 400 0 1 {name=l55 lab=VDDA}
T {cascode, as P3} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=N6 model=sg13_hv_nmos w=4e-6 l=0.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l56 lab=mirror}
C {lab_pin.sym} 1020 400 0 0 {name=l57 lab=mirror}
C {lab_pin.sym} 1060 430 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1060 400 0 1 {name=l59 lab=VSS}
T {mirror 4u/0.5u: small gate area, so the output current settles early in the pulse} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=N7 model=sg13_hv_nmos w=4e-6 l=0.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l60 lab=x}
C {lab_pin.sym} 1280 400 0 0 {name=l61 lab=mirror}
C {lab_pin.sym} 1320 430 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l63 lab=VSS}
T {mirror output, x carries i(HOLD_P) - i(HOLD_N)} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=P5 model=sg13_hv_pmos w=3e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l64 lab=pulse_b}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=PULSE}
C {lab_pin.sym} 20 570 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l67 lab=VDDA}
T {PULSE inverter} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=N8 model=sg13_hv_nmos w=1.5e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l68 lab=pulse_b}
C {lab_pin.sym} 240 600 0 0 {name=l69 lab=PULSE}
C {lab_pin.sym} 280 630 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l71 lab=VSS}
T {PULSE inverter} 300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=N9 model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l72 lab=OUT}
C {lab_pin.sym} 500 600 0 0 {name=l73 lab=PULSE}
C {lab_pin.sym} 540 630 0 1 {name=l74 lab=x}
C {lab_pin.sym} 540 600 0 1 {name=l75 lab=VSS}
T {NMOS half of the gate to OUT, conducts at low VTUNE} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=P6 model=sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l76 lab=OUT}
C {lab_pin.sym} 760 600 0 0 {name=l77 lab=pulse_b}
C {lab_pin.sym} 800 570 0 1 {name=l78 lab=x}
C {lab_pin.sym} 800 600 0 1 {name=l79 lab=VDDA}
T {2 um PMOS half carries VTUNE up to 1.7 V at the slow corner} 820 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=N10 model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l80 lab=dump}
C {lab_pin.sym} 1020 600 0 0 {name=l81 lab=pulse_b}
C {lab_pin.sym} 1060 630 0 1 {name=l82 lab=x}
C {lab_pin.sym} 1060 600 0 1 {name=l83 lab=VSS}
T {x to dump between pulses} 1080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=P7 model=sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l84 lab=dump}
C {lab_pin.sym} 1280 600 0 0 {name=l85 lab=PULSE}
C {lab_pin.sym} 1320 570 0 1 {name=l86 lab=x}
C {lab_pin.sym} 1320 600 0 1 {name=l87 lab=VDDA}
T {x to dump between pulses} 1340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=N11 model=sg13_hv_nmos w=4e-6 l=2e-6 ng=1 m=5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l88 lab=buf_tail}
C {lab_pin.sym} -20 800 0 0 {name=l89 lab=IB}
C {lab_pin.sym} 20 830 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l91 lab=VSS}
T {follower tail 50 uA, above the largest dumped current} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=N12 model=sg13_hv_nmos w=20e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l92 lab=buf_mid}
C {lab_pin.sym} 240 800 0 0 {name=l93 lab=OUT}
C {lab_pin.sym} 280 830 0 1 {name=l94 lab=buf_tail}
C {lab_pin.sym} 280 800 0 1 {name=l95 lab=VSS}
T {wide for low Vgs at VTUNE 0.9 V} 300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=N13 model=sg13_hv_nmos w=20e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l96 lab=dump}
C {lab_pin.sym} 500 800 0 0 {name=l97 lab=dump}
C {lab_pin.sym} 540 830 0 1 {name=l98 lab=buf_tail}
C {lab_pin.sym} 540 800 0 1 {name=l99 lab=VSS}
T {matched to N12} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=P8 model=sg13_hv_pmos w=10e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=l100 lab=buf_mid}
C {lab_pin.sym} 760 800 0 0 {name=l101 lab=buf_mid}
C {lab_pin.sym} 800 770 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} 800 800 0 1 {name=l103 lab=VDDA}
T {follower load, 50 uA} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=P9 model=sg13_hv_pmos w=10e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l104 lab=dump}
C {lab_pin.sym} 1020 800 0 0 {name=l105 lab=buf_mid}
C {lab_pin.sym} 1060 770 0 1 {name=l106 lab=VDDA}
C {lab_pin.sym} 1060 800 0 1 {name=l107 lab=VDDA}
T {follower output} 1080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l108 lab=dump}
C {lab_pin.sym} 1300 830 0 0 {name=l109 lab=VSS}
T {200 fF holds dump when x lands on it, and compensates the follower} 1340 840 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C2 value=10f}
C {lab_pin.sym} 0 970 0 0 {name=l110 lab=OUT}
C {lab_pin.sym} 0 1030 0 0 {name=l111 lab=VSS}
T {wire estimate} 40 1040 0 0 0.2 0.2 {}
C {capa.sym} 260 1000 0 0 {name=C3 value=5f}
C {lab_pin.sym} 260 970 0 0 {name=l112 lab=x}
C {lab_pin.sym} 260 1030 0 0 {name=l113 lab=VSS}
T {wire estimate} 300 1040 0 0 0.2 0.2 {}
C {capa.sym} 520 1000 0 0 {name=C4 value=5f}
C {lab_pin.sym} 520 970 0 0 {name=l114 lab=dump}
C {lab_pin.sym} 520 1030 0 0 {name=l115 lab=VSS}
T {wire estimate} 560 1040 0 0 0.2 0.2 {}
C {capa.sym} 780 1000 0 0 {name=C5 value=5f}
C {lab_pin.sym} 780 970 0 0 {name=l116 lab=fold_p}
C {lab_pin.sym} 780 1030 0 0 {name=l117 lab=VSS}
T {wire estimate} 820 1040 0 0 0.2 0.2 {}
C {capa.sym} 1040 1000 0 0 {name=C6 value=5f}
C {lab_pin.sym} 1040 970 0 0 {name=l118 lab=fold_n}
C {lab_pin.sym} 1040 1030 0 0 {name=l119 lab=VSS}
T {wire estimate} 1080 1040 0 0 0.2 0.2 {}
