v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: 90 nA mirror of ib, steered by trig between dump (vref) and a DC-biased cascode into inj; 0.5 pF detector model on inj with test_en} 0 -300 0 0 0.4 0.4 {}
T {ib loop: ib -> MR0C/MR0 -> follower MF -> ng. Node C = MO1C drain; xi, xd = cascode sources; keep-alive 22 nA through both cascodes, returned to inj by MPKI. Window: a = NAND(trig, test_en), gi = NOT a, gd = NAND(gi, trig)} 0 -260 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trig}
C {ipin.sym} -400 40 0 0 {name=p2 lab=test_en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inj}
C {iopin.sym} -400 160 0 0 {name=p5 lab=dump}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR0 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ng}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=s0}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {mirror reference 0.5/20 at 90 nA: gm/ID ~9.5 /V, strong inversion (Vov ~0.21 V), 10 um2. sigma(dI/I) of MR0/MO1 from the kit mismatch model (40 seeds, .op, tt): 2.2% (0.42/20: 2.4%, 0.84/20: 1.9% but the ib loop then rings). W 0.5, not 0.42: the kit nfet_01v8 at L = 20, W = 0.42 gives no operating point at ss, -20 C} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MR0C L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ng}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=s0}
T {reference cascode, lvt in weak inversion with its gate on ng: s0 = ng - 0.45 V = 0.28 V keeps MR0 above Vdsat with no second bias} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MO1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=vss}
T {output unit: a separate instance (its own mismatch draw), 1:1 with MR0} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MO1C L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=ng}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=c}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=m1}
T {output cascode, copy of MR0C: m1 = s0 within 10 mV, so the ratio holds whatever node C does} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MF L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=ng}
T {gate follower: ib charges only its own ~15 fF, MF drives the ~0.17 pF of long gates (settles within 0.4 us of the ramp at tt and ss_cold); wide lvt puts ib ~0.51 V above ng, the steering cascodes gate bias} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=ML L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ng}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=ng}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=vss}
T {follower load ~1.5 uA: the ng pole (~60 MHz) sits well above the ib loop crossover} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=gi}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=c}
C {lab_pin.sym} 20 330 0 0 {name=l28 lab=xi}
T {inj switch, unit 1 of 2 (two minimum units, so the dummy can be one unit)} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MSI2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=gi}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=c}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=xi}
T {inj switch, unit 2 of 2} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MSD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=gd}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=c}
C {lab_pin.sym} 820 330 0 0 {name=l36 lab=xd}
T {dump switch, unit 1 of 2, same as MSI} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MSD2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=gd}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=c}
C {lab_pin.sym} 1220 330 0 0 {name=l40 lab=xd}
T {dump switch, unit 2 of 2} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MDI L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=gd}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=xi}
C {lab_pin.sym} 1620 330 0 0 {name=l44 lab=xi}
T {dummy on xi driven by gd (opposite edges), source and drain on xi: cancels the switch charge that lands on xi. L from a sweep of the charge (fast bench, tt): L 0.15: 209 aC, 0.25: 160 aC, 0.3: 145 aC} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MDD L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=gi}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=xd}
C {lab_pin.sym} 2020 330 0 0 {name=l48 lab=xd}
T {dummy on xd driven by gi: the mirror image of MDI} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCI L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=inj}
C {lab_pin.sym} 20 630 0 0 {name=l52 lab=xi}
T {DC-biased cascode into inj (R5): gate on ib (1.24 V, tt), xi 0.56 V while on, Vds 0.17 V; the switch edges reach inj only through it} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MCD L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=ib}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=dump}
C {lab_pin.sym} 420 630 0 0 {name=l56 lab=xd}
T {the same cascode into dump: xd = xi, so node C sits at 0.55 V in both states} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MKR L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=ng}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=kr}
C {lab_pin.sym} 820 630 0 0 {name=l60 lab=ken}
T {keep-alive reference: a 90 nA copy of the mirror} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MKE L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=tenp}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=ken}
C {lab_pin.sym} 1220 630 0 0 {name=l64 lab=vss}
T {keep-alive off with test_en low: no DAC current or noise on in in normal operation} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPKD1 L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l65 lab=kr}
C {lab_pin.sym} 1620 600 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1620 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l68 lab=kr}
T {keep-alive diode, unit 1 of 4 (90 nA / 4 = 22 nA a unit)} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPKD2 L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l69 lab=kr}
C {lab_pin.sym} 2020 600 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2020 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2020 630 0 0 {name=l72 lab=kr}
T {keep-alive diode, unit 2 of 4} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPKD3 L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=kr}
C {lab_pin.sym} 20 900 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l76 lab=kr}
T {keep-alive diode, unit 3 of 4} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPKD4 L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l77 lab=kr}
C {lab_pin.sym} 420 900 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 420 870 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 420 930 0 0 {name=l80 lab=kr}
T {keep-alive diode, unit 4 of 4} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MPKI L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l81 lab=kr}
C {lab_pin.sym} 820 900 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 820 870 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 930 0 0 {name=l84 lab=inj}
T {returns 22 nA to inj: the keep-alive drawn through MCI leaves no DC on the TIA input (0.2 nA left at tt)} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPKN L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l85 lab=kr}
C {lab_pin.sym} 1220 900 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1220 870 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 930 0 0 {name=l88 lab=kn}
T {22 nA into the NMOS keep-alive diode} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNKD L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l89 lab=kn}
C {lab_pin.sym} 1620 900 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1620 870 0 0 {name=l91 lab=kn}
C {lab_pin.sym} 1620 930 0 0 {name=l92 lab=vss}
T {NMOS keep-alive diode} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNKI L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l93 lab=kn}
C {lab_pin.sym} 2020 900 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2020 870 0 0 {name=l95 lab=xi}
C {lab_pin.sym} 2020 930 0 0 {name=l96 lab=vss}
T {keep-alive 22 nA out of xi: MCI never turns off, so xi returns within ~4 ns after the window (C_xi n UT / 22 nA) and not on a log-slow tail} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNKD2 L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=kn}
C {lab_pin.sym} 20 1200 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=xd}
C {lab_pin.sym} 20 1230 0 0 {name=l100 lab=vss}
T {the same 22 nA out of xd, so node C sees the same voltage in both states} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MT1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l101 lab=test_en}
C {lab_pin.sym} 420 1200 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 420 1170 0 0 {name=l103 lab=tenb}
C {lab_pin.sym} 420 1230 0 0 {name=l104 lab=vss}
T {test_en inverter} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MT1P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l105 lab=test_en}
C {lab_pin.sym} 820 1200 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 820 1170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 820 1230 0 0 {name=l108 lab=tenb}
T {test_en inverter} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MT2N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l109 lab=tenb}
C {lab_pin.sym} 1220 1200 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1220 1170 0 0 {name=l111 lab=tenp}
C {lab_pin.sym} 1220 1230 0 0 {name=l112 lab=vss}
T {tenp = test_en, buffered for the 8 um cdet switch} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MT2P L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l113 lab=tenb}
C {lab_pin.sym} 1620 1200 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1620 1170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 1230 0 0 {name=l116 lab=tenp}
T {tenp buffer} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l117 lab=trig}
C {lab_pin.sym} 2020 1200 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2020 1170 0 0 {name=l119 lab=a}
C {lab_pin.sym} 2020 1230 0 0 {name=l120 lab=na}
T {a = NAND(trig, tenp): the one path from trig that makes both window edges; series NMOS at 2x for rise = fall} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l121 lab=tenp}
C {lab_pin.sym} 20 1500 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 20 1470 0 0 {name=l123 lab=na}
C {lab_pin.sym} 20 1530 0 0 {name=l124 lab=vss}
T {NAND, test_en leg: with test_en low a stays high and no window can open} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l125 lab=trig}
C {lab_pin.sym} 420 1500 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 420 1470 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 420 1530 0 0 {name=l128 lab=a}
T {NAND pull-up} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MPA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l129 lab=tenp}
C {lab_pin.sym} 820 1500 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 820 1470 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 820 1530 0 0 {name=l132 lab=a}
T {NAND pull-up} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l133 lab=a}
C {lab_pin.sym} 1220 1500 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l135 lab=gi}
C {lab_pin.sym} 1220 1530 0 0 {name=l136 lab=vss}
T {gi = NOT a, the inj switch gate: its rise and fall both come through NAND + this inverter (window 1.87 ns at gi for 1.85 ns at trig, tt)} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l137 lab=a}
C {lab_pin.sym} 1620 1500 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1620 1470 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1620 1530 0 0 {name=l140 lab=gi}
T {gi inverter pull-up} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MGN1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l141 lab=gi}
C {lab_pin.sym} 2020 1500 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2020 1470 0 0 {name=l143 lab=gd}
C {lab_pin.sym} 2020 1530 0 0 {name=l144 lab=ng1}
T {gd = NAND(gi, trig): falls one gate after gi rises and rises one gate after trig falls, before gi: make before break, node C never floats} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MGN2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l145 lab=trig}
C {lab_pin.sym} 20 1800 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 20 1770 0 0 {name=l147 lab=ng1}
C {lab_pin.sym} 20 1830 0 0 {name=l148 lab=vss}
T {gd NAND, trig leg; with test_en low gi = 0 holds gd high: the current goes to dump whatever trig does} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MGP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l149 lab=gi}
C {lab_pin.sym} 420 1800 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 420 1770 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 420 1830 0 0 {name=l152 lab=gd}
T {gd NAND pull-up} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MGP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l153 lab=trig}
C {lab_pin.sym} 820 1800 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 820 1770 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 820 1830 0 0 {name=l156 lab=gd}
T {gd NAND pull-up} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MSWC L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l157 lab=tenp}
C {lab_pin.sym} 1220 1800 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1220 1770 0 0 {name=l159 lab=inj}
C {lab_pin.sym} 1220 1830 0 0 {name=l160 lab=cd}
T {cdet switch (R7): Ron 0.28 kOhm at in = 0.74 V (.op, tt), Ron x 0.5 pF = 0.14 ns against the 1.8 ns window and a TIA loop of ~100 MHz} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MSWP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l161 lab=tenb}
C {lab_pin.sym} 1620 1800 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1620 1770 0 0 {name=l163 lab=cd}
C {lab_pin.sym} 1620 1830 0 0 {name=l164 lab=dump}
T {holds cdet at vref while test_en is low, so connecting it does not kick in} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CCOMP model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l165 lab=ib}
C {lab_pin.sym} 0 2130 0 0 {name=l166 lab=vss}
T {ib loop compensation, 5.6 fF: with MF gate and junctions sets the crossover near 10 MHz} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2100 0 0 {name=CS0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l167 lab=s0}
C {lab_pin.sym} 400 2130 0 0 {name=l168 lab=vss}
T {9.5 fF on s0: floating during the ramp, s0 was coupled up to 4 V and stalled the start-up} 440 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=CM1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l169 lab=m1}
C {lab_pin.sym} 800 2130 0 0 {name=l170 lab=vss}
T {9.5 fF on m1: the same as s0, so the two cascode stacks match} 840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=CDET model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l171 lab=cd}
C {lab_pin.sym} 1200 2130 0 0 {name=l172 lab=vss}
T {cdet: 0.5 pF detector model (15.6 um square MIM: 487 fF area + 12 fF perimeter)} 1240 2140 0 0 0.2 0.2 {}
