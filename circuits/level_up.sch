v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=A}
C {opin.sym} -400 -480 0 0 {name=p4 lab=Y}
T {MOS junction areas come from the kit subcircuit (as, ad, ps, pd computed from w and ng).} -400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP model=sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p5 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=AB}
C {lab_pin.sym} 20 0 0 1 {name=p8 lab=VDDD}
T {complement for the right side} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIN model=sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p9 lab=AB}
C {lab_pin.sym} 280 0 0 0 {name=p10 lab=A}
C {lab_pin.sym} 320 30 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=p12 lab=VSS}
T {complement for the right side} 330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 model=sg13_hv_nmos w=12.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p13 lab=X}
C {lab_pin.sym} 580 0 0 0 {name=p14 lab=A}
C {lab_pin.sym} 620 30 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=p16 lab=VSS}
T {12u: only 1.14 V of gate drive at slow} 630 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN2 model=sg13_hv_nmos w=12.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p17 lab=XB}
C {lab_pin.sym} 880 0 0 0 {name=p18 lab=AB}
C {lab_pin.sym} 920 30 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=p20 lab=VSS}
T {same as MN1} 930 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MS1 model=sg13_hv_pmos w=6.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p21 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=p22 lab=A}
C {lab_pin.sym} 1220 30 0 1 {name=p23 lab=U}
C {lab_pin.sym} 1220 0 0 1 {name=p24 lab=VDDA}
T {gated by the 1.2 V input: weak while MN1 pulls down} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MS2 model=sg13_hv_pmos w=6.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p25 lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=p26 lab=AB}
C {lab_pin.sym} 1520 30 0 1 {name=p27 lab=UB}
C {lab_pin.sym} 1520 0 0 1 {name=p28 lab=VDDA}
T {same as MS1} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP1 model=sg13_hv_pmos w=3.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p29 lab=U}
C {lab_pin.sym} 1780 0 0 0 {name=p30 lab=XB}
C {lab_pin.sym} 1820 30 0 1 {name=p31 lab=X}
C {lab_pin.sym} 1820 0 0 1 {name=p32 lab=VDDA}
T {latch, half of MS1 in series} 1830 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP2 model=sg13_hv_pmos w=3.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=p33 lab=UB}
C {lab_pin.sym} 2080 0 0 0 {name=p34 lab=X}
C {lab_pin.sym} 2120 30 0 1 {name=p35 lab=XB}
C {lab_pin.sym} 2120 0 0 1 {name=p36 lab=VDDA}
T {latch, half of MS1 in series} 2130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MOP model=sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p37 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=p38 lab=X}
C {lab_pin.sym} 20 330 0 1 {name=p39 lab=Y}
C {lab_pin.sym} 20 300 0 1 {name=p40 lab=VDDA}
T {small, keeps X light} 30 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MON model=sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p41 lab=Y}
C {lab_pin.sym} 280 300 0 0 {name=p42 lab=X}
C {lab_pin.sym} 320 330 0 1 {name=p43 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=p44 lab=VSS}
T {small, keeps X light} 330 230 0 0 0.2 0.2 {}
C {capa.sym} 600 300 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 600 270 0 1 {name=p45 lab=X}
C {lab_pin.sym} 600 330 0 1 {name=p46 lab=VSS}
T {wire estimate} 630 230 0 0 0.2 0.2 {}
C {capa.sym} 900 300 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 900 270 0 1 {name=p47 lab=XB}
C {lab_pin.sym} 900 330 0 1 {name=p48 lab=VSS}
T {wire estimate} 930 230 0 0 0.2 0.2 {}
