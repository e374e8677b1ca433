* three fingers of one tail, one finger of another, an HBT and a capacitor
.subckt pair VDD VSS IN OUT TAIL
X0 TAIL IN VSS VSS sg13_hv_nmos ad=0.6p pd=3.7u as=0.6p ps=3.7u w=3.35u l=0.5u pre_layout=0
X1 TAIL IN VSS VSS sg13_hv_nmos ad=0.6p pd=3.7u as=0.9p ps=4.3u w=3.35u l=0.5u pre_layout=0
X2 TAIL IN VSS VSS sg13_hv_nmos ad=0.6p pd=3.7u as=0.6p ps=3.7u w=3.35u l=0.5u pre_layout=0
X3 OUT IN VSS VSS sg13_hv_nmos ad=0.6p pd=3.7u as=0.6p ps=3.7u w=3.35u l=0.5u pre_layout=0
X4 VSS IN TAIL VSS sg13_hv_nmos ad=0.6p pd=3.7u as=0.6p ps=3.7u w=1u l=0.5u pre_layout=0
X5 OUT IN TAIL VSS npn13g2 nx=1
X6 OUT IN TAIL VSS npn13g2 nx=1
Cw0 OUT VSS 1.2e-15
.ends pair
