v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
T {@symname} -75 -110 0 0 0.2 0.2 {}
T {@name} -75 95 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDDA dir=inout}
T {VDDA} -75 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
T {VSS} -75 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IN_P dir=in}
T {IN_P} -75 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IN_N dir=in}
T {IN_N} -75 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VGA dir=in}
T {VGA} -75 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VGL dir=in}
T {VGL} -75 24 0 0 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=OUT_P dir=out}
T {OUT_P} 75 -76 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=OUT_N dir=out}
T {OUT_N} 75 -56 0 1 0.15 0.15 {}
