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
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
T {in} -70 -6 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=out dir=out}
T {out} 70 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vref dir=out}
T {vref} 70 34 0 1 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbp dir=in}
T {vbp} -70 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vcasp dir=in}
T {vcasp} -70 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vcasn dir=in}
T {vcasn} -70 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=rf_sel0 dir=in}
T {rf_sel0} -70 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=rf_sel1 dir=in}
T {rf_sel1} -70 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=cf_sel dir=in}
T {cf_sel} -70 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vdd dir=inout}
T {vdd} -70 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vss dir=inout}
T {vss} -70 194 0 0 0.2 0.2 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {tia} 0 -40 0 0 0.2 0.2 {}
