v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=VTUNE}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=VTH_HI}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=VTH_LO}
C {opin.sym} -400 -420 0 0 {name=p6 lab=VT_HIGH}
C {opin.sym} -400 -390 0 0 {name=p7 lab=VT_LOW}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=IB}
T {MOS junction areas come from the kit subcircuit (as, ad, ps, pd computed from w and ng).} -400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 model=sg13_hv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p12 lab=VSS}
T {IB termination, 20 uA} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MB1 model=sg13_hv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p13 lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=p14 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=p16 lab=VSS}
T {20 uA for the PMOS rail} 330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MB2 model=sg13_hv_pmos w=8u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p17 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=p18 lab=PB}
C {lab_pin.sym} 620 30 0 1 {name=p19 lab=PB}
C {lab_pin.sym} 620 0 0 1 {name=p20 lab=VDDA}
T {PMOS bias diode} 630 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MHT model=sg13_hv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p21 lab=HT}
C {lab_pin.sym} 880 0 0 0 {name=p22 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=p23 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=p24 lab=VSS}
T {tail 20 uA} 930 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MH1 model=sg13_hv_nmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p25 lab=HD}
C {lab_pin.sym} 1180 0 0 0 {name=p26 lab=VTUNE}
C {lab_pin.sym} 1220 30 0 1 {name=p27 lab=HT}
C {lab_pin.sym} 1220 0 0 1 {name=p28 lab=VSS}
T {input pair} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MH2 model=sg13_hv_nmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p29 lab=HO}
C {lab_pin.sym} 1480 0 0 0 {name=p30 lab=VTH_HI}
C {lab_pin.sym} 1520 30 0 1 {name=p31 lab=HT}
C {lab_pin.sym} 1520 0 0 1 {name=p32 lab=VSS}
T {input pair} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MH3 model=sg13_hv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p33 lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=p34 lab=HD}
C {lab_pin.sym} 1820 30 0 1 {name=p35 lab=HD}
C {lab_pin.sym} 1820 0 0 1 {name=p36 lab=VDDA}
T {mirror load} 1830 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MH4 model=sg13_hv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=p37 lab=VDDA}
C {lab_pin.sym} 2080 0 0 0 {name=p38 lab=HD}
C {lab_pin.sym} 2120 30 0 1 {name=p39 lab=HO}
C {lab_pin.sym} 2120 0 0 1 {name=p40 lab=VDDA}
T {mirror load} 2130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MH5 model=sg13_hv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p41 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=p42 lab=HO}
C {lab_pin.sym} 20 330 0 1 {name=p43 lab=HN}
C {lab_pin.sym} 20 300 0 1 {name=p44 lab=VDDA}
T {gain stage, same density as MH3 for zero offset} 30 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MH6 model=sg13_hv_nmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p45 lab=HN}
C {lab_pin.sym} 280 300 0 0 {name=p46 lab=IB}
C {lab_pin.sym} 320 330 0 1 {name=p47 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=p48 lab=VSS}
T {10 uA load} 330 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MH7 model=sg13_hv_pmos w=0.45u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p49 lab=VDDA}
C {lab_pin.sym} 580 300 0 0 {name=p50 lab=PB}
C {lab_pin.sym} 620 330 0 1 {name=p51 lab=HH}
C {lab_pin.sym} 620 300 0 1 {name=p52 lab=VDDA}
T {about 1 uA: 22 mV of hysteresis} 630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MH8 model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p53 lab=HH}
C {lab_pin.sym} 880 300 0 0 {name=p54 lab=HN}
C {lab_pin.sym} 920 330 0 1 {name=p55 lab=HO}
C {lab_pin.sym} 920 300 0 1 {name=p56 lab=VDDA}
T {on while VT_HIGH is asserted} 930 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MH9 model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p57 lab=VDDD}
C {lab_pin.sym} 1180 300 0 0 {name=p58 lab=HN}
C {lab_pin.sym} 1220 330 0 1 {name=p59 lab=VT_HIGH}
C {lab_pin.sym} 1220 300 0 1 {name=p60 lab=VDDD}
T {hv inverter on VDDD shifts down} 1230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MH10 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=p61 lab=VT_HIGH}
C {lab_pin.sym} 1480 300 0 0 {name=p62 lab=HN}
C {lab_pin.sym} 1520 330 0 1 {name=p63 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=p64 lab=VSS}
T {hv inverter on VDDD shifts down} 1530 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=MLT model=sg13_hv_pmos w=8u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=p65 lab=VDDA}
C {lab_pin.sym} 1780 300 0 0 {name=p66 lab=PB}
C {lab_pin.sym} 1820 330 0 1 {name=p67 lab=LT}
C {lab_pin.sym} 1820 300 0 1 {name=p68 lab=VDDA}
T {tail 20 uA} 1830 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=ML1 model=sg13_hv_pmos w=8u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=p69 lab=LT}
C {lab_pin.sym} 2080 300 0 0 {name=p70 lab=VTUNE}
C {lab_pin.sym} 2120 330 0 1 {name=p71 lab=LO}
C {lab_pin.sym} 2120 300 0 1 {name=p72 lab=LT}
T {input pair, bulk to source} 2130 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=ML2 model=sg13_hv_pmos w=8u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p73 lab=LT}
C {lab_pin.sym} -20 600 0 0 {name=p74 lab=VTH_LO}
C {lab_pin.sym} 20 630 0 1 {name=p75 lab=LD}
C {lab_pin.sym} 20 600 0 1 {name=p76 lab=LT}
T {input pair, bulk to source} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=ML3 model=sg13_hv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p77 lab=LD}
C {lab_pin.sym} 280 600 0 0 {name=p78 lab=LD}
C {lab_pin.sym} 320 630 0 1 {name=p79 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=p80 lab=VSS}
T {mirror load} 330 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=ML4 model=sg13_hv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p81 lab=LO}
C {lab_pin.sym} 580 600 0 0 {name=p82 lab=LD}
C {lab_pin.sym} 620 630 0 1 {name=p83 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=p84 lab=VSS}
T {mirror load} 630 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=ML5 model=sg13_hv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=p85 lab=LN}
C {lab_pin.sym} 880 600 0 0 {name=p86 lab=LO}
C {lab_pin.sym} 920 630 0 1 {name=p87 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=p88 lab=VSS}
T {gain stage, same density as ML3 for zero offset} 930 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=ML6 model=sg13_hv_pmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p89 lab=VDDA}
C {lab_pin.sym} 1180 600 0 0 {name=p90 lab=PB}
C {lab_pin.sym} 1220 630 0 1 {name=p91 lab=LN}
C {lab_pin.sym} 1220 600 0 1 {name=p92 lab=VDDA}
T {10 uA load} 1230 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=ML7 model=sg13_hv_pmos w=0.35u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=p93 lab=VDDA}
C {lab_pin.sym} 1480 600 0 0 {name=p94 lab=PB}
C {lab_pin.sym} 1520 630 0 1 {name=p95 lab=LH}
C {lab_pin.sym} 1520 600 0 1 {name=p96 lab=VDDA}
T {about 1 uA: 22 mV of hysteresis} 1530 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=ML8 model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=p97 lab=LH}
C {lab_pin.sym} 1780 600 0 0 {name=p98 lab=LN}
C {lab_pin.sym} 1820 630 0 1 {name=p99 lab=LO}
C {lab_pin.sym} 1820 600 0 1 {name=p100 lab=VDDA}
T {on while VT_LOW is asserted} 1830 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=ML9 model=sg13_hv_pmos w=2u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=p101 lab=VDDD}
C {lab_pin.sym} 2080 600 0 0 {name=p102 lab=LN}
C {lab_pin.sym} 2120 630 0 1 {name=p103 lab=VT_LOW}
C {lab_pin.sym} 2120 600 0 1 {name=p104 lab=VDDD}
T {hv inverter on VDDD shifts down} 2130 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=ML10 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p105 lab=VT_LOW}
C {lab_pin.sym} -20 900 0 0 {name=p106 lab=LN}
C {lab_pin.sym} 20 930 0 1 {name=p107 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=p108 lab=VSS}
T {hv inverter on VDDD shifts down} 30 830 0 0 0.2 0.2 {}
C {capa.sym} 300 900 0 0 {name=CW1 value=3f}
C {lab_pin.sym} 300 870 0 1 {name=p109 lab=HO}
C {lab_pin.sym} 300 930 0 1 {name=p110 lab=VSS}
T {wire estimate} 330 830 0 0 0.2 0.2 {}
C {capa.sym} 600 900 0 0 {name=CW2 value=3f}
C {lab_pin.sym} 600 870 0 1 {name=p111 lab=LO}
C {lab_pin.sym} 600 930 0 1 {name=p112 lab=VSS}
T {wire estimate} 630 830 0 0 0.2 0.2 {}
