v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clk dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=thp dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=thn dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=q dir=out}
B 5 97.5 37.5 102.5 42.5 {name=qb dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
T {clk} -75 -87 0 0 0.15 0.15 {}
T {inp} -75 -47 0 0 0.15 0.15 {}
T {inn} -75 -7 0 0 0.15 0.15 {}
T {thp} -75 33 0 0 0.15 0.15 {}
T {thn} -75 73 0 0 0.15 0.15 {}
T {q} 60 -47 0 0 0.15 0.15 {}
T {qb} 55 33 0 0 0.15 0.15 {}
T {vdd} 5 -117 0 0 0.15 0.15 {}
T {vss} 5 105 0 0 0.15 0.15 {}
T {@name} -80 -145 0 0 0.2 0.2 {}
T {comparator} -40 -10 0 0 0.2 0.2 {}
