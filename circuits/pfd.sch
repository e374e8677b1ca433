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
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=x1 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 490 -20 0 1 {name=l11 lab=UP_RAW}
C {lab_pin.sym} 490 0 0 1 {name=l12 lab=up_n}
C {lab_pin.sym} 310 -20 0 0 {name=l13 lab=REF}
C {lab_pin.sym} 310 0 0 0 {name=l14 lab=VDDD}
C {lab_pin.sym} 310 20 0 0 {name=l15 lab=clear_n}
T {UP flip-flop} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 0 0 0 {name=x2 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 890 -20 0 1 {name=l16 lab=DN_RAW}
C {lab_pin.sym} 890 0 0 1 {name=l17 lab=dn_n}
C {lab_pin.sym} 710 -20 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 710 0 0 0 {name=l19 lab=VDDD}
C {lab_pin.sym} 710 20 0 0 {name=l20 lab=clear_n}
T {DN flip-flop} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1200 0 0 0 {name=x3 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 0 0 1 {name=l21 lab=reset_n}
C {lab_pin.sym} 1120 -40 0 0 {name=l22 lab=UP_RAW}
C {lab_pin.sym} 1120 0 0 0 {name=l23 lab=DN_RAW}
C {lab_pin.sym} 1120 40 0 0 {name=l24 lab=SYNC}
T {reset on both high or SYNC} 1140 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1600 0 0 0 {name=x4 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1640 0 0 1 {name=l25 lab=clear_n}
C {lab_pin.sym} 1560 0 0 0 {name=l26 lab=reset_n}
T {reset delay so both flip-flops clear} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=P1 model=sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=ramp_up}
C {lab_pin.sym} -20 250 0 0 {name=l28 lab=UP_RAW}
C {lab_pin.sym} 20 220 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} 20 250 0 1 {name=l30 lab=VDDD}
T {0.5u recharges the ramp in about 1 ns} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=N1 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l31 lab=tail_up}
C {lab_pin.sym} 380 250 0 0 {name=l32 lab=UP_RAW}
C {lab_pin.sym} 420 280 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l34 lab=VSS}
T {2u keeps Ron under 10 % of R1} 340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 220 0 0 {name=l35 lab=ramp_up}
C {lab_pin.sym} 800 280 0 0 {name=l36 lab=tail_up}
T {R1 C1 set the dead zone} 740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l37 lab=ramp_up}
C {lab_pin.sym} 1200 280 0 0 {name=l38 lab=VSS}
T {8.1u square gives DZ 1.09 ns at tt} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1600 250 0 0 {name=x5 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1660 250 0 1 {name=l39 lab=block_up}
C {lab_pin.sym} 1540 230 0 0 {name=l40 lab=ramp_up}
C {lab_pin.sym} 1540 270 0 0 {name=l41 lab=DZ_EN}
T {blocks UP until the ramp trips} 1540 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 500 0 0 {name=x6 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60 500 0 1 {name=l42 lab=up_diff}
C {lab_pin.sym} -60 460 0 0 {name=l43 lab=up_n}
C {lab_pin.sym} -60 500 0 0 {name=l44 lab=DN_RAW}
C {lab_pin.sym} -60 540 0 0 {name=l45 lab=block_up}
T {UP_RAW and not DN_RAW} -60 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 500 0 0 {name=x9 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 440 500 0 1 {name=l46 lab=UP}
C {lab_pin.sym} 360 500 0 0 {name=l47 lab=up_diff}
T {drives the 25 fF level shifter input} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=P2 model=sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l48 lab=ramp_dn}
C {lab_pin.sym} 780 500 0 0 {name=l49 lab=DN_RAW}
C {lab_pin.sym} 820 470 0 1 {name=l50 lab=VDDD}
C {lab_pin.sym} 820 500 0 1 {name=l51 lab=VDDD}
T {0.5u recharges the ramp in about 1 ns} 740 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=N2 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l52 lab=tail_dn}
C {lab_pin.sym} 1180 500 0 0 {name=l53 lab=DN_RAW}
C {lab_pin.sym} 1220 530 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l55 lab=VSS}
T {2u keeps Ron under 10 % of R2} 1140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l56 lab=ramp_dn}
C {lab_pin.sym} 1600 530 0 0 {name=l57 lab=tail_dn}
T {matches R1} 1540 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l58 lab=ramp_dn}
C {lab_pin.sym} 0 780 0 0 {name=l59 lab=VSS}
T {matches C1} -60 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 750 0 0 {name=x7 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 750 0 1 {name=l60 lab=block_dn}
C {lab_pin.sym} 340 730 0 0 {name=l61 lab=ramp_dn}
C {lab_pin.sym} 340 770 0 0 {name=l62 lab=DZ_EN}
T {blocks DN until the ramp trips} 340 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 800 750 0 0 {name=x8 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860 750 0 1 {name=l63 lab=dn_diff}
C {lab_pin.sym} 740 710 0 0 {name=l64 lab=dn_n}
C {lab_pin.sym} 740 750 0 0 {name=l65 lab=UP_RAW}
C {lab_pin.sym} 740 790 0 0 {name=l66 lab=block_dn}
T {DN_RAW and not UP_RAW} 740 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1200 750 0 0 {name=x10 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 750 0 1 {name=l67 lab=DN}
C {lab_pin.sym} 1160 750 0 0 {name=l68 lab=dn_diff}
T {drives the 25 fF level shifter input} 1140 660 0 0 0.2 0.2 {}
C {capa.sym} 1600 750 0 0 {name=C10 value=4f}
C {lab_pin.sym} 1600 720 0 0 {name=l69 lab=UP_RAW}
C {lab_pin.sym} 1600 780 0 0 {name=l70 lab=VSS}
T {wire estimate} 1540 660 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C11 value=4f}
C {lab_pin.sym} 0 970 0 0 {name=l71 lab=DN_RAW}
C {lab_pin.sym} 0 1030 0 0 {name=l72 lab=VSS}
T {wire estimate} -60 910 0 0 0.2 0.2 {}
C {capa.sym} 400 1000 0 0 {name=C12 value=2f}
C {lab_pin.sym} 400 970 0 0 {name=l73 lab=clear_n}
C {lab_pin.sym} 400 1030 0 0 {name=l74 lab=VSS}
T {wire estimate} 340 910 0 0 0.2 0.2 {}
C {capa.sym} 800 1000 0 0 {name=C13 value=1f}
C {lab_pin.sym} 800 970 0 0 {name=l75 lab=ramp_up}
C {lab_pin.sym} 800 1030 0 0 {name=l76 lab=VSS}
T {wire estimate} 740 910 0 0 0.2 0.2 {}
C {capa.sym} 1200 1000 0 0 {name=C14 value=1f}
C {lab_pin.sym} 1200 970 0 0 {name=l77 lab=ramp_dn}
C {lab_pin.sym} 1200 1030 0 0 {name=l78 lab=VSS}
T {wire estimate} 1140 910 0 0 0.2 0.2 {}
C {capa.sym} 1600 1000 0 0 {name=C15 value=2f}
C {lab_pin.sym} 1600 970 0 0 {name=l79 lab=UP}
C {lab_pin.sym} 1600 1030 0 0 {name=l80 lab=VSS}
T {wire estimate} 1540 910 0 0 0.2 0.2 {}
C {capa.sym} 0 1250 0 0 {name=C16 value=2f}
C {lab_pin.sym} 0 1220 0 0 {name=l81 lab=DN}
C {lab_pin.sym} 0 1280 0 0 {name=l82 lab=VSS}
T {wire estimate} -60 1160 0 0 0.2 0.2 {}
