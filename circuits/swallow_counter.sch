v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=P0}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=P1}
C {ipin.sym} -600 -650 0 0 {name=p6 lab=P2}
C {ipin.sym} -600 -620 0 0 {name=p7 lab=S}
C {ipin.sym} -600 -590 0 0 {name=p8 lab=SYNC}
C {opin.sym} -600 -560 0 0 {name=p9 lab=MC}
C {opin.sym} -600 -530 0 0 {name=p10 lab=FB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 0 0 1 {name=l11 lab=run}
C {lab_pin.sym} -40 0 0 0 {name=l12 lab=SYNC}
T {SYNC holds every flip-flop at 0} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=x2 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 490 -20 0 1 {name=l13 lab=q0}
C {lab_pin.sym} 490 0 0 1 {name=l14 lab=q0_n}
C {lab_pin.sym} 310 -20 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} 310 0 0 0 {name=l16 lab=d0}
C {lab_pin.sym} 310 20 0 0 {name=l17 lab=run}
T {count bit 0} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 0 0 0 {name=x3 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 890 -20 0 1 {name=l18 lab=q1}
C {lab_pin.sym} 890 0 0 1 {name=l19 lab=q1_n}
C {lab_pin.sym} 710 -20 0 0 {name=l20 lab=CLK}
C {lab_pin.sym} 710 0 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 710 20 0 0 {name=l22 lab=run}
T {count bit 1} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 0 0 0 {name=x4 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1290 -20 0 1 {name=l23 lab=q2}
C {lab_pin.sym} 1290 0 0 1 {name=l24 lab=q2_n}
C {lab_pin.sym} 1110 -20 0 0 {name=l25 lab=CLK}
C {lab_pin.sym} 1110 0 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 1110 20 0 0 {name=l27 lab=run}
T {count bit 2} 1140 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 0 0 0 {name=x5 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1690 -20 0 1 {name=l28 lab=FB}
C {lab_pin.sym} 1690 0 0 1 {name=l29 lab=fb_n}
C {lab_pin.sym} 1510 -20 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 1510 0 0 0 {name=l31 lab=fb_next}
C {lab_pin.sym} 1510 20 0 0 {name=l32 lab=run}
T {FB straight from a flip-flop} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 250 0 0 {name=x6 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 90 230 0 1 {name=l33 lab=MC}
C {lab_pin.sym} 90 250 0 1 {name=l34 lab=mc_n}
C {lab_pin.sym} -90 230 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} -90 250 0 0 {name=l36 lab=mc_next}
C {lab_pin.sym} -90 270 0 0 {name=l37 lab=run}
T {MC straight from a flip-flop} -60 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 250 0 0 {name=x7 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 250 0 1 {name=l38 lab=load}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=q2}
C {lab_pin.sym} 340 270 0 0 {name=l40 lab=q1}
T {load P at count 0 or 1} 340 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 250 0 0 {name=x8 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 840 250 0 1 {name=l41 lab=d0}
C {lab_pin.sym} 760 230 0 0 {name=l42 lab=q0_n}
C {lab_pin.sym} 760 270 0 0 {name=l43 lab=P0}
C {lab_pin.sym} 760 310 0 0 {name=l44 lab=load}
T {bit 0 next} 740 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 1200 250 0 0 {name=x9 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260 250 0 1 {name=l45 lab=down1}
C {lab_pin.sym} 1140 230 0 0 {name=l46 lab=q1}
C {lab_pin.sym} 1140 270 0 0 {name=l47 lab=q0}
T {bit 1 count down} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1600 250 0 0 {name=x10 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1640 250 0 1 {name=l48 lab=d1}
C {lab_pin.sym} 1560 230 0 0 {name=l49 lab=down1}
C {lab_pin.sym} 1560 270 0 0 {name=l50 lab=P1}
C {lab_pin.sym} 1560 310 0 0 {name=l51 lab=load}
T {bit 1 next} 1540 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 500 0 0 {name=x11 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80 500 0 1 {name=l52 lab=hold2_n}
C {lab_pin.sym} -80 460 0 0 {name=l53 lab=q1}
C {lab_pin.sym} -80 500 0 0 {name=l54 lab=q0}
C {lab_pin.sym} -80 540 0 0 {name=l55 lab=q2}
T {bit 2 stays while q1 or q0} -60 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 500 0 0 {name=x12 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 500 0 1 {name=l56 lab=load2_n}
C {lab_pin.sym} 340 480 0 0 {name=l57 lab=load}
C {lab_pin.sym} 340 520 0 0 {name=l58 lab=P2}
T {bit 2 load} 340 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 500 0 0 {name=x13 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860 500 0 1 {name=l59 lab=d2}
C {lab_pin.sym} 740 480 0 0 {name=l60 lab=hold2_n}
C {lab_pin.sym} 740 520 0 0 {name=l61 lab=load2_n}
T {bit 2 next} 740 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 500 0 0 {name=x14 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260 500 0 1 {name=l62 lab=fb_next}
C {lab_pin.sym} 1140 480 0 0 {name=l63 lab=load}
C {lab_pin.sym} 1140 520 0 0 {name=l64 lab=q0}
T {terminal count 1} 1140 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1600 500 0 0 {name=x15 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1660 500 0 1 {name=l65 lab=mc_next}
C {lab_pin.sym} 1540 480 0 0 {name=l66 lab=load}
C {lab_pin.sym} 1540 520 0 0 {name=l67 lab=S}
T {swallow in the first cycle} 1540 410 0 0 0.2 0.2 {}
C {capa.sym} 0 750 0 0 {name=C10 value=6f}
C {lab_pin.sym} 0 720 0 0 {name=l68 lab=CLK}
C {lab_pin.sym} 0 780 0 0 {name=l69 lab=VSS}
T {wire estimate} -60 660 0 0 0.2 0.2 {}
C {capa.sym} 400 750 0 0 {name=C11 value=4f}
C {lab_pin.sym} 400 720 0 0 {name=l70 lab=run}
C {lab_pin.sym} 400 780 0 0 {name=l71 lab=VSS}
T {wire estimate} 340 660 0 0 0.2 0.2 {}
C {capa.sym} 800 750 0 0 {name=C12 value=2f}
C {lab_pin.sym} 800 720 0 0 {name=l72 lab=load}
C {lab_pin.sym} 800 780 0 0 {name=l73 lab=VSS}
T {wire estimate} 740 660 0 0 0.2 0.2 {}
C {capa.sym} 1200 750 0 0 {name=C13 value=2f}
C {lab_pin.sym} 1200 720 0 0 {name=l74 lab=q0}
C {lab_pin.sym} 1200 780 0 0 {name=l75 lab=VSS}
T {wire estimate} 1140 660 0 0 0.2 0.2 {}
C {capa.sym} 1600 750 0 0 {name=C14 value=2f}
C {lab_pin.sym} 1600 720 0 0 {name=l76 lab=q1}
C {lab_pin.sym} 1600 780 0 0 {name=l77 lab=VSS}
T {wire estimate} 1540 660 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C15 value=1f}
C {lab_pin.sym} 0 970 0 0 {name=l78 lab=q2}
C {lab_pin.sym} 0 1030 0 0 {name=l79 lab=VSS}
T {wire estimate} -60 910 0 0 0.2 0.2 {}
C {capa.sym} 400 1000 0 0 {name=C16 value=3f}
C {lab_pin.sym} 400 970 0 0 {name=l80 lab=FB}
C {lab_pin.sym} 400 1030 0 0 {name=l81 lab=VSS}
T {wire estimate} 340 910 0 0 0.2 0.2 {}
C {capa.sym} 800 1000 0 0 {name=C17 value=3f}
C {lab_pin.sym} 800 970 0 0 {name=l82 lab=MC}
C {lab_pin.sym} 800 1030 0 0 {name=l83 lab=VSS}
T {wire estimate} 740 910 0 0 0.2 0.2 {}
