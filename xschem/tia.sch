v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia: cascoded common-source charge amplifier, RF as 13 poly segments, CF MIM, replica for vref} 0 -300 0 0 0.4 0.4 {}
T {rf_sel1:rf_sel0 = 0..3 gives 10, 11, 12, 13 segments of RF; cf_sel adds CF2 (x1.32 on tau_F). The trim table orders the 8 settings by tau_F.} 0 -260 0 0 0.2 0.2 {}
T {Stability bench loop breaks: drains of M2, M3 | net out; drains of M2R, M3R | net vref; gate of M2 | net vg2; gate of M3 | net vg3} 0 -240 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {opin.sym} -400 80 0 0 {name=p3 lab=vref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcasp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vcasn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=rf_sel0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=rf_sel1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=cf_sel}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.25 W=120 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {input device 120/0.25 lvt at 2.1 mA: gm 20 mS for the rise (R20); Cgg 0.16 pF against the 0.5 pF detector; 7.5 um fingers, one of them is M1R} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.5 W=96 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vg2}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=n1}
T {NMOS cascode 96/0.5 lvt, gate from the NMOS booster: the low Vgs leaves the booster room at 1.71 V; 3 um fingers keep its junction on out small} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=0.35 W=128 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vg3}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=out}
T {PMOS cascode 128/0.35 lvt, gate from the booster MAP: Vdsat 0.35 V fits beside M4 at 1.71 V; L=0.35 for less capacitance on out} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=1 W=480 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vbpf}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=p1}
T {PMOS load 480/1: 48 fingers of the vbp diode MP1, so the core carries 48 x 4 x Iref (2.1 mA at tt); L=1 for ro} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MQT L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=vbpf}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=qt}
T {NMOS booster tail, one M4 finger (44 uA)} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MQA L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=qt}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=qt}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=z}
T {NMOS booster pair 40/0.5 lvt in weak inversion: holds n1 at vcasnf, so M1 and M2 multiply their output resistance by the booster gain; wide for low noise, which reaches out through the gds of M1} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MQB L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=vcasnf}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=qt}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=qt}
C {lab_pin.sym} 20 330 0 0 {name=l28 lab=qb}
T {NMOS booster pair, reference vcasnf} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MQM1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=qb}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=vss}
T {booster mirror diode 4/1 lvt: its low Vgs keeps the pair out of triode at 1.71 V} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MQM2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=z}
C {lab_pin.sym} 820 330 0 0 {name=l36 lab=vss}
T {booster mirror output} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MQF L=0.35 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=z}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vg2}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vg2}
C {lab_pin.sym} 1220 330 0 0 {name=l40 lab=vss}
T {level shift from z up to the gate of M2 (about 0.7 V), lvt with its body on its source} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MQFS L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=vbpf}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l44 lab=vg2}
T {level shift bias, two M4 fingers (about 90 uA): keeps its output pole far above the booster crossover} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CQ model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l45 lab=z}
C {lab_pin.sym} 2000 330 0 0 {name=l46 lab=vss}
T {NMOS booster compensation about 80 fF: booster crossover near 200 MHz, 57 deg at ss_cold without the detector (40 fF left 44 deg)} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MAP L=0.5 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=vg3}
T {PMOS booster 60/0.5 lvt in weak inversion: holds p1 at vdd minus its Vgs and multiplies the output resistance of M3 and M4} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CG3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l51 lab=vg3}
C {lab_pin.sym} 400 630 0 0 {name=l52 lab=vdd}
T {holds the gate of M3 at signal frequencies (it moved with out at 85 C and added 80 fF to out); dominant pole of the PMOS booster} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MAPL L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l53 lab=nbst}
C {lab_pin.sym} 820 600 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l55 lab=vg3}
C {lab_pin.sym} 820 630 0 0 {name=l56 lab=vss}
T {PMOS booster load, 1:1 of the booster bias (about 20 uA)} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MBSP L=1 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l57 lab=vbpf}
C {lab_pin.sym} 1220 600 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1220 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l60 lab=nbst}
T {booster bias: half an M4 finger from vbpf} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MBSN L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l61 lab=nbst}
C {lab_pin.sym} 1620 600 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1620 570 0 0 {name=l63 lab=nbst}
C {lab_pin.sym} 1620 630 0 0 {name=l64 lab=vss}
T {booster bias diode} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RFF1 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l65 lab=out}
C {lab_pin.sym} 2000 630 0 0 {name=l66 lab=rf1}
C {lab_pin.sym} 1980 600 0 0 {name=l67 lab=out}
T {RF segment 41/0.35 um; body out: n-well shield driven by out} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RFF2 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l68 lab=rf1}
C {lab_pin.sym} 0 930 0 0 {name=l69 lab=rf2}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=out}
T {RF segment 41/0.35 um; body out: n-well shield driven by out} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RFF3 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l71 lab=rf2}
C {lab_pin.sym} 400 930 0 0 {name=l72 lab=rf3}
C {lab_pin.sym} 380 900 0 0 {name=l73 lab=out}
T {RF segment 41/0.35 um; body out: n-well shield driven by out} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RFF4 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l74 lab=rf3}
C {lab_pin.sym} 800 930 0 0 {name=l75 lab=rf4}
C {lab_pin.sym} 780 900 0 0 {name=l76 lab=out}
T {RF segment 41/0.35 um; body out: n-well shield driven by out} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RFF5 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l77 lab=rf4}
C {lab_pin.sym} 1200 930 0 0 {name=l78 lab=rf5}
C {lab_pin.sym} 1180 900 0 0 {name=l79 lab=out}
T {RF segment 41/0.35 um; body out: n-well shield driven by out} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RFA1 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=l80 lab=rf5}
C {lab_pin.sym} 1600 930 0 0 {name=l81 lab=rf6}
C {lab_pin.sym} 1580 900 0 0 {name=l82 lab=out}
T {RF segment 41/0.35 um; body out: n-well shield driven by out} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=RFA2 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 0 {name=l83 lab=rf6}
C {lab_pin.sym} 2000 930 0 0 {name=l84 lab=rf7}
C {lab_pin.sym} 1980 900 0 0 {name=l85 lab=vss}
T {RF segment 41/0.35 um; body vss: p-substrate} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RFB1 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l86 lab=rf7}
C {lab_pin.sym} 0 1230 0 0 {name=l87 lab=rf8}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=out}
T {RF segment 41/0.35 um; body out: n-well shield driven by out} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RFF6 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l89 lab=rf8}
C {lab_pin.sym} 400 1230 0 0 {name=l90 lab=rf9}
C {lab_pin.sym} 380 1200 0 0 {name=l91 lab=vss}
T {RF segment 41/0.35 um; body vss: p-substrate} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RFF7 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l92 lab=rf9}
C {lab_pin.sym} 800 1230 0 0 {name=l93 lab=rf10}
C {lab_pin.sym} 780 1200 0 0 {name=l94 lab=vss}
T {RF segment 41/0.35 um; body vss: p-substrate} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RFF8 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l95 lab=rf10}
C {lab_pin.sym} 1200 1230 0 0 {name=l96 lab=rf11}
C {lab_pin.sym} 1180 1200 0 0 {name=l97 lab=vss}
T {RF segment 41/0.35 um; body vss: p-substrate} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RFF9 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l98 lab=rf11}
C {lab_pin.sym} 1600 1230 0 0 {name=l99 lab=rf12}
C {lab_pin.sym} 1580 1200 0 0 {name=l100 lab=vss}
T {RF segment 41/0.35 um; body vss: p-substrate} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RFF10 W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l101 lab=rf12}
C {lab_pin.sym} 2000 1230 0 0 {name=l102 lab=in}
C {lab_pin.sym} 1980 1200 0 0 {name=l103 lab=vss}
T {RF segment 41/0.35 um; body vss: p-substrate} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MSW1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l104 lab=rfb1}
C {lab_pin.sym} 20 1500 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 20 1470 0 0 {name=l106 lab=rf5}
C {lab_pin.sym} 20 1530 0 0 {name=l107 lab=rf7}
T {shorts A1-A2 (2 segments) while rf_sel1 is low; 1 um wide: 2 um switches put enough junction in the middle of RF to make the first tau_F step 1.17x} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MSW0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l108 lab=rfb0}
C {lab_pin.sym} 420 1500 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 420 1470 0 0 {name=l110 lab=rf7}
C {lab_pin.sym} 420 1530 0 0 {name=l111 lab=rf8}
T {shorts B1 (1 segment) while rf_sel0 is low} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l112 lab=rf_sel1}
C {lab_pin.sym} 820 1500 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 820 1470 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 820 1530 0 0 {name=l115 lab=rfb1}
T {select inverter} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l116 lab=rf_sel1}
C {lab_pin.sym} 1220 1500 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l118 lab=rfb1}
C {lab_pin.sym} 1220 1530 0 0 {name=l119 lab=vss}
T {select inverter} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l120 lab=rf_sel0}
C {lab_pin.sym} 1620 1500 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1620 1470 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1620 1530 0 0 {name=l123 lab=rfb0}
T {select inverter} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l124 lab=rf_sel0}
C {lab_pin.sym} 2020 1500 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2020 1470 0 0 {name=l126 lab=rfb0}
C {lab_pin.sym} 2020 1530 0 0 {name=l127 lab=vss}
T {select inverter} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CF1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l128 lab=out}
C {lab_pin.sym} 0 1830 0 0 {name=l129 lab=in}
T {CF 2 um square MIM: with the RF capacitance and the switch junctions CF_eff is 8.2 fF at tt, the peak budget with G near 13} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=CF2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l130 lab=out}
C {lab_pin.sym} 400 1830 0 0 {name=l131 lab=cfx}
T {CF2 1 um square, added when cf_sel is high: CF_eff x1.32, one step of 1.02-1.07 between RF codes 3 and 0 of the trim table} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MSWC L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l132 lab=cf_sel}
C {lab_pin.sym} 820 1800 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 820 1770 0 0 {name=l134 lab=cfx}
C {lab_pin.sym} 820 1830 0 0 {name=l135 lab=in}
T {cf_sel switch, small: its junction is in series with CF2 when off} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=RB1 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l136 lab=vbp}
C {lab_pin.sym} 1200 1830 0 0 {name=l137 lab=vbpf}
C {lab_pin.sym} 1180 1800 0 0 {name=l138 lab=vss}
T {vbp filter 120 kOhm: with CB1 and the gate of M4 a pole near 0.5 us keeps bias-tree noise off the load (R1)} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1800 0 0 {name=CB1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l139 lab=vbpf}
C {lab_pin.sym} 1600 1830 0 0 {name=l140 lab=vdd}
T {vbp filter 0.4 pF to vdd beside the gate of M4} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1800 0 0 {name=RB2 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1770 0 0 {name=l141 lab=vcasp}
C {lab_pin.sym} 2000 1830 0 0 {name=l142 lab=vcaspf}
C {lab_pin.sym} 1980 1800 0 0 {name=l143 lab=vss}
T {vcasp filter 330 kOhm; vcaspf is only loaded by CB2 since the cascode gates come from the boosters} 2040 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CB2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l144 lab=vcaspf}
C {lab_pin.sym} 0 2130 0 0 {name=l145 lab=vdd}
T {vcasp filter 0.4 pF to vdd} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2100 0 0 {name=RB3 W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2070 0 0 {name=l146 lab=vcasn}
C {lab_pin.sym} 400 2130 0 0 {name=l147 lab=vcasnf}
C {lab_pin.sym} 380 2100 0 0 {name=l148 lab=vss}
T {vcasn filter 430 kOhm: the reference of the NMOS booster, whose noise reaches out through n1} 440 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=CB3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l149 lab=vcasnf}
C {lab_pin.sym} 800 2130 0 0 {name=l150 lab=vss}
T {vcasn filter 0.4 pF to vss} 840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=MTU L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2100 0 0 {name=l151 lab=vbp}
C {lab_pin.sym} 1220 2100 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 1220 2070 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 2130 0 0 {name=l154 lab=tmr}
T {start-up timer: a 0.42/2 copy of M4 charges CT once vbp is up} 1240 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2100 0 0 {name=CT model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 0 {name=l155 lab=tmr}
C {lab_pin.sym} 1600 2130 0 0 {name=l156 lab=vss}
T {timer 0.4 pF: byp falls 0.21-0.42 us after the supply ramp, once the bias tree and in have settled (front end from a 20 ns ramp, every corner)} 1640 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=MTIP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 2100 0 0 {name=l157 lab=tmr}
C {lab_pin.sym} 2020 2100 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 2020 2070 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2020 2130 0 0 {name=l160 lab=byp}
T {timer inverter: byp is high while CT charges} 2040 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MTIN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l161 lab=tmr}
C {lab_pin.sym} 20 2400 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 20 2370 0 0 {name=l163 lab=byp}
C {lab_pin.sym} 20 2430 0 0 {name=l164 lab=vss}
T {timer inverter: byp is high while CT charges} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MBY1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2400 0 0 {name=l165 lab=byp}
C {lab_pin.sym} 420 2400 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 420 2370 0 0 {name=l167 lab=vbpf}
C {lab_pin.sym} 420 2430 0 0 {name=l168 lab=vbp}
T {start-up bypass of RB1 while byp is high, so the filtered gates follow the bias tree at once} 440 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MBY2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l169 lab=byp}
C {lab_pin.sym} 820 2400 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 820 2370 0 0 {name=l171 lab=vcaspf}
C {lab_pin.sym} 820 2430 0 0 {name=l172 lab=vcasp}
T {bypass of RB2} 840 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MBY3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=l173 lab=byp}
C {lab_pin.sym} 1220 2400 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1220 2370 0 0 {name=l175 lab=vcasnf}
C {lab_pin.sym} 1220 2430 0 0 {name=l176 lab=vcasn}
T {bypass of RB3} 1240 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MBYF L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l177 lab=byp}
C {lab_pin.sym} 1620 2400 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1620 2370 0 0 {name=l179 lab=out}
C {lab_pin.sym} 1620 2430 0 0 {name=l180 lab=in}
T {start-up short across RF: in reaches its level at once instead of charging 0.75 pF through RF (0.4-0.7 us); minimum size for its off capacitance} 1640 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2400 0 0 {name=M1R L=0.25 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 2400 0 0 {name=l181 lab=vref}
C {lab_pin.sym} 2020 2400 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 2020 2370 0 0 {name=l183 lab=n1r}
C {lab_pin.sym} 2020 2430 0 0 {name=l184 lab=vss}
T {replica input device, one finger of M1 (1/16): vref = DC level of in} 2040 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2700 0 0 {name=M2R L=0.5 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l185 lab=vg2}
C {lab_pin.sym} 20 2700 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 20 2670 0 0 {name=l187 lab=vref}
C {lab_pin.sym} 20 2730 0 0 {name=l188 lab=n1r}
T {replica cascode, 1/16 of M2, on the boosted gate so n1r = n1} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2700 0 0 {name=M3R L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2700 0 0 {name=l189 lab=vg3}
C {lab_pin.sym} 420 2700 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 420 2670 0 0 {name=l191 lab=p1r}
C {lab_pin.sym} 420 2730 0 0 {name=l192 lab=vref}
T {replica PMOS cascode, 1/16 of M3, on the boosted gate so p1r = p1} 440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=M4R L=1 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2700 0 0 {name=l193 lab=vbpf}
C {lab_pin.sym} 820 2700 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 820 2670 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 820 2730 0 0 {name=l196 lab=p1r}
T {replica load, 3 fingers of M4 (1/16): 0.13 mA} 840 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2700 0 0 {name=CREF model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 0 {name=l197 lab=vref}
C {lab_pin.sym} 1200 2730 0 0 {name=l198 lab=vss}
T {vref 0.45 pF: dominant pole of the replica loop} 1240 2740 0 0 0.2 0.2 {}
C {capa.sym} 1600 2700 0 0 {name=Cw_out m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 2670 0 0 {name=l199 lab=out}
C {lab_pin.sym} 1600 2730 0 0 {name=l200 lab=vss}
T {Cw_out: 100 um of met1 to RF, CF and the gain stage (10 fF), vias (5 fF), n-well under the out-side RF segments (15 fF)} 1640 2740 0 0 0.2 0.2 {}
C {capa.sym} 2000 2700 0 0 {name=Cw_in m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 2670 0 0 {name=l201 lab=in}
C {lab_pin.sym} 2000 2730 0 0 {name=l202 lab=vss}
T {Cw_in: 100 um of met1 at 0.1 fF/um to the pad and DAC} 2040 2740 0 0 0.2 0.2 {}
