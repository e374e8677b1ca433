v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=UP_RAW}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=DN_RAW}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=REF}
C {ipin.sym} -600 -650 0 0 {name=p6 lab=WIN0}
C {ipin.sym} -600 -620 0 0 {name=p7 lab=WIN1}
C {ipin.sym} -600 -590 0 0 {name=p8 lab=WIN2}
C {ipin.sym} -600 -560 0 0 {name=p9 lab=WIN3}
C {opin.sym} -600 -530 0 0 {name=p10 lab=WIDE}
C {opin.sym} -600 -500 0 0 {name=p11 lab=LEAD}
T {Every MOS takes its junction areas from the kit subcircuit (as, ad, ps, pd left at 0).} -60 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 400 0 0 0 {name=x1 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=busy}
C {lab_pin.sym} 340 -20 0 0 {name=l13 lab=UP_RAW}
C {lab_pin.sym} 340 20 0 0 {name=l14 lab=DN_RAW}
T {first edge starts the ramp} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 0 0 0 {name=x2 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860 0 0 1 {name=l15 lab=both}
C {lab_pin.sym} 740 -20 0 0 {name=l16 lab=UP_RAW}
C {lab_pin.sym} 740 20 0 0 {name=l17 lab=DN_RAW}
T {second edge samples it} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=P1 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=ramp}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=busy}
C {lab_pin.sym} 1220 -30 0 1 {name=l20 lab=VDDD}
C {lab_pin.sym} 1220 0 0 1 {name=l21 lab=VDDD}
T {recharges 250 fF within 2 ns} 1140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=N1 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l23 lab=busy}
C {lab_pin.sym} 1620 30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l25 lab=VSS}
T {Ron under 5 % of R1} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R1 w=0.5e-6 l=25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l26 lab=ramp}
C {lab_pin.sym} 0 280 0 0 {name=l27 lab=tail}
T {R1 sets 0.2 ns per code step with Cu} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 250 0 0 {name=C1 model=cap_cmim w=3.13e-6 l=3.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l28 lab=ramp}
C {lab_pin.sym} 400 280 0 0 {name=l29 lab=VSS}
T {C0 sets the 0.5 ns window at code 0} 340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=C2 model=cap_cmim w=3.68e-6 l=3.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l30 lab=ramp}
C {lab_pin.sym} 800 280 0 0 {name=l31 lab=bit0}
T {1 x Cu} 740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=N2 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l32 lab=bit0}
C {lab_pin.sym} 1180 250 0 0 {name=l33 lab=WIN0}
C {lab_pin.sym} 1220 280 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l35 lab=VSS}
T {switch Ron scaled with its cap} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 250 0 0 {name=C3 model=cap_cmim w=5.20e-6 l=5.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 220 0 0 {name=l36 lab=ramp}
C {lab_pin.sym} 1600 280 0 0 {name=l37 lab=bit1}
T {2 x Cu} 1540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=N3 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l38 lab=bit1}
C {lab_pin.sym} -20 500 0 0 {name=l39 lab=WIN1}
C {lab_pin.sym} 20 530 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l41 lab=VSS}
T {switch Ron scaled with its cap} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C4 model=cap_cmim w=7.36e-6 l=7.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l42 lab=ramp}
C {lab_pin.sym} 400 530 0 0 {name=l43 lab=bit2}
T {4 x Cu} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=N4 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l44 lab=bit2}
C {lab_pin.sym} 780 500 0 0 {name=l45 lab=WIN2}
C {lab_pin.sym} 820 530 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l47 lab=VSS}
T {switch Ron scaled with its cap} 740 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C5 model=cap_cmim w=10.41e-6 l=10.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l48 lab=ramp}
C {lab_pin.sym} 1200 530 0 0 {name=l49 lab=bit3}
T {8 x Cu} 1140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=N5 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l50 lab=bit3}
C {lab_pin.sym} 1580 500 0 0 {name=l51 lab=WIN3}
C {lab_pin.sym} 1620 530 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1620 500 0 1 {name=l53 lab=VSS}
T {switch Ron scaled with its cap} 1540 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 750 0 0 {name=x3 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 750 0 1 {name=l54 lab=late}
C {lab_pin.sym} -40 750 0 0 {name=l55 lab=ramp}
T {trips near VDDD/2} -60 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 750 0 0 {name=x4 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 490 730 0 1 {name=l56 lab=wide_edge}
C {lab_pin.sym} 490 750 0 1 {name=l57 lab=wide_edge_n}
C {lab_pin.sym} 310 730 0 0 {name=l58 lab=both}
C {lab_pin.sym} 310 750 0 0 {name=l59 lab=late}
C {lab_pin.sym} 310 770 0 0 {name=l60 lab=VDDD}
T {WIDE at the second edge} 340 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 750 0 0 {name=x5 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 890 730 0 1 {name=l61 lab=lead_edge}
C {lab_pin.sym} 890 750 0 1 {name=l62 lab=lead_edge_n}
C {lab_pin.sym} 710 730 0 0 {name=l63 lab=DN_RAW}
C {lab_pin.sym} 710 750 0 0 {name=l64 lab=UP_RAW}
C {lab_pin.sym} 710 770 0 0 {name=l65 lab=VDDD}
T {UP_RAW already high at the FB edge} 740 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1200 750 0 0 {name=x6 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1290 730 0 1 {name=l66 lab=WIDE}
C {lab_pin.sym} 1110 750 0 0 {name=l67 lab=wide_edge}
C {lab_pin.sym} 1110 730 0 0 {name=l68 lab=REF}
C {lab_pin.sym} 1110 770 0 0 {name=l69 lab=VDDD}
T {open while REF is low} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1600 750 0 0 {name=x7 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 730 0 1 {name=l70 lab=LEAD}
C {lab_pin.sym} 1510 750 0 0 {name=l71 lab=lead_edge}
C {lab_pin.sym} 1510 730 0 0 {name=l72 lab=REF}
C {lab_pin.sym} 1510 770 0 0 {name=l73 lab=VDDD}
T {open while REF is low} 1540 660 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C10 value=2f}
C {lab_pin.sym} 0 970 0 0 {name=l74 lab=ramp}
C {lab_pin.sym} 0 1030 0 0 {name=l75 lab=VSS}
T {wire estimate} -60 910 0 0 0.2 0.2 {}
C {capa.sym} 400 1000 0 0 {name=C11 value=1f}
C {lab_pin.sym} 400 970 0 0 {name=l76 lab=both}
C {lab_pin.sym} 400 1030 0 0 {name=l77 lab=VSS}
T {wire estimate} 340 910 0 0 0.2 0.2 {}
C {capa.sym} 800 1000 0 0 {name=C12 value=1f}
C {lab_pin.sym} 800 970 0 0 {name=l78 lab=busy}
C {lab_pin.sym} 800 1030 0 0 {name=l79 lab=VSS}
T {wire estimate} 740 910 0 0 0.2 0.2 {}
C {capa.sym} 1200 1000 0 0 {name=C13 value=1f}
C {lab_pin.sym} 1200 970 0 0 {name=l80 lab=late}
C {lab_pin.sym} 1200 1030 0 0 {name=l81 lab=VSS}
T {wire estimate} 1140 910 0 0 0.2 0.2 {}
C {capa.sym} 1600 1000 0 0 {name=C14 value=1f}
C {lab_pin.sym} 1600 970 0 0 {name=l82 lab=wide_edge}
C {lab_pin.sym} 1600 1030 0 0 {name=l83 lab=VSS}
T {wire estimate} 1540 910 0 0 0.2 0.2 {}
C {capa.sym} 0 1250 0 0 {name=C15 value=1f}
C {lab_pin.sym} 0 1220 0 0 {name=l84 lab=lead_edge}
C {lab_pin.sym} 0 1280 0 0 {name=l85 lab=VSS}
T {wire estimate} -60 1160 0 0 0.2 0.2 {}
C {capa.sym} 400 1250 0 0 {name=C16 value=3f}
C {lab_pin.sym} 400 1220 0 0 {name=l86 lab=WIDE}
C {lab_pin.sym} 400 1280 0 0 {name=l87 lab=VSS}
T {wire estimate} 340 1160 0 0 0.2 0.2 {}
C {capa.sym} 800 1250 0 0 {name=C17 value=3f}
C {lab_pin.sym} 800 1220 0 0 {name=l88 lab=LEAD}
C {lab_pin.sym} 800 1280 0 0 {name=l89 lab=VSS}
T {wire estimate} 740 1160 0 0 0.2 0.2 {}
