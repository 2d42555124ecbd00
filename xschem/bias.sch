v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm reference for the TIA core and the gain stage, mirror tree for the cascode gates} 0 -300 0 0 0.4 0.4 {}
T {Stability bench loop break (constant-gm loop, positive feedback): gate of MRNB | net nb} 0 -260 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 80 0 0 {name=p3 lab=vcasp}
C {opin.sym} -400 120 0 0 {name=p4 lab=vcasn}
C {opin.sym} -400 160 0 0 {name=p5 lab=vbtail}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MRA L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbtail}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vbtail}
T {constant-gm unit diode 4/0.35 lvt; the gain tail, follower sources, CMFB tail and vc, vcasn currents are copies of it, so gm follows 1/RB} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MRB L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vbtail}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=rs}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=nb}
T {four units over RB (K = 4): gm(MRA) = k/RB; body on its source like the gain pair} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=rs}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=vss}
T {RB, res_high_po W=1 like the gain load RL, so the gain gm*RL is a resistor ratio; Iref 12 uA at tt} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRNA L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 1220 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
T {reference NMOS diode; L=2 for matching and ro} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MRNB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 1620 0 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l18 lab=vbtail}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
T {closes the loop 1:1; long L keeps the loop gain under 0.8} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=su}
C {lab_pin.sym} 2020 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l22 lab=vbtail}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
T {start-up: pulls vbtail down while the reference carries no current} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MS2 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=su}
T {start-up pull-up, about 1 uA} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 420 300 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=su}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
T {start-up release: a copy of Iref overpowers MS2 and turns MS1 off} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN1A L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 820 300 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
T {Iref into the vbp diode, unit 1 of 4} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN1B L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 1220 300 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=vss}
T {Iref into the vbp diode, unit 2 of 4} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN1C L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 1620 300 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1620 270 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
T {Iref into the vbp diode, unit 3 of 4} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN1D L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 2020 300 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2020 270 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
T {Iref into the vbp diode, unit 4 of 4} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP1 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 20 600 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 570 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vbp}
T {vbp diode: one finger of the TIA load M4 (48 fingers), so the core carries 48 x 4 x Iref (2.1 mA at tt)} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN0 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 420 600 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
T {diode for the bench 10 uA; feeds the vcasp diodes only} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 820 600 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l58 lab=vcasp}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=vss}
T {10 uA into the vcasp diodes} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN2B L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 1220 600 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l62 lab=vcasp}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=vss}
T {second unit: 20 uA} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MP2A L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=vcasp}
C {lab_pin.sym} 1620 600 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 570 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=cp1}
T {vcasp diode, unit 1 of 2 in series} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP2B L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l68 lab=vcasp}
C {lab_pin.sym} 2020 600 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2020 570 0 0 {name=l70 lab=cp1}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=vcasp}
T {vcasp diode, unit 2 of 2 in series} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MVN L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=vbtail}
C {lab_pin.sym} 20 900 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=vcasn}
T {one reference unit into RVN} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RVN W=1 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l76 lab=vcasn}
C {lab_pin.sym} 400 930 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=vss}
T {vcasn = Iref x RVN, 0.3-0.43 V over the corners: the level the NMOS booster holds at the drain of M1} 440 940 0 0 0.2 0.2 {}
