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
C {ipin.sym} -1200 -920 0 0 {name=p5 lab=VGB}
C {opin.sym} -1200 -900 0 0 {name=p6 lab=OUT_P}
C {opin.sym} -1200 -880 0 0 {name=p7 lab=OUT_N}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=6e-6 l=13.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 0 -370 0 0 {name=l10 lab=OUT_P}
T {600 ohm rppd like the replica in ring_core, so I.R holds about 0.35 V. The roll-off into the 40 fF lane at the top of the fast corner offsets the tail ripple, so the swing stays flat over the bands. 6 um wide for matching} 30 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=6e-6 l=13.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 200 -370 0 0 {name=l12 lab=OUT_N}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 1 {name=l16 lab=OUT_N}
C {lab_pin.sym} -20 -200 0 0 {name=l17 lab=IN_P}
C {lab_pin.sym} 20 -170 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 20 -200 0 1 {name=l19 lab=VSS}
T {4 instances a side for a crossing offset under 1 ps} 30 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -230 0 1 {name=l20 lab=OUT_P}
C {lab_pin.sym} 980 -200 0 0 {name=l21 lab=IN_N}
C {lab_pin.sym} 1020 -170 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 1020 -200 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 1 {name=l24 lab=OUT_N}
C {lab_pin.sym} 180 -200 0 0 {name=l25 lab=IN_P}
C {lab_pin.sym} 220 -170 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} 220 -200 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 -200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -230 0 1 {name=l28 lab=OUT_P}
C {lab_pin.sym} 1180 -200 0 0 {name=l29 lab=IN_N}
C {lab_pin.sym} 1220 -170 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 1220 -200 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 1 {name=l32 lab=OUT_N}
C {lab_pin.sym} 380 -200 0 0 {name=l33 lab=IN_P}
C {lab_pin.sym} 420 -170 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 420 -200 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -230 0 1 {name=l36 lab=OUT_P}
C {lab_pin.sym} 1380 -200 0 0 {name=l37 lab=IN_N}
C {lab_pin.sym} 1420 -170 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 1420 -200 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 1 {name=l40 lab=OUT_N}
C {lab_pin.sym} 580 -200 0 0 {name=l41 lab=IN_P}
C {lab_pin.sym} 620 -170 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} 620 -200 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -230 0 1 {name=l44 lab=OUT_P}
C {lab_pin.sym} 1580 -200 0 0 {name=l45 lab=IN_N}
C {lab_pin.sym} 1620 -170 0 1 {name=l46 lab=TAIL}
C {lab_pin.sym} 1620 -200 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=3.35u l=0.5u ng=1 m=15}
C {lab_pin.sym} 20 170 0 1 {name=l48 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l49 lab=VGB}
C {lab_pin.sym} 20 230 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l51 lab=VSS}
T {x15 of the VGB diode, 0.58 mA, fingers as wide as the diode so the ratio holds at every corner. Short, so the tail ripple draws little current from its drain} 30 240 0 0 0.2 0.2 {}
T {MOS junction areas come from the kit subcircuit, which computes them from w and ng.} 0 400 0 0 0.2 0.2 {}
