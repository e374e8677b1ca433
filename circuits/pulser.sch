v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=REF_A}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=PW0}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=PW1}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=PW2}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=PW3}
C {ipin.sym} -400 -390 0 0 {name=p7 lab=SS_EN}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 -330 0 0 {name=p9 lab=VREF}
C {opin.sym} -400 -300 0 0 {name=p10 lab=PULSE}
T {MOS junction areas come from the kit subcircuit (as, ad, ps, pd computed from w and ng).} -400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 model=sg13_hv_nmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p11 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=p13 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p14 lab=VSS}
T {IB termination, 20 uA PTAT, same L as MB1 and MT} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MB1 model=sg13_hv_nmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p15 lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=p16 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=p18 lab=VSS}
T {20 uA to the PMOS diode} 330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MB2 model=sg13_hv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p19 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=p20 lab=PB}
C {lab_pin.sym} 620 30 0 1 {name=p21 lab=PB}
C {lab_pin.sym} 620 0 0 1 {name=p22 lab=VDDA}
T {PMOS diode, L=1u so that its copies hold their ratio over the ramp} 630 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MC model=sg13_hv_pmos w=4u l=1u ng=1 m=5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p23 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=p24 lab=PB}
C {lab_pin.sym} 920 30 0 1 {name=p25 lab=VC}
C {lab_pin.sym} 920 0 0 1 {name=p26 lab=VDDA}
T {x5: 100 uA ramp current, L=1u so that it sags little as VC rises to VTH} 930 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MR model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p27 lab=VC}
C {lab_pin.sym} 1180 0 0 0 {name=p28 lab=RB}
C {lab_pin.sym} 1220 30 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=p30 lab=VSS}
T {holds the ramp at 0 while REF_A is low} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=p33 lab=VC}
C {lab_pin.sym} 1800 30 0 1 {name=p34 lab=K0}
T {one LSB, about 130 ps at tt. No fixed capacitor, so PW=0 is set by the parasitics and tau_pul spans about 4:1} 1830 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=p35 lab=VC}
C {lab_pin.sym} 2100 30 0 1 {name=p36 lab=K1}
T {binary weight} 2130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C3 model=cap_cmim w=2.5e-6 l=2.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=p37 lab=VC}
C {lab_pin.sym} 0 330 0 1 {name=p38 lab=K2}
T {binary weight} 30 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C4 model=cap_cmim w=2.5e-6 l=2.5e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=p39 lab=VC}
C {lab_pin.sym} 300 330 0 1 {name=p40 lab=K3}
T {binary weight} 330 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MK0 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p41 lab=K0}
C {lab_pin.sym} 580 300 0 0 {name=p42 lab=PW0}
C {lab_pin.sym} 620 330 0 1 {name=p43 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=p44 lab=VSS}
T {switch RC under 5 ps} 630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MK1 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p45 lab=K1}
C {lab_pin.sym} 880 300 0 0 {name=p46 lab=PW1}
C {lab_pin.sym} 920 330 0 1 {name=p47 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=p48 lab=VSS}
T {scaled with its capacitor} 930 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MK2 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p49 lab=K2}
C {lab_pin.sym} 1180 300 0 0 {name=p50 lab=PW2}
C {lab_pin.sym} 1220 330 0 1 {name=p51 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=p52 lab=VSS}
T {scaled with its capacitor} 1230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MK3 model=sg13_hv_nmos w=8u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=p53 lab=K3}
C {lab_pin.sym} 1480 300 0 0 {name=p54 lab=PW3}
C {lab_pin.sym} 1520 330 0 1 {name=p55 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=p56 lab=VSS}
T {scaled with its capacitor} 1530 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MT model=sg13_hv_nmos w=4u l=1u ng=1 m=8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=p57 lab=CT}
C {lab_pin.sym} 1780 300 0 0 {name=p58 lab=IB}
C {lab_pin.sym} 1820 330 0 1 {name=p59 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=p60 lab=VSS}
T {160 uA tail. The comparator delay follows 1/T, so it is kept short against the ramp} 1830 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MA1 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=p61 lab=CD}
C {lab_pin.sym} 2080 300 0 0 {name=p62 lab=VC}
C {lab_pin.sym} 2120 330 0 1 {name=p63 lab=CT}
C {lab_pin.sym} 2120 300 0 1 {name=p64 lab=VSS}
T {input pair, short for speed} 2130 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MA2 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p65 lab=CO}
C {lab_pin.sym} -20 600 0 0 {name=p66 lab=VTH}
C {lab_pin.sym} 20 630 0 1 {name=p67 lab=CT}
C {lab_pin.sym} 20 600 0 1 {name=p68 lab=VSS}
T {input pair, short for speed} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MA3 model=sg13_hv_pmos w=4u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p69 lab=VDDA}
C {lab_pin.sym} 280 600 0 0 {name=p70 lab=CD}
C {lab_pin.sym} 320 630 0 1 {name=p71 lab=CD}
C {lab_pin.sym} 320 600 0 1 {name=p72 lab=VDDA}
T {mirror load} 330 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MA4 model=sg13_hv_pmos w=4u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p73 lab=VDDA}
C {lab_pin.sym} 580 600 0 0 {name=p74 lab=CD}
C {lab_pin.sym} 620 630 0 1 {name=p75 lab=CO}
C {lab_pin.sym} 620 600 0 1 {name=p76 lab=VDDA}
T {mirror load} 630 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MPR model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=p77 lab=VDDA}
C {lab_pin.sym} 880 600 0 0 {name=p78 lab=REF_A}
C {lab_pin.sym} 920 630 0 1 {name=p79 lab=RB}
C {lab_pin.sym} 920 600 0 1 {name=p80 lab=VDDA}
T {NAND pull-up, RB rises and resets the ramp when REF_A falls} 930 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MNR model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p81 lab=RB}
C {lab_pin.sym} 1180 600 0 0 {name=p82 lab=REF_A}
C {lab_pin.sym} 1220 630 0 1 {name=p83 lab=RBS}
C {lab_pin.sym} 1220 600 0 1 {name=p84 lab=VSS}
T {NAND of REF_A and SS_EN: RB falls within 50 ps of the sampling edge} 1230 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MPE model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=p85 lab=VDDA}
C {lab_pin.sym} 1480 600 0 0 {name=p86 lab=SS_EN}
C {lab_pin.sym} 1520 630 0 1 {name=p87 lab=RB}
C {lab_pin.sym} 1520 600 0 1 {name=p88 lab=VDDA}
T {holds RB high with SS_EN low, so neither the ramp nor the pulse starts} 1530 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MNE model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=p89 lab=RBS}
C {lab_pin.sym} 1780 600 0 0 {name=p90 lab=SS_EN}
C {lab_pin.sym} 1820 630 0 1 {name=p91 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=p92 lab=VSS}
T {NAND foot, static, wide so that RB falls as fast as from one device} 1830 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MG2 model=sg13_hv_pmos w=8u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p97 lab=G2}
C {lab_pin.sym} -20 900 0 0 {name=p98 lab=RB}
C {lab_pin.sym} 20 930 0 1 {name=p99 lab=PULSE}
C {lab_pin.sym} 20 900 0 1 {name=p100 lab=VDDA}
T {RB next to PULSE: G2 is charged before the edge, so the pulse starts about 0.3 ns after REF_A} 30 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MG3 model=sg13_hv_pmos w=4u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=p101 lab=VDDA}
C {lab_pin.sym} 280 900 0 0 {name=p102 lab=CO}
C {lab_pin.sym} 320 930 0 1 {name=p103 lab=G2}
C {lab_pin.sym} 320 900 0 1 {name=p104 lab=VDDA}
T {NOR2 pull-up on CO, small to load the comparator lightly} 330 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MG4 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=p105 lab=PULSE}
C {lab_pin.sym} 580 900 0 0 {name=p106 lab=CO}
C {lab_pin.sym} 620 930 0 1 {name=p107 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=p108 lab=VSS}
T {ends the pulse straight from the comparator} 630 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 0 {name=MG5 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=p109 lab=PULSE}
C {lab_pin.sym} 880 900 0 0 {name=p110 lab=RB}
C {lab_pin.sym} 920 930 0 1 {name=p111 lab=VSS}
C {lab_pin.sym} 920 900 0 1 {name=p112 lab=VSS}
T {NOR2} 930 830 0 0 0.2 0.2 {}
C {capa.sym} 1500 900 0 0 {name=CW1 value=5f}
C {lab_pin.sym} 1500 870 0 1 {name=p117 lab=VC}
C {lab_pin.sym} 1500 930 0 1 {name=p118 lab=VSS}
T {wire estimate} 1530 830 0 0 0.2 0.2 {}
C {capa.sym} 1800 900 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 1800 870 0 1 {name=p119 lab=CO}
C {lab_pin.sym} 1800 930 0 1 {name=p120 lab=VSS}
T {wire estimate} 1830 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MTH model=sg13_hv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=p121 lab=VDDA}
C {lab_pin.sym} -20 1200 0 0 {name=p122 lab=PB}
C {lab_pin.sym} 20 1230 0 1 {name=p123 lab=VTH}
C {lab_pin.sym} 20 1200 0 1 {name=p124 lab=VDDA}
T {IB copy for the threshold, same size as MB2} 30 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RTH w=1e-6 l=256e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 1 {name=p125 lab=VTH}
C {lab_pin.sym} 300 1230 0 1 {name=p126 lab=VSS}
T {IB x RTH, 1.3 V at 27 C. It rises with the ramp current, so tau_pul = C x RTH / 5 is flat over temperature.} 330 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CTH model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=p127 lab=VTH}
C {lab_pin.sym} 600 1230 0 1 {name=p128 lab=VSS}
T {holds VTH against the comparator kick} 630 1130 0 0 0.2 0.2 {}
T {VREF is left unconnected. A VMID threshold made tau_pul fall as 1/T, which the core loop gain does not want,
and the port stays for the fixed interface.} -400 -760 0 0 0.3 0.3 {}
