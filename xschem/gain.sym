v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
T {inp} -70 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
T {inn} -70 14 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=outp dir=out}
T {outp} 70 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=outn dir=out}
T {outn} 70 54 0 1 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vcm dir=in}
T {vcm} -70 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vbtail dir=in}
T {vbtail} -70 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vdd dir=inout}
T {vdd} -70 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vss dir=inout}
T {vss} -70 134 0 0 0.2 0.2 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {gain} 0 -40 0 0 0.2 0.2 {}
