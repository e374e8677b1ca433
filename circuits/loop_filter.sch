v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VTUNE}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=15.70e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=VTUNE}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=zero}
T {R1 2.05 k, from equation (7) for 5 MHz and zeta 0.9 at the middle of the loop-gain spread} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=33e-6 l=33e-6 m=31 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=zero}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=VSS}
T {C1 50.8 pF in 31 units, from equation (7) at the same gain; the PW table then sits near the geometric middle of the pulser's range} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=33e-6 l=33e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=VTUNE}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
T {C2 3.3 pF, about C1/16, puts fp 16 times fz} 340 40 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=C3 value=30f}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=VTUNE}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=VSS}
T {wire estimate} 640 40 0 0 0.2 0.2 {}
C {capa.sym} 600 200 0 0 {name=C4 value=10f}
C {lab_pin.sym} 600 170 0 0 {name=l11 lab=zero}
C {lab_pin.sym} 600 230 0 0 {name=l12 lab=VSS}
T {wire estimate} 640 240 0 0 0.2 0.2 {}
