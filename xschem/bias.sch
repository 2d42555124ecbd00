v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirror tree from the 10 uA reference; 100 uA of its own, nothing self-biased} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 80 0 0 {name=p3 lab=vcasp}
C {opin.sym} -400 120 0 0 {name=p4 lab=vcasn}
C {opin.sym} -400 160 0 0 {name=p5 lab=vbtail}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {reference diode for the bench 10 uA; 2/1 units: L=1 keeps the mirror ratios near their W ratios} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=vss}
T {10 uA into the vbp diode (1:1)} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1B L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=vss}
T {second unit} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN1C L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=vss}
T {third unit} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN1D L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=vss}
T {fourth unit: the vbp diode carries 40 uA, half the noise power of 20 uA} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP1 L=1 W=8.96 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=vbp}
T {vbp diode at 40 uA: a 1/37 copy of the TIA load M4, sets 1.5 mA} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vcasp}
C {lab_pin.sym} 20 330 0 0 {name=l28 lab=vss}
T {10 uA into the vcasp diode} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2B L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vcasp}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=vss}
T {second unit: 20 uA} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MP2A L=0.5 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=vcasp}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l36 lab=cp1}
T {vcasp diode, unit 1 of 2 in series: about 6x the current density of M3} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP2B L=0.5 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=vcasp}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=cp1}
C {lab_pin.sym} 1220 330 0 0 {name=l40 lab=vcasp}
T {vcasp diode, unit 2 of 2 in series: about 6x the current density of M3} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP3 L=1 W=4.48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l44 lab=vcasn}
T {1/75 of the TIA load: 20 uA into the vcasn diode} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN3A L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=vcasn}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=cn1}
C {lab_pin.sym} 2020 330 0 0 {name=l48 lab=vss}
T {vcasn diode, unit 1 of 2 in series: about 6x the current density of M2} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN3B L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=vcasn}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=vcasn}
C {lab_pin.sym} 20 630 0 0 {name=l52 lab=cn1}
T {vcasn diode, unit 2 of 2 in series: about 6x the current density of M2} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN4 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=vbtail}
C {lab_pin.sym} 420 630 0 0 {name=l56 lab=vss}
T {10 uA into the vbtail diode} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN4B L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=ibias}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=vbtail}
C {lab_pin.sym} 820 630 0 0 {name=l60 lab=vss}
T {second unit: vbtail diode carries 20 uA} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP4 L=0.5 W=6.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=vbtail}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l64 lab=vbtail}
T {vbtail diode at 20 uA, 1/15 of the gain tail MT (0.3 mA); wide for a low Vov, the tail keeps saturation at ss_cold} 1240 640 0 0 0.2 0.2 {}
