v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
T {@symname} -75 -100 0 0 0.2 0.2 {}
T {@name} -75 85 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDDA dir=inout}
T {VDDA} -75 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
T {VSS} -75 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN_P dir=in}
T {IN_P} -75 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN_N dir=in}
T {IN_N} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VGB dir=in}
T {VGB} -75 14 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=OUT_P dir=out}
T {OUT_P} 75 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT_N dir=out}
T {OUT_N} 75 -46 0 1 0.15 0.15 {}
