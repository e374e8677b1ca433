v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=REF}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=FB}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=SYNC}
C {ipin.sym} -600 -650 0 0 {name=p6 lab=DZ_EN}
C {opin.sym} -600 -620 0 0 {name=p7 lab=UP}
C {opin.sym} -600 -590 0 0 {name=p8 lab=DN}
C {opin.sym} -600 -560 0 0 {name=p9 lab=UP_RAW}
C {opin.sym} -600 -530 0 0 {name=p10 lab=DN_RAW}
T {Every MOS takes its junction areas from the kit subcircuit (as, ad, ps, pd left at 0).} -60 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 250 0 0 {name=x3 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80 250 0 1 {name=l11 lab=reset_n}
C {lab_pin.sym} -80 210 0 0 {name=l12 lab=UP_RAW}
C {lab_pin.sym} -80 250 0 0 {name=l13 lab=DN_RAW}
C {lab_pin.sym} -80 290 0 0 {name=l14 lab=SYNC}
T {reset on both high or SYNC} -60 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 250 0 0 {name=x4 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 440 250 0 1 {name=l15 lab=clear_n}
C {lab_pin.sym} 360 250 0 0 {name=l16 lab=reset_n}
T {reset delay so both outputs rise fully} 340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=P10 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 280 0 1 {name=l17 lab=clear}
C {lab_pin.sym} 780 250 0 0 {name=l18 lab=clear_n}
C {lab_pin.sym} 820 220 0 1 {name=l19 lab=VDDD}
C {lab_pin.sym} 820 250 0 1 {name=l20 lab=VDDD}
T {clear drives four 0.5u gates} 740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=N10 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l21 lab=clear}
C {lab_pin.sym} 1180 250 0 0 {name=l22 lab=clear_n}
C {lab_pin.sym} 1220 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l24 lab=VSS}
T {half the PMOS width} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=P21 model=sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 280 0 1 {name=l25 lab=arm_up_s}
C {lab_pin.sym} 1580 250 0 0 {name=l26 lab=clear}
C {lab_pin.sym} 1620 220 0 1 {name=l27 lab=VDDD}
C {lab_pin.sym} 1620 250 0 1 {name=l28 lab=VDDD}
T {no re-arm while clear is high} 1540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=P22 model=sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l29 lab=arm_up}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=REF}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=arm_up_s}
C {lab_pin.sym} 20 500 0 1 {name=l32 lab=VDDD}
T {re-arms while REF is low} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=N21 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l33 lab=arm_up}
C {lab_pin.sym} 380 500 0 0 {name=l34 lab=clear}
C {lab_pin.sym} 420 530 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l36 lab=VSS}
T {disarms, so a REF still high cannot fire again} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=P23 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l37 lab=up_n}
C {lab_pin.sym} 780 500 0 0 {name=l38 lab=clear_n}
C {lab_pin.sym} 820 470 0 1 {name=l39 lab=VDDD}
C {lab_pin.sym} 820 500 0 1 {name=l40 lab=VDDD}
T {clears UP_RAW, 1u overrides the keeper} 740 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=N22 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l41 lab=up_n}
C {lab_pin.sym} 1180 500 0 0 {name=l42 lab=REF}
C {lab_pin.sym} 1220 530 0 1 {name=l43 lab=up_s}
C {lab_pin.sym} 1220 500 0 1 {name=l44 lab=VSS}
T {REF edge sets UP_RAW, 1u overrides the keeper} 1140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=N23 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l45 lab=up_s}
C {lab_pin.sym} 1580 500 0 0 {name=l46 lab=arm_up}
C {lab_pin.sym} 1620 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 500 0 1 {name=l48 lab=VSS}
T {in series, same width} 1540 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=P24 model=sg13_lv_pmos w=0.3e-6 l=1.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l49 lab=up_n}
C {lab_pin.sym} -20 750 0 0 {name=l50 lab=UP_RAW}
C {lab_pin.sym} 20 720 0 1 {name=l51 lab=VDDD}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VDDD}
T {weak keeper holds up_n until the reset} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=N24 model=sg13_lv_nmos w=0.3e-6 l=1.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l53 lab=up_n}
C {lab_pin.sym} 380 750 0 0 {name=l54 lab=UP_RAW}
C {lab_pin.sym} 420 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l56 lab=VSS}
T {weak keeper, long channel} 340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=P25 model=sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 780 0 1 {name=l57 lab=UP_RAW}
C {lab_pin.sym} 780 750 0 0 {name=l58 lab=up_n}
C {lab_pin.sym} 820 720 0 1 {name=l59 lab=VDDD}
C {lab_pin.sym} 820 750 0 1 {name=l60 lab=VDDD}
T {UP_RAW drives window_comp, the ramp and the other gate} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=N25 model=sg13_lv_nmos w=0.75e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l61 lab=UP_RAW}
C {lab_pin.sym} 1180 750 0 0 {name=l62 lab=up_n}
C {lab_pin.sym} 1220 780 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l64 lab=VSS}
T {half the PMOS width} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 750 0 0 {name=P31 model=sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 780 0 1 {name=l65 lab=arm_dn_s}
C {lab_pin.sym} 1580 750 0 0 {name=l66 lab=clear}
C {lab_pin.sym} 1620 720 0 1 {name=l67 lab=VDDD}
C {lab_pin.sym} 1620 750 0 1 {name=l68 lab=VDDD}
T {no re-arm while clear is high} 1540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=P32 model=sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l69 lab=arm_dn}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=FB}
C {lab_pin.sym} 20 970 0 1 {name=l71 lab=arm_dn_s}
C {lab_pin.sym} 20 1000 0 1 {name=l72 lab=VDDD}
T {re-arms while FB is low} -60 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=N31 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l73 lab=arm_dn}
C {lab_pin.sym} 380 1000 0 0 {name=l74 lab=clear}
C {lab_pin.sym} 420 1030 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l76 lab=VSS}
T {disarms, so a FB still high cannot fire again} 340 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=P33 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l77 lab=dn_n}
C {lab_pin.sym} 780 1000 0 0 {name=l78 lab=clear_n}
C {lab_pin.sym} 820 970 0 1 {name=l79 lab=VDDD}
C {lab_pin.sym} 820 1000 0 1 {name=l80 lab=VDDD}
T {clears DN_RAW, 1u overrides the keeper} 740 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=N32 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l81 lab=dn_n}
C {lab_pin.sym} 1180 1000 0 0 {name=l82 lab=FB}
C {lab_pin.sym} 1220 1030 0 1 {name=l83 lab=dn_s}
C {lab_pin.sym} 1220 1000 0 1 {name=l84 lab=VSS}
T {FB edge sets DN_RAW, 1u overrides the keeper} 1140 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=N33 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l85 lab=dn_s}
C {lab_pin.sym} 1580 1000 0 0 {name=l86 lab=arm_dn}
C {lab_pin.sym} 1620 1030 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1620 1000 0 1 {name=l88 lab=VSS}
T {in series, same width} 1540 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=P34 model=sg13_lv_pmos w=0.3e-6 l=1.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l89 lab=dn_n}
C {lab_pin.sym} -20 1250 0 0 {name=l90 lab=DN_RAW}
C {lab_pin.sym} 20 1220 0 1 {name=l91 lab=VDDD}
C {lab_pin.sym} 20 1250 0 1 {name=l92 lab=VDDD}
T {weak keeper holds dn_n until the reset} -60 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=N34 model=sg13_lv_nmos w=0.3e-6 l=1.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1220 0 1 {name=l93 lab=dn_n}
C {lab_pin.sym} 380 1250 0 0 {name=l94 lab=DN_RAW}
C {lab_pin.sym} 420 1280 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 1250 0 1 {name=l96 lab=VSS}
T {weak keeper, long channel} 340 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=P35 model=sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1280 0 1 {name=l97 lab=DN_RAW}
C {lab_pin.sym} 780 1250 0 0 {name=l98 lab=dn_n}
C {lab_pin.sym} 820 1220 0 1 {name=l99 lab=VDDD}
C {lab_pin.sym} 820 1250 0 1 {name=l100 lab=VDDD}
T {DN_RAW drives window_comp, the ramp and the other gate} 740 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=N35 model=sg13_lv_nmos w=0.75e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l101 lab=DN_RAW}
C {lab_pin.sym} 1180 1250 0 0 {name=l102 lab=dn_n}
C {lab_pin.sym} 1220 1280 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 1250 0 1 {name=l104 lab=VSS}
T {half the PMOS width} 1140 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=P41 model=sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1280 0 1 {name=l105 lab=ramp_up}
C {lab_pin.sym} 1580 1250 0 0 {name=l106 lab=UP_RAW}
C {lab_pin.sym} 1620 1220 0 1 {name=l107 lab=VDDD}
C {lab_pin.sym} 1620 1250 0 1 {name=l108 lab=VDDD}
T {0.5u recharges the ramp in about 1 ns} 1540 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=N41 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l109 lab=tail_up}
C {lab_pin.sym} -20 1500 0 0 {name=l110 lab=UP_RAW}
C {lab_pin.sym} 20 1530 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l112 lab=VSS}
T {2u keeps Ron under 10 % of R1} -60 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l113 lab=ramp_up}
C {lab_pin.sym} 400 1530 0 0 {name=l114 lab=tail_up}
T {R1 C1 set the dead zone} 340 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l115 lab=ramp_up}
C {lab_pin.sym} 800 1530 0 0 {name=l116 lab=VSS}
T {8.2u square gives DZ 1.07 ns at tt} 740 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=P42 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l117 lab=gup1}
C {lab_pin.sym} 1180 1500 0 0 {name=l118 lab=up_n}
C {lab_pin.sym} 1220 1470 0 1 {name=l119 lab=VDDD}
C {lab_pin.sym} 1220 1500 0 1 {name=l120 lab=VDDD}
T {UP only while UP_RAW is high,} 1140 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=P43 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l121 lab=gup2}
C {lab_pin.sym} 1580 1500 0 0 {name=l122 lab=DN_RAW}
C {lab_pin.sym} 1620 1470 0 1 {name=l123 lab=gup1}
C {lab_pin.sym} 1620 1500 0 1 {name=l124 lab=VDDD}
T {DN_RAW low} 1540 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=P44 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l125 lab=up_diff}
C {lab_pin.sym} -20 1750 0 0 {name=l126 lab=ramp_up}
C {lab_pin.sym} 20 1720 0 1 {name=l127 lab=gup2}
C {lab_pin.sym} 20 1750 0 1 {name=l128 lab=VDDD}
T {and the ramp tripped or DZ_EN low} -60 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1750 0 0 {name=P45 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1780 0 1 {name=l129 lab=up_diff}
C {lab_pin.sym} 380 1750 0 0 {name=l130 lab=DZ_EN}
C {lab_pin.sym} 420 1720 0 1 {name=l131 lab=gup2}
C {lab_pin.sym} 420 1750 0 1 {name=l132 lab=VDDD}
T {three in series, twice the NMOS width} 340 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=N42 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l133 lab=up_diff}
C {lab_pin.sym} 780 1750 0 0 {name=l134 lab=up_n}
C {lab_pin.sym} 820 1780 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 820 1750 0 1 {name=l136 lab=VSS}
T {UP off while UP_RAW is low} 740 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=N43 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l137 lab=up_diff}
C {lab_pin.sym} 1180 1750 0 0 {name=l138 lab=DN_RAW}
C {lab_pin.sym} 1220 1780 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1220 1750 0 1 {name=l140 lab=VSS}
T {off once DN_RAW rises} 1140 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1750 0 0 {name=N44 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 1 {name=l141 lab=up_diff}
C {lab_pin.sym} 1580 1750 0 0 {name=l142 lab=ramp_up}
C {lab_pin.sym} 1620 1780 0 1 {name=l143 lab=gup3}
C {lab_pin.sym} 1620 1750 0 1 {name=l144 lab=VSS}
T {blocks UP until the ramp trips} 1540 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=N45 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l145 lab=gup3}
C {lab_pin.sym} -20 2000 0 0 {name=l146 lab=DZ_EN}
C {lab_pin.sym} 20 2030 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l148 lab=VSS}
T {dead zone off with DZ_EN low} -60 1910 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 2000 0 0 {name=x9 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 440 2000 0 1 {name=l149 lab=UP}
C {lab_pin.sym} 360 2000 0 0 {name=l150 lab=up_diff}
T {drives the level_up input} 340 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=P51 model=sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2030 0 1 {name=l151 lab=ramp_dn}
C {lab_pin.sym} 780 2000 0 0 {name=l152 lab=DN_RAW}
C {lab_pin.sym} 820 1970 0 1 {name=l153 lab=VDDD}
C {lab_pin.sym} 820 2000 0 1 {name=l154 lab=VDDD}
T {0.5u recharges the ramp in about 1 ns} 740 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=N51 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l155 lab=tail_dn}
C {lab_pin.sym} 1180 2000 0 0 {name=l156 lab=DN_RAW}
C {lab_pin.sym} 1220 2030 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l158 lab=VSS}
T {2u keeps Ron under 10 % of R2} 1140 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2000 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l159 lab=ramp_dn}
C {lab_pin.sym} 1600 2030 0 0 {name=l160 lab=tail_dn}
T {matches R1} 1540 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2250 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2220 0 0 {name=l161 lab=ramp_dn}
C {lab_pin.sym} 0 2280 0 0 {name=l162 lab=VSS}
T {matches C1} -60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2250 0 0 {name=P52 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2280 0 1 {name=l163 lab=gdn1}
C {lab_pin.sym} 380 2250 0 0 {name=l164 lab=dn_n}
C {lab_pin.sym} 420 2220 0 1 {name=l165 lab=VDDD}
C {lab_pin.sym} 420 2250 0 1 {name=l166 lab=VDDD}
T {DN only while DN_RAW is high,} 340 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2250 0 0 {name=P53 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2280 0 1 {name=l167 lab=gdn2}
C {lab_pin.sym} 780 2250 0 0 {name=l168 lab=UP_RAW}
C {lab_pin.sym} 820 2220 0 1 {name=l169 lab=gdn1}
C {lab_pin.sym} 820 2250 0 1 {name=l170 lab=VDDD}
T {UP_RAW low} 740 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=P54 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 2280 0 1 {name=l171 lab=dn_diff}
C {lab_pin.sym} 1180 2250 0 0 {name=l172 lab=ramp_dn}
C {lab_pin.sym} 1220 2220 0 1 {name=l173 lab=gdn2}
C {lab_pin.sym} 1220 2250 0 1 {name=l174 lab=VDDD}
T {and the ramp tripped or DZ_EN low} 1140 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2250 0 0 {name=P55 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2280 0 1 {name=l175 lab=dn_diff}
C {lab_pin.sym} 1580 2250 0 0 {name=l176 lab=DZ_EN}
C {lab_pin.sym} 1620 2220 0 1 {name=l177 lab=gdn2}
C {lab_pin.sym} 1620 2250 0 1 {name=l178 lab=VDDD}
T {three in series, twice the NMOS width} 1540 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=N52 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l179 lab=dn_diff}
C {lab_pin.sym} -20 2500 0 0 {name=l180 lab=dn_n}
C {lab_pin.sym} 20 2530 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 20 2500 0 1 {name=l182 lab=VSS}
T {DN off while DN_RAW is low} -60 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=N53 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2470 0 1 {name=l183 lab=dn_diff}
C {lab_pin.sym} 380 2500 0 0 {name=l184 lab=UP_RAW}
C {lab_pin.sym} 420 2530 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 420 2500 0 1 {name=l186 lab=VSS}
T {off once UP_RAW rises} 340 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=N54 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2470 0 1 {name=l187 lab=dn_diff}
C {lab_pin.sym} 780 2500 0 0 {name=l188 lab=ramp_dn}
C {lab_pin.sym} 820 2530 0 1 {name=l189 lab=gdn3}
C {lab_pin.sym} 820 2500 0 1 {name=l190 lab=VSS}
T {blocks DN until the ramp trips} 740 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=N55 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 1 {name=l191 lab=gdn3}
C {lab_pin.sym} 1180 2500 0 0 {name=l192 lab=DZ_EN}
C {lab_pin.sym} 1220 2530 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1220 2500 0 1 {name=l194 lab=VSS}
T {dead zone off with DZ_EN low} 1140 2410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1600 2500 0 0 {name=x10 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1640 2500 0 1 {name=l195 lab=DN}
C {lab_pin.sym} 1560 2500 0 0 {name=l196 lab=dn_diff}
T {drives the level_up input} 1540 2410 0 0 0.2 0.2 {}
C {capa.sym} 0 2750 0 0 {name=C10 value=4f}
C {lab_pin.sym} 0 2720 0 0 {name=l197 lab=UP_RAW}
C {lab_pin.sym} 0 2780 0 0 {name=l198 lab=VSS}
T {wire estimate} -60 2660 0 0 0.2 0.2 {}
C {capa.sym} 400 2750 0 0 {name=C11 value=4f}
C {lab_pin.sym} 400 2720 0 0 {name=l199 lab=DN_RAW}
C {lab_pin.sym} 400 2780 0 0 {name=l200 lab=VSS}
T {wire estimate} 340 2660 0 0 0.2 0.2 {}
C {capa.sym} 800 2750 0 0 {name=C12 value=2f}
C {lab_pin.sym} 800 2720 0 0 {name=l201 lab=clear_n}
C {lab_pin.sym} 800 2780 0 0 {name=l202 lab=VSS}
T {wire estimate} 740 2660 0 0 0.2 0.2 {}
C {capa.sym} 1200 2750 0 0 {name=C13 value=2f}
C {lab_pin.sym} 1200 2720 0 0 {name=l203 lab=clear}
C {lab_pin.sym} 1200 2780 0 0 {name=l204 lab=VSS}
T {wire estimate} 1140 2660 0 0 0.2 0.2 {}
C {capa.sym} 1600 2750 0 0 {name=C14 value=1f}
C {lab_pin.sym} 1600 2720 0 0 {name=l205 lab=ramp_up}
C {lab_pin.sym} 1600 2780 0 0 {name=l206 lab=VSS}
T {wire estimate} 1540 2660 0 0 0.2 0.2 {}
C {capa.sym} 0 3000 0 0 {name=C15 value=1f}
C {lab_pin.sym} 0 2970 0 0 {name=l207 lab=ramp_dn}
C {lab_pin.sym} 0 3030 0 0 {name=l208 lab=VSS}
T {wire estimate} -60 2910 0 0 0.2 0.2 {}
C {capa.sym} 400 3000 0 0 {name=C16 value=2f}
C {lab_pin.sym} 400 2970 0 0 {name=l209 lab=UP}
C {lab_pin.sym} 400 3030 0 0 {name=l210 lab=VSS}
T {wire estimate} 340 2910 0 0 0.2 0.2 {}
C {capa.sym} 800 3000 0 0 {name=C17 value=2f}
C {lab_pin.sym} 800 2970 0 0 {name=l211 lab=DN}
C {lab_pin.sym} 800 3030 0 0 {name=l212 lab=VSS}
T {wire estimate} 740 2910 0 0 0.2 0.2 {}
