v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=PD}
C {opin.sym} -400 -510 0 0 {name=p3 lab=IB_RING}
C {opin.sym} -400 -480 0 0 {name=p4 lab=IB_VT}
C {opin.sym} -400 -450 0 0 {name=p5 lab=IB_DIV}
C {opin.sym} -400 -420 0 0 {name=p6 lab=IB_PRE}
C {opin.sym} -400 -390 0 0 {name=p7 lab=IB_FCP}
C {opin.sym} -400 -360 0 0 {name=p8 lab=IB_PUL}
C {opin.sym} -400 -330 0 0 {name=p9 lab=IB_GM}
C {opin.sym} -400 -300 0 0 {name=p10 lab=IB_MON}
C {opin.sym} -400 -270 0 0 {name=p11 lab=VMID}
C {opin.sym} -400 -240 0 0 {name=p12 lab=VTH_HI}
C {opin.sym} -400 -210 0 0 {name=p13 lab=VTH_LO}
T {MOS junction areas come from the kit subcircuit (as, ad, ps, pd computed from w and ng).} -400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 model=sg13_hv_pmos w=24u l=3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p14 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=p15 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=p16 lab=PG}
C {lab_pin.sym} 20 0 0 1 {name=p17 lab=VDDA}
T {mirror diode, L=3u for matching} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 model=sg13_hv_nmos w=24u l=6u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p18 lab=PG}
C {lab_pin.sym} 280 0 0 0 {name=p19 lab=NG}
C {lab_pin.sym} 320 30 0 1 {name=p20 lab=QE8}
C {lab_pin.sym} 320 0 0 1 {name=p21 lab=VSS}
T {offset adds to dVbe, large area} 330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 -30 0 1 {name=p22 lab=QE8}
C {lab_pin.sym} 580 0 0 0 {name=p23 lab=QE8}
C {lab_pin.sym} 620 30 0 1 {name=p24 lab=RE}
C {lab_pin.sym} 620 0 0 1 {name=p25 lab=VSS}
T {half of the x8 side} 630 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 920 -30 0 1 {name=p26 lab=QE8}
C {lab_pin.sym} 880 0 0 0 {name=p27 lab=QE8}
C {lab_pin.sym} 920 30 0 1 {name=p28 lab=RE}
C {lab_pin.sym} 920 0 0 1 {name=p29 lab=VSS}
T {half of the x8 side} 930 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=1e-6 l=10.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=p30 lab=RE}
C {lab_pin.sym} 1200 30 0 1 {name=p31 lab=VSS}
T {dVbe/R1 sets 20 uA} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP2 model=sg13_hv_pmos w=24u l=3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p32 lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=p33 lab=PG}
C {lab_pin.sym} 1520 30 0 1 {name=p34 lab=NG}
C {lab_pin.sym} 1520 0 0 1 {name=p35 lab=VDDA}
T {same as MP1, 1:1 core} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN2 model=sg13_hv_nmos w=24u l=6u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p36 lab=NG}
C {lab_pin.sym} 1780 0 0 0 {name=p37 lab=NG}
C {lab_pin.sym} 1820 30 0 1 {name=p38 lab=QE1}
C {lab_pin.sym} 1820 0 0 1 {name=p39 lab=VSS}
T {L=6u: Vds change must not shift Vgs} 1830 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 1 {name=p40 lab=QE1}
C {lab_pin.sym} 2080 0 0 0 {name=p41 lab=QE1}
C {lab_pin.sym} 2120 30 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=p43 lab=VSS}
T {unit side} 2130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MSU model=sg13_hv_pmos w=0.3u l=20u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p44 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=p45 lab=PD}
C {lab_pin.sym} 20 330 0 1 {name=p46 lab=ST}
C {lab_pin.sym} 20 300 0 1 {name=p47 lab=VDDA}
T {weak pull-up, about 1 uA} 30 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MSD model=sg13_hv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p48 lab=ST}
C {lab_pin.sym} 280 300 0 0 {name=p49 lab=NG}
C {lab_pin.sym} 320 330 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=p51 lab=VSS}
T {releases start-up once NG is up} 330 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MST model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p52 lab=PG}
C {lab_pin.sym} 580 300 0 0 {name=p53 lab=ST}
C {lab_pin.sym} 620 330 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=p55 lab=VSS}
T {kick current into the core} 630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MSP model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p56 lab=ST}
C {lab_pin.sym} 880 300 0 0 {name=p57 lab=PD}
C {lab_pin.sym} 920 330 0 1 {name=p58 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=p59 lab=VSS}
T {start-up held off in power-down} 930 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MIP model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p60 lab=VDDA}
C {lab_pin.sym} 1180 300 0 0 {name=p61 lab=PD}
C {lab_pin.sym} 1220 330 0 1 {name=p62 lab=PDB}
C {lab_pin.sym} 1220 300 0 1 {name=p63 lab=VDDA}
T {PD inverter} 1230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MIN model=sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=p64 lab=PDB}
C {lab_pin.sym} 1480 300 0 0 {name=p65 lab=PD}
C {lab_pin.sym} 1520 330 0 1 {name=p66 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=p67 lab=VSS}
T {PD inverter} 1530 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=MPD model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=p68 lab=VDDA}
C {lab_pin.sym} 1780 300 0 0 {name=p69 lab=PDB}
C {lab_pin.sym} 1820 330 0 1 {name=p70 lab=PG}
C {lab_pin.sym} 1820 300 0 1 {name=p71 lab=VDDA}
T {power-down: mirrors off} 1830 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MND model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=p72 lab=NG}
C {lab_pin.sym} 2080 300 0 0 {name=p73 lab=PD}
C {lab_pin.sym} 2120 330 0 1 {name=p74 lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=p75 lab=VSS}
T {power-down: NG to ground} 2130 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MO0 model=sg13_hv_pmos w=24u l=3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p76 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=p77 lab=PG}
C {lab_pin.sym} 20 630 0 1 {name=p78 lab=IB_RING}
C {lab_pin.sym} 20 600 0 1 {name=p79 lab=VDDA}
T {20 uA out, same as MP1, L=3u for 0.5 % compliance} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MO1 model=sg13_hv_pmos w=24u l=3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p80 lab=VDDA}
C {lab_pin.sym} 280 600 0 0 {name=p81 lab=PG}
C {lab_pin.sym} 320 630 0 1 {name=p82 lab=IB_VT}
C {lab_pin.sym} 320 600 0 1 {name=p83 lab=VDDA}
T {same as MO0} 330 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MO2 model=sg13_hv_pmos w=24u l=3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p84 lab=VDDA}
C {lab_pin.sym} 580 600 0 0 {name=p85 lab=PG}
C {lab_pin.sym} 620 630 0 1 {name=p86 lab=IB_DIV}
C {lab_pin.sym} 620 600 0 1 {name=p87 lab=VDDA}
T {same as MO0} 630 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MO3 model=sg13_hv_pmos w=24u l=3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=p88 lab=VDDA}
C {lab_pin.sym} 880 600 0 0 {name=p89 lab=PG}
C {lab_pin.sym} 920 630 0 1 {name=p90 lab=IB_PRE}
C {lab_pin.sym} 920 600 0 1 {name=p91 lab=VDDA}
T {same as MO0} 930 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MO4 model=sg13_hv_pmos w=24u l=3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p92 lab=VDDA}
C {lab_pin.sym} 1180 600 0 0 {name=p93 lab=PG}
C {lab_pin.sym} 1220 630 0 1 {name=p94 lab=IB_FCP}
C {lab_pin.sym} 1220 600 0 1 {name=p95 lab=VDDA}
T {same as MO0} 1230 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MO5 model=sg13_hv_pmos w=24u l=3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=p96 lab=VDDA}
C {lab_pin.sym} 1480 600 0 0 {name=p97 lab=PG}
C {lab_pin.sym} 1520 630 0 1 {name=p98 lab=IB_PUL}
C {lab_pin.sym} 1520 600 0 1 {name=p99 lab=VDDA}
T {same as MO0} 1530 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MO6 model=sg13_hv_pmos w=24u l=3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=p100 lab=VDDA}
C {lab_pin.sym} 1780 600 0 0 {name=p101 lab=PG}
C {lab_pin.sym} 1820 630 0 1 {name=p102 lab=IB_GM}
C {lab_pin.sym} 1820 600 0 1 {name=p103 lab=VDDA}
T {same as MO0} 1830 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MO7 model=sg13_hv_pmos w=24u l=3u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=p104 lab=VDDA}
C {lab_pin.sym} 2080 600 0 0 {name=p105 lab=PG}
C {lab_pin.sym} 2120 630 0 1 {name=p106 lab=IB_MON}
C {lab_pin.sym} 2120 600 0 1 {name=p107 lab=VDDA}
T {same as MO0} 2130 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MR model=sg13_hv_pmos w=24u l=3u ng=4 m=2 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p108 lab=VDDA}
C {lab_pin.sym} -20 900 0 0 {name=p109 lab=PG}
C {lab_pin.sym} 20 930 0 1 {name=p110 lab=VTH_HI}
C {lab_pin.sym} 20 900 0 1 {name=p111 lab=VDDA}
T {40 uA into the reference branch} 30 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R2 w=0.5e-6 l=26.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 1 {name=p112 lab=VTH_HI}
C {lab_pin.sym} 300 930 0 1 {name=p113 lab=RX}
T {PTAT share cancels Vbe slope} 330 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 870 0 1 {name=p114 lab=RX}
C {lab_pin.sym} 580 900 0 0 {name=p115 lab=RB}
C {lab_pin.sym} 620 930 0 1 {name=p116 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=p117 lab=VSS}
T {Vbe multiplier, gain 1.76} 630 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 900 0 0 {name=RA w=1e-6 l=107.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 1 {name=p118 lab=RX}
C {lab_pin.sym} 900 930 0 1 {name=p119 lab=RB}
T {Vbe multiplier} 930 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 900 0 0 {name=RB w=1e-6 l=140.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=p120 lab=RB}
C {lab_pin.sym} 1200 930 0 1 {name=p121 lab=VSS}
T {ratio with RA, about 4 uA} 1230 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 900 0 0 {name=RD1 w=1e-6 l=33.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 1 {name=p122 lab=VTH_HI}
C {lab_pin.sym} 1500 930 0 1 {name=p123 lab=TM}
T {threshold ladder} 1530 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 900 0 0 {name=RD2 w=1e-6 l=33.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 1 {name=p124 lab=TM}
C {lab_pin.sym} 1800 930 0 1 {name=p125 lab=VTH_LO}
T {same as RD1} 1830 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 900 0 0 {name=RD3 w=1e-6 l=62.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 870 0 1 {name=p126 lab=VTH_LO}
C {lab_pin.sym} 2100 930 0 1 {name=p127 lab=VSS}
T {0.85 V tap} 2130 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPB model=sg13_hv_pmos w=24u l=3u ng=4 m=2 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=p128 lab=VDDA}
C {lab_pin.sym} -20 1200 0 0 {name=p129 lab=PG}
C {lab_pin.sym} 20 1230 0 1 {name=p130 lab=NB}
C {lab_pin.sym} 20 1200 0 1 {name=p131 lab=VDDA}
T {40 uA buffer tail} 30 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MB model=sg13_hv_nmos w=8u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=p132 lab=NB}
C {lab_pin.sym} 280 1200 0 0 {name=p133 lab=NB}
C {lab_pin.sym} 320 1230 0 1 {name=p134 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=p135 lab=VSS}
T {tail mirror diode} 330 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MT model=sg13_hv_nmos w=8u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=p136 lab=TAIL}
C {lab_pin.sym} 580 1200 0 0 {name=p137 lab=NB}
C {lab_pin.sym} 620 1230 0 1 {name=p138 lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=p139 lab=VSS}
T {same as MB} 630 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MA1 model=sg13_hv_nmos w=10u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=p140 lab=LA}
C {lab_pin.sym} 880 1200 0 0 {name=p141 lab=TM}
C {lab_pin.sym} 920 1230 0 1 {name=p142 lab=TAIL}
C {lab_pin.sym} 920 1200 0 1 {name=p143 lab=VSS}
T {input pair, offset about 2 mV} 930 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MA2 model=sg13_hv_nmos w=10u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=p144 lab=LB}
C {lab_pin.sym} 1180 1200 0 0 {name=p145 lab=VMID}
C {lab_pin.sym} 1220 1230 0 1 {name=p146 lab=TAIL}
C {lab_pin.sym} 1220 1200 0 1 {name=p147 lab=VSS}
T {same as MA1} 1230 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=ML1 model=sg13_hv_pmos w=6u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=p148 lab=VDDA}
C {lab_pin.sym} 1480 1200 0 0 {name=p149 lab=LA}
C {lab_pin.sym} 1520 1230 0 1 {name=p150 lab=LA}
C {lab_pin.sym} 1520 1200 0 1 {name=p151 lab=VDDA}
T {load diode} 1530 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=ML2 model=sg13_hv_pmos w=6u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=p152 lab=VDDA}
C {lab_pin.sym} 1780 1200 0 0 {name=p153 lab=LB}
C {lab_pin.sym} 1820 1230 0 1 {name=p154 lab=LB}
C {lab_pin.sym} 1820 1200 0 1 {name=p155 lab=VDDA}
T {load diode} 1830 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=MUP model=sg13_hv_pmos w=6u l=1u ng=1 m=6 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=p156 lab=VDDA}
C {lab_pin.sym} 2080 1200 0 0 {name=p157 lab=LA}
C {lab_pin.sym} 2120 1230 0 1 {name=p158 lab=VMID}
C {lab_pin.sym} 2120 1200 0 1 {name=p159 lab=VDDA}
T {x6: sources 240 uA into the preset} 2130 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MX model=sg13_hv_pmos w=6u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=p160 lab=VDDA}
C {lab_pin.sym} -20 1500 0 0 {name=p161 lab=LB}
C {lab_pin.sym} 20 1530 0 1 {name=p162 lab=NX}
C {lab_pin.sym} 20 1500 0 1 {name=p163 lab=VDDA}
T {same as ML2} 30 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1500 0 0 {name=MXN model=sg13_hv_nmos w=3u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=p164 lab=NX}
C {lab_pin.sym} 280 1500 0 0 {name=p165 lab=NX}
C {lab_pin.sym} 320 1530 0 1 {name=p166 lab=VSS}
C {lab_pin.sym} 320 1500 0 1 {name=p167 lab=VSS}
T {sink mirror diode} 330 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MDN model=sg13_hv_nmos w=3u l=1u ng=1 m=6 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=p168 lab=VMID}
C {lab_pin.sym} 580 1500 0 0 {name=p169 lab=NX}
C {lab_pin.sym} 620 1530 0 1 {name=p170 lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=p171 lab=VSS}
T {x6: sinks 240 uA from the preset} 630 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=MVP model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=p172 lab=VMID}
C {lab_pin.sym} 880 1500 0 0 {name=p173 lab=PD}
C {lab_pin.sym} 920 1530 0 1 {name=p174 lab=VSS}
C {lab_pin.sym} 920 1500 0 1 {name=p175 lab=VSS}
T {VMID to 0 in power-down} 930 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=p176 lab=VMID}
C {lab_pin.sym} 1200 1530 0 1 {name=p177 lab=VSS}
T {output pole when the preset switch is open} 1230 1430 0 0 0.2 0.2 {}
C {capa.sym} 1500 1500 0 0 {name=CW1 value=60f}
C {lab_pin.sym} 1500 1470 0 1 {name=p178 lab=PG}
C {lab_pin.sym} 1500 1530 0 1 {name=p179 lab=VSS}
T {wire estimate} 1530 1430 0 0 0.2 0.2 {}
C {capa.sym} 1800 1500 0 0 {name=CW2 value=10f}
C {lab_pin.sym} 1800 1470 0 1 {name=p180 lab=NG}
C {lab_pin.sym} 1800 1530 0 1 {name=p181 lab=VSS}
T {wire estimate} 1830 1430 0 0 0.2 0.2 {}
C {capa.sym} 2100 1500 0 0 {name=CW3 value=10f}
C {lab_pin.sym} 2100 1470 0 1 {name=p182 lab=VTH_HI}
C {lab_pin.sym} 2100 1530 0 1 {name=p183 lab=VSS}
T {wire estimate} 2130 1430 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=CW4 value=30f}
C {lab_pin.sym} 0 1770 0 1 {name=p184 lab=VMID}
C {lab_pin.sym} 0 1830 0 1 {name=p185 lab=VSS}
T {wire estimate} 30 1730 0 0 0.2 0.2 {}
C {capa.sym} 300 1800 0 0 {name=CW5 value=10f}
C {lab_pin.sym} 300 1770 0 1 {name=p186 lab=LA}
C {lab_pin.sym} 300 1830 0 1 {name=p187 lab=VSS}
T {wire estimate} 330 1730 0 0 0.2 0.2 {}
