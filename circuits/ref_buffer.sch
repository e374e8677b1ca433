v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=REF}
C {opin.sym} -400 -480 0 0 {name=p4 lab=REF_D}
C {opin.sym} -400 -450 0 0 {name=p5 lab=REF_A}
T {MOS junction areas come from the kit subcircuit (as, ad, ps, pd computed from w and ng).} -400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI1 model=sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=RB}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=VDDD}
T {input, about 8 fF on the 50 ohm line} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNI1 model=sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p10 lab=RB}
C {lab_pin.sym} 280 0 0 0 {name=p11 lab=REF}
C {lab_pin.sym} 320 30 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=p13 lab=VSS}
T {input, about 8 fF on the 50 ohm line} 330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPI2 model=sg13_lv_pmos w=8.0u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p14 lab=VDDD}
C {lab_pin.sym} 580 0 0 0 {name=p15 lab=RB}
C {lab_pin.sym} 620 30 0 1 {name=p16 lab=RT}
C {lab_pin.sym} 620 0 0 1 {name=p17 lab=VDDD}
T {drives the 16u hv gate of MN1} 630 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNI2 model=sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p18 lab=RT}
C {lab_pin.sym} 880 0 0 0 {name=p19 lab=RB}
C {lab_pin.sym} 920 30 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=p21 lab=VSS}
T {drives the 16u hv gate of MN1} 930 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPD1 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p22 lab=VDDD}
C {lab_pin.sym} 1180 0 0 0 {name=p23 lab=RB}
C {lab_pin.sym} 1220 30 0 1 {name=p24 lab=REF_D}
C {lab_pin.sym} 1220 0 0 1 {name=p25 lab=VDDD}
T {REF_D driver, 20 fF} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MND1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p26 lab=REF_D}
C {lab_pin.sym} 1480 0 0 0 {name=p27 lab=RB}
C {lab_pin.sym} 1520 30 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=p29 lab=VSS}
T {REF_D driver, 20 fF} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN1 model=sg13_hv_nmos w=16.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p30 lab=X}
C {lab_pin.sym} 1780 0 0 0 {name=p31 lab=RT}
C {lab_pin.sym} 1820 30 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=p33 lab=VSS}
T {16u: only VDDD of gate drive} 1830 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN2 model=sg13_hv_nmos w=16.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=p34 lab=XB}
C {lab_pin.sym} 2080 0 0 0 {name=p35 lab=RB}
C {lab_pin.sym} 2120 30 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=p37 lab=VSS}
T {same as MN1} 2130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MS1 model=sg13_hv_pmos w=8.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p38 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=p39 lab=RT}
C {lab_pin.sym} 20 330 0 1 {name=p40 lab=U}
C {lab_pin.sym} 20 300 0 1 {name=p41 lab=VDDA}
T {input-gated, weak while MN1 pulls down} 30 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MS2 model=sg13_hv_pmos w=8.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p42 lab=VDDA}
C {lab_pin.sym} 280 300 0 0 {name=p43 lab=RB}
C {lab_pin.sym} 320 330 0 1 {name=p44 lab=UB}
C {lab_pin.sym} 320 300 0 1 {name=p45 lab=VDDA}
T {same as MS1} 330 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MP1 model=sg13_hv_pmos w=4.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p46 lab=U}
C {lab_pin.sym} 580 300 0 0 {name=p47 lab=XB}
C {lab_pin.sym} 620 330 0 1 {name=p48 lab=X}
C {lab_pin.sym} 620 300 0 1 {name=p49 lab=VDDA}
T {latch} 630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MP2 model=sg13_hv_pmos w=4.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p50 lab=UB}
C {lab_pin.sym} 880 300 0 0 {name=p51 lab=X}
C {lab_pin.sym} 920 330 0 1 {name=p52 lab=XB}
C {lab_pin.sym} 920 300 0 1 {name=p53 lab=VDDA}
T {latch} 930 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPA1 model=sg13_hv_pmos w=4.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p54 lab=VDDA}
C {lab_pin.sym} 1180 300 0 0 {name=p55 lab=X}
C {lab_pin.sym} 1220 330 0 1 {name=p56 lab=Y1}
C {lab_pin.sym} 1220 300 0 1 {name=p57 lab=VDDA}
T {small, keeps X light} 1230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MNA1 model=sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=p58 lab=Y1}
C {lab_pin.sym} 1480 300 0 0 {name=p59 lab=X}
C {lab_pin.sym} 1520 330 0 1 {name=p60 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=p61 lab=VSS}
T {small, keeps X light} 1530 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=MPA2 model=sg13_hv_pmos w=20.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=p62 lab=VDDA}
C {lab_pin.sym} 1780 300 0 0 {name=p63 lab=Y1}
C {lab_pin.sym} 1820 330 0 1 {name=p64 lab=Y2}
C {lab_pin.sym} 1820 300 0 1 {name=p65 lab=VDDA}
T {taper x5} 1830 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MNA2 model=sg13_hv_nmos w=8.0u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=p66 lab=Y2}
C {lab_pin.sym} 2080 300 0 0 {name=p67 lab=Y1}
C {lab_pin.sym} 2120 330 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=p69 lab=VSS}
T {taper x5} 2130 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPA3 model=sg13_hv_pmos w=48.0u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p70 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=p71 lab=Y2}
C {lab_pin.sym} 20 630 0 1 {name=p72 lab=REF_A}
C {lab_pin.sym} 20 600 0 1 {name=p73 lab=VDDA}
T {REF_A driver, 60 fF; wider only adds self-load} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MNA3 model=sg13_hv_nmos w=20u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p74 lab=REF_A}
C {lab_pin.sym} 280 600 0 0 {name=p75 lab=Y2}
C {lab_pin.sym} 320 630 0 1 {name=p76 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=p77 lab=VSS}
T {REF_A driver, 60 fF; wider only adds self-load} 330 530 0 0 0.2 0.2 {}
C {capa.sym} 600 600 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 600 570 0 1 {name=p78 lab=X}
C {lab_pin.sym} 600 630 0 1 {name=p79 lab=VSS}
T {wire estimate} 630 530 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 900 570 0 1 {name=p80 lab=XB}
C {lab_pin.sym} 900 630 0 1 {name=p81 lab=VSS}
T {wire estimate} 930 530 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=CW3 value=3f}
C {lab_pin.sym} 1200 570 0 1 {name=p82 lab=RB}
C {lab_pin.sym} 1200 630 0 1 {name=p83 lab=VSS}
T {wire estimate} 1230 530 0 0 0.2 0.2 {}
C {capa.sym} 1500 600 0 0 {name=CW4 value=3f}
C {lab_pin.sym} 1500 570 0 1 {name=p84 lab=Y2}
C {lab_pin.sym} 1500 630 0 1 {name=p85 lab=VSS}
T {wire estimate} 1530 530 0 0 0.2 0.2 {}
