v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1000 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -1200 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -960 0 0 {name=p3 lab=IN_P}
C {ipin.sym} -1200 -940 0 0 {name=p4 lab=IN_N}
C {ipin.sym} -1200 -920 0 0 {name=p5 lab=VGA}
C {ipin.sym} -1200 -900 0 0 {name=p6 lab=VGL}
C {opin.sym} -1200 -880 0 0 {name=p7 lab=OUT_P}
C {opin.sym} -1200 -860 0 0 {name=p8 lab=OUT_N}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=4e-6 l=3.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 0 -370 0 0 {name=l10 lab=OUT_P}
T {256 ohm rppd parallel to 1.85 kohm rhigh gives 225 ohm, 0.36 V swing at 1.6 mA. The drawn ring carries about 70 fF of wire on each node, so the loads are lower and the tails larger than the R.C of the devices alone would need} 30 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=4e-6 l=3.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 200 -370 0 0 {name=l12 lab=OUT_N}
C {sg13g2_pr/rhigh.sym} 400 -400 0 0 {name=R3 w=4e-6 l=5.23e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 400 -370 0 0 {name=l14 lab=OUT_P}
T {rhigh share of 12 % falls with temperature. With the buffers' tail mix and the latch reference in vco_tune it keeps each band within a few percent from -40 to 125 C} 430 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -400 0 0 {name=R4 w=4e-6 l=5.23e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 600 -370 0 0 {name=l16 lab=OUT_N}
T {Loads are wide because their mismatch moves the crossings.} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=OUT_N}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=IN_P}
C {lab_pin.sym} 20 -170 0 1 {name=l19 lab=TAIL_A}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=VSS}
T {amplifier pair, 4 instances a side for matching} 30 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -230 0 1 {name=l21 lab=OUT_P}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=IN_N}
C {lab_pin.sym} 1020 -170 0 1 {name=l23 lab=TAIL_A}
C {lab_pin.sym} 1020 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=OUT_N}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=OUT_P}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=TAIL_L}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=VSS}
T {latch pair, slows the stage as its share of the tail grows} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l29 lab=OUT_P}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=OUT_N}
C {lab_pin.sym} 1020 30 0 1 {name=l31 lab=TAIL_L}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 1 {name=l33 lab=OUT_N}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=IN_P}
C {lab_pin.sym} 220 -170 0 1 {name=l35 lab=TAIL_A}
C {lab_pin.sym} 220 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 -200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=OUT_P}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=IN_N}
C {lab_pin.sym} 1220 -170 0 1 {name=l39 lab=TAIL_A}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l41 lab=OUT_N}
C {lab_pin.sym} 180 0 0 0 {name=l42 lab=OUT_P}
C {lab_pin.sym} 220 30 0 1 {name=l43 lab=TAIL_L}
C {lab_pin.sym} 220 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 lab=OUT_P}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=OUT_N}
C {lab_pin.sym} 1220 30 0 1 {name=l47 lab=TAIL_L}
C {lab_pin.sym} 1220 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 1 {name=l49 lab=OUT_N}
C {lab_pin.sym} 380 -200 0 0 {name=l50 lab=IN_P}
C {lab_pin.sym} 420 -170 0 1 {name=l51 lab=TAIL_A}
C {lab_pin.sym} 420 -200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -230 0 1 {name=l53 lab=OUT_P}
C {lab_pin.sym} 1380 -200 0 0 {name=l54 lab=IN_N}
C {lab_pin.sym} 1420 -170 0 1 {name=l55 lab=TAIL_A}
C {lab_pin.sym} 1420 -200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l57 lab=OUT_N}
C {lab_pin.sym} 380 0 0 0 {name=l58 lab=OUT_P}
C {lab_pin.sym} 420 30 0 1 {name=l59 lab=TAIL_L}
C {lab_pin.sym} 420 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l61 lab=OUT_P}
C {lab_pin.sym} 1380 0 0 0 {name=l62 lab=OUT_N}
C {lab_pin.sym} 1420 30 0 1 {name=l63 lab=TAIL_L}
C {lab_pin.sym} 1420 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 1 {name=l65 lab=OUT_N}
C {lab_pin.sym} 580 -200 0 0 {name=l66 lab=IN_P}
C {lab_pin.sym} 620 -170 0 1 {name=l67 lab=TAIL_A}
C {lab_pin.sym} 620 -200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -230 0 1 {name=l69 lab=OUT_P}
C {lab_pin.sym} 1580 -200 0 0 {name=l70 lab=IN_N}
C {lab_pin.sym} 1620 -170 0 1 {name=l71 lab=TAIL_A}
C {lab_pin.sym} 1620 -200 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l73 lab=OUT_N}
C {lab_pin.sym} 580 0 0 0 {name=l74 lab=OUT_P}
C {lab_pin.sym} 620 30 0 1 {name=l75 lab=TAIL_L}
C {lab_pin.sym} 620 0 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l77 lab=OUT_P}
C {lab_pin.sym} 1580 0 0 0 {name=l78 lab=OUT_N}
C {lab_pin.sym} 1620 30 0 1 {name=l79 lab=TAIL_L}
C {lab_pin.sym} 1620 0 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=1 m=20}
C {lab_pin.sym} 20 170 0 1 {name=l81 lab=TAIL_A}
C {lab_pin.sym} -20 200 0 0 {name=l82 lab=VGA}
C {lab_pin.sym} 20 230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l84 lab=VSS}
T {x5 of the ITUNE_A diode, 1.9 mA peak, long for matching} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=1 m=20}
C {lab_pin.sym} 420 170 0 1 {name=l85 lab=TAIL_L}
C {lab_pin.sym} 380 200 0 0 {name=l86 lab=VGL}
C {lab_pin.sym} 420 230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l88 lab=VSS}
T {x5 of the ITUNE_L diode} 430 240 0 0 0.2 0.2 {}
T {MOS junction areas come from the kit subcircuit, which computes them from w and ng.} 0 400 0 0 0.2 0.2 {}
