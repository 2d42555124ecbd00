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
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trig dir=in}
T {trig} -70 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=test_en dir=in}
T {test_en} -70 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ib dir=in}
T {ib} -70 34 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=inj dir=inout}
T {inj} 70 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=dump dir=inout}
T {dump} 70 14 0 1 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
T {vdd} -70 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
T {vss} -70 94 0 0 0.2 0.2 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {dac} 0 -40 0 0 0.2 0.2 {}
