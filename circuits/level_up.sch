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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MIP model=sg13_lv_pmos w=10u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=AB}
C {lab_pin.sym} -20 250 0 0 {name=l12 lab=A}
C {lab_pin.sym} 20 220 0 1 {name=l13 lab=VDDD}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=VDDD}
T {AB is the source of MN1 and carries its current} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MIN model=sg13_lv_nmos w=13u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l15 lab=AB}
C {lab_pin.sym} 380 250 0 0 {name=l16 lab=A}
C {lab_pin.sym} 420 280 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l18 lab=VSS}
T {holds AB under 0.2 V while MN1 pulls X down} 340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MIP2 model=sg13_lv_pmos w=6u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 280 0 1 {name=l19 lab=AA}
C {lab_pin.sym} 780 250 0 0 {name=l20 lab=AB}
C {lab_pin.sym} 820 220 0 1 {name=l21 lab=VDDD}
C {lab_pin.sym} 820 250 0 1 {name=l22 lab=VDDD}
T {AA lifts Y to about VDDD through MN2 at a rising edge} 740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MIN2 model=sg13_lv_nmos w=8u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l23 lab=AA}
C {lab_pin.sym} 1180 250 0 0 {name=l24 lab=AB}
C {lab_pin.sym} 1220 280 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l26 lab=VSS}
T {sinks MN2 while Y falls} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=MB model=sg13_hv_nmos w=1.25u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l27 lab=B}
C {lab_pin.sym} 1580 250 0 0 {name=l28 lab=B}
C {lab_pin.sym} 1620 280 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} 1620 250 0 1 {name=l30 lab=VSS}
T {B one threshold above VDDD: MN1, MN2 just off with sources at VDDD} 1540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPB model=sg13_hv_pmos w=0.3u l=4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l31 lab=B}
C {lab_pin.sym} -20 500 0 0 {name=l32 lab=VDDD}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 20 500 0 1 {name=l34 lab=VDDA}
T {about 1 uA into MB} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CB model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l35 lab=B}
C {lab_pin.sym} 400 530 0 0 {name=l36 lab=VDDD}
T {50 fF holds B against the switching of MN1 and MN2} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MN1 model=sg13_hv_nmos w=7u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l37 lab=X}
C {lab_pin.sym} 780 500 0 0 {name=l38 lab=B}
C {lab_pin.sym} 820 530 0 1 {name=l39 lab=AB}
C {lab_pin.sym} 820 500 0 1 {name=l40 lab=VSS}
T {source-switched: about 1.9 V of gate drive, not 1.14 V} 740 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MN2 model=sg13_hv_nmos w=5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l41 lab=Y}
C {lab_pin.sym} 1180 500 0 0 {name=l42 lab=B}
C {lab_pin.sym} 1220 530 0 1 {name=l43 lab=AA}
C {lab_pin.sym} 1220 500 0 1 {name=l44 lab=VSS}
T {pulls Y down, sized with MP2 for equal rise and fall delays} 1140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 500 0 0 {name=MP1 model=sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l45 lab=X}
C {lab_pin.sym} 1580 500 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 1620 470 0 1 {name=l47 lab=SH}
C {lab_pin.sym} 1620 500 0 1 {name=l48 lab=VDDA}
T {weak: MN1 has already lifted X to VDDD} 1540 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MP2 model=sg13_hv_pmos w=3.8u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l49 lab=Y}
C {lab_pin.sym} -20 750 0 0 {name=l50 lab=X}
C {lab_pin.sym} 20 720 0 1 {name=l51 lab=SH}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VDDA}
T {pulls Y up once X falls, sized with MN2} -60 660 0 0 0.2 0.2 {}
C {capa.sym} 400 750 0 0 {name=CW1 value=1f}
C {lab_pin.sym} 400 720 0 0 {name=l53 lab=X}
C {lab_pin.sym} 400 780 0 0 {name=l54 lab=VSS}
T {wire estimate} 340 660 0 0 0.2 0.2 {}
C {capa.sym} 800 750 0 0 {name=CW2 value=1f}
C {lab_pin.sym} 800 720 0 0 {name=l55 lab=AB}
C {lab_pin.sym} 800 780 0 0 {name=l56 lab=VSS}
T {wire estimate} 740 660 0 0 0.2 0.2 {}
C {capa.sym} 1200 750 0 0 {name=CW3 value=1f}
C {lab_pin.sym} 1200 720 0 0 {name=l57 lab=AA}
C {lab_pin.sym} 1200 780 0 0 {name=l58 lab=VSS}
T {wire estimate} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 750 0 0 {name=MHI model=sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 780 0 1 {name=l59 lab=HG}
C {lab_pin.sym} 1580 750 0 0 {name=l60 lab=B}
C {lab_pin.sym} 1620 720 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1620 750 0 1 {name=l62 lab=VDDA}
T {HG is high until B is up} 1540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MHN model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l63 lab=HG}
C {lab_pin.sym} -20 1000 0 0 {name=l64 lab=B}
C {lab_pin.sym} 20 1030 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l66 lab=VSS}
T {with MHI, an inverter on B} -60 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MHP model=sg13_hv_pmos w=40u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l67 lab=SH}
C {lab_pin.sym} 380 1000 0 0 {name=l68 lab=HG}
C {lab_pin.sym} 420 970 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 420 1000 0 1 {name=l70 lab=VDDA}
T {latch header, off while B is down: without it X and Y float up before B turns MN1 and MN2 on, every output reads high, and the loop decks find no operating point. 40u keeps its drop well under MP2's} 340 910 0 0 0.2 0.2 {}
C {capa.sym} 800 1000 0 0 {name=CW4 value=1f}
C {lab_pin.sym} 800 970 0 0 {name=l71 lab=SH}
C {lab_pin.sym} 800 1030 0 0 {name=l72 lab=VSS}
T {wire estimate} 740 910 0 0 0.2 0.2 {}
