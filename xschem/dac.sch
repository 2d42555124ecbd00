v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: 90 nA mirror of ib steered by trig into inj or dump; dump buffered from inj; 0.5 pF detector model on inj with test_en} 0 -300 0 0 0.4 0.4 {}
T {mirror ib -> MRC/MRA/MRB, follower MF -> ng, output MOA/MOB/MOC -> c. Pair MSI (inj) / MSD (dump), gates gi and gd swing vl..vdd. Buffer MP1/MP2/MN1/MN2 holds dump at inj} 0 -260 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trig}
C {ipin.sym} -400 40 0 0 {name=p2 lab=test_en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inj}
C {iopin.sym} -400 160 0 0 {name=p5 lab=dump}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MRA L=20 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ng}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=s0}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=r1}
T {reference, upper half: two 0.63/20 in series act as one 0.63/40 (25 um2), Vov 0.20 V at ff_cold to 0.30 V at ss_hot; L = 20 is the longest the kit models} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRB L=20 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ng}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=r1}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=vss}
T {reference, lower half: its own instance, so the kit draws its own mismatch} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MRC L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=s0}
T {reference cascode, lvt in weak inversion with its gate on ng: s0 = ng - 0.45 V keeps the stack above Vdsat with no second bias} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MOA L=20 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=ng}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=m1}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=o1}
T {output, upper half, copy of MRA} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MOB L=20 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ng}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=o1}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=vss}
T {output, lower half, copy of MRB} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MOC L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ng}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=c}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=m1}
T {output cascode, copy of MRC: m1 follows s0, so the ratio holds at c = 0.74 V} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MF L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l28 lab=ng}
T {gate follower: ib sees its gate only, MF charges the 0.4 pF of long gates} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=ML L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=ng}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=ng}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=vss}
T {follower load, 2.6 uA at tt: tracks the mirror gate level, ng pole near 30 MHz} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CCOMP model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 800 330 0 0 {name=l34 lab=ib}
T {mirror loop compensation, 85 fF: crossover 0.56-0.97 MHz at 70-76 deg over the corners, below the pole of the series stack. Tied to vdd, so the supply ramp lifts ib and the loop settles from above (1% of the current 0.65 us after the ramp, tt)} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CS0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l35 lab=s0}
C {lab_pin.sym} 1200 330 0 0 {name=l36 lab=vss}
T {holds s0 during the supply ramp} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CM1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 1600 330 0 0 {name=l38 lab=vss}
T {the same on m1} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MSI L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l39 lab=gi}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=inj}
C {lab_pin.sym} 2020 330 0 0 {name=l42 lab=c}
T {inj switch, in triode when on: c sits at V(inj), so it moves only by V(inj) - V(dump)} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MDI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=gd}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=dump}
C {lab_pin.sym} 20 630 0 0 {name=l46 lab=inj}
T {half-size dummy on inj, driven by gd: its gate never turns it on, so it adds only the overlap on its inj side, which cancels that of MSI (edges -4.2 and -4.5 aC, inj held, buffer input held apart, tt). An NMOS dummy carried its channel too (+-310 aC)} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MSD L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l47 lab=gd}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=dump}
C {lab_pin.sym} 420 630 0 0 {name=l50 lab=c}
T {dump switch, copy of MSI} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MDD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l51 lab=gi}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 820 570 0 0 {name=l53 lab=dump}
C {lab_pin.sym} 820 630 0 0 {name=l54 lab=dump}
T {dump-side twin of MDI: gi and gd carry equal loads} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MT1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l55 lab=test_en}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l57 lab=tenb}
C {lab_pin.sym} 1220 630 0 0 {name=l58 lab=vss}
T {test_en inverter} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MT1P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l59 lab=test_en}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1620 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l62 lab=tenb}
T {test_en inverter} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MT2N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l63 lab=tenb}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 2020 570 0 0 {name=l65 lab=tenp}
C {lab_pin.sym} 2020 630 0 0 {name=l66 lab=vss}
T {tenp buffer for the 8 um cdet switch} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MT2P L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l67 lab=tenb}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l70 lab=tenp}
T {tenp buffer} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNA1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l71 lab=trig}
C {lab_pin.sym} 420 900 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 420 870 0 0 {name=l73 lab=a}
C {lab_pin.sym} 420 930 0 0 {name=l74 lab=na}
T {a = NAND(trig, tenp), the one path from trig for both window edges. L = 0.5 delays the pull-down, so the window at the pair is 0.11-0.22 ns shorter than at trig: it takes back the stretch of the kit and2 and the charge of the edges} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNA2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l75 lab=tenp}
C {lab_pin.sym} 820 900 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 820 870 0 0 {name=l77 lab=na}
C {lab_pin.sym} 820 930 0 0 {name=l78 lab=vss}
T {NAND, test_en leg: with test_en low no window opens and the current stays in dump} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPA1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l79 lab=trig}
C {lab_pin.sym} 1220 900 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1220 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 930 0 0 {name=l82 lab=a}
T {NAND pull-up} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MPA2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l83 lab=tenp}
C {lab_pin.sym} 1620 900 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1620 870 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1620 930 0 0 {name=l86 lab=a}
T {NAND pull-up} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MBN L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l87 lab=a}
C {lab_pin.sym} 2020 900 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2020 870 0 0 {name=l89 lab=b}
C {lab_pin.sym} 2020 930 0 0 {name=l90 lab=vss}
T {b = NOT a, drives gd} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MBP L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l91 lab=a}
C {lab_pin.sym} 20 1200 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 20 1170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l94 lab=b}
T {b = NOT a} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MTGN L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 420 1170 0 0 {name=l97 lab=a}
C {lab_pin.sym} 420 1230 0 0 {name=l98 lab=ad}
T {pass gate, always on: delays a by about one inverter, so gi and gd switch together} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MTGP L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 820 1170 0 0 {name=l101 lab=ad}
C {lab_pin.sym} 820 1230 0 0 {name=l102 lab=a}
T {pass gate} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MGIN L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 lab=ad}
C {lab_pin.sym} 1220 1200 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1220 1170 0 0 {name=l105 lab=gi}
C {lab_pin.sym} 1220 1230 0 0 {name=l106 lab=vl}
T {gi pull-down to vl, lvt: vl is its source, and a standard device with that body effect barely pulled gd down at ss_cold (1.5 ns fall, both switches on)} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MGIP L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l107 lab=ad}
C {lab_pin.sym} 1620 1200 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1620 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1620 1230 0 0 {name=l110 lab=gi}
T {gi pull-up, strong and fast, so the window depends less on where each corner puts the switch threshold in the swing} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=MGDN L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l111 lab=b}
C {lab_pin.sym} 2020 1200 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2020 1170 0 0 {name=l113 lab=gd}
C {lab_pin.sym} 2020 1230 0 0 {name=l114 lab=vl}
T {gd pull-down, as MGIN} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MGDP L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l115 lab=b}
C {lab_pin.sym} 20 1500 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 20 1470 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l118 lab=gd}
T {gd pull-up} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MPV L=2 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l119 lab=pb}
C {lab_pin.sym} 420 1500 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 420 1470 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 420 1530 0 0 {name=l122 lab=vl}
T {vl current, 2 uA} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MVL1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l123 lab=vl}
C {lab_pin.sym} 820 1500 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 820 1470 0 0 {name=l125 lab=vl}
C {lab_pin.sym} 820 1530 0 0 {name=l126 lab=vss}
T {vl = 0.72 V: the gates swing 1.1 V, not 1.8 V, and the off switch still sees Vgs near 0} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CVL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l127 lab=vl}
C {lab_pin.sym} 1200 1530 0 0 {name=l128 lab=vss}
T {vl decoupling, 0.2 pF} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MPB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l129 lab=pb}
C {lab_pin.sym} 1620 1500 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1620 1470 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 1530 0 0 {name=l132 lab=pb}
T {bias diode, 9 uA at tt from RB} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=RB W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 2000 1530 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1980 1500 0 0 {name=l135 lab=vss}
T {bias resistor: the buffer bias needs no reference of its own} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MPT L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l136 lab=pb}
C {lab_pin.sym} 20 1800 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 20 1770 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 20 1830 0 0 {name=l139 lab=tail}
T {buffer tail, 36 uA at tt: high gm, so the 90 nA that leaves dump in a window moves the pair little} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MP1 L=2 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l140 lab=inj}
C {lab_pin.sym} 420 1800 0 0 {name=l141 lab=tail}
C {lab_pin.sym} 420 1770 0 0 {name=l142 lab=tail}
C {lab_pin.sym} 420 1830 0 0 {name=l143 lab=dn}
T {buffer input on in, 64 um2 for the offset; body on the tail, so source and well follow in (23 fF on in at 1 MHz, but 155 fF at 100 MHz, where the tail no longer follows)} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MP2 L=2 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l144 lab=dfb}
C {lab_pin.sym} 820 1800 0 0 {name=l145 lab=tail}
C {lab_pin.sym} 820 1770 0 0 {name=l146 lab=tail}
C {lab_pin.sym} 820 1830 0 0 {name=l147 lab=dump}
T {buffer input on dump, copy of MP1} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=RFB W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l148 lab=dump}
C {lab_pin.sym} 1200 1830 0 0 {name=l149 lab=dfb}
C {lab_pin.sym} 1180 1800 0 0 {name=l150 lab=vss}
T {feedback tap: MP2 gate on a net of its own, where the stability bench breaks the loop; a short poly piece that carries no DC} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MN1 L=3 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l151 lab=dn}
C {lab_pin.sym} 1620 1800 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1620 1770 0 0 {name=l153 lab=dn}
C {lab_pin.sym} 1620 1830 0 0 {name=l154 lab=vss}
T {load diode, 18 um2, strong inversion so its mismatch weighs less than the pair} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MN2 L=3 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l155 lab=dn}
C {lab_pin.sym} 2020 1800 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 2020 1770 0 0 {name=l157 lab=dump}
C {lab_pin.sym} 2020 1830 0 0 {name=l158 lab=vss}
T {load, copy of MN1} 2040 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CDUMP model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l159 lab=dump}
C {lab_pin.sym} 0 2130 0 0 {name=l160 lab=vss}
T {dump hold and the buffer dominant pole, 1.6 pF (80-90 deg over the corners)} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MSWC L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l161 lab=tenp}
C {lab_pin.sym} 420 2100 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 420 2070 0 0 {name=l163 lab=inj}
C {lab_pin.sym} 420 2130 0 0 {name=l164 lab=cd}
T {cdet switch: Ron 0.28 kOhm, Ron x 0.5 pF = 0.14 ns against the 1.8 ns window} 440 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MSWP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l165 lab=tenb}
C {lab_pin.sym} 820 2100 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 820 2070 0 0 {name=l167 lab=cd}
C {lab_pin.sym} 820 2130 0 0 {name=l168 lab=dump}
T {parks cdet on dump while test_en is low, so it joins in at the level of in} 840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=CDET model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l169 lab=cd}
C {lab_pin.sym} 1200 2130 0 0 {name=l170 lab=vss}
T {cdet, 0.5 pF detector model (15.6 um square MIM)} 1240 2140 0 0 0.2 0.2 {}
