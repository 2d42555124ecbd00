v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia: cascoded common-source charge amplifier, RF as 14 poly segments, CF MIM, replica for vref} 0 -300 0 0 0.4 0.4 {}
T {tau_F: rf_sel1:rf_sel0 = 0..3 gives 8, 10, 12, 14 segments of RF; cf_sel adds CF2. Stability bench loop breaks: drains of M2, M3 | net out (feedback network); drains of M2R, M3R | net vref} 0 -260 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.25 W=84 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {input device 84/0.25 lvt at 1.4 mA: gm 14 mS, Cgg 0.11 pF against the 0.5 pF detector; lvt puts in near 0.74 V, leaving 1 V for the PMOS load; 7 um fingers so the replica is one of them in the same model bin} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=96 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vcasnf}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=n1}
T {NMOS cascode 96/0.5: gm/gds about 37, hides the Miller Cgd of M1; Vds 0.45 V at n1 = 0.28 V} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=0.5 W=180 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vcaspf}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=out}
T {PMOS cascode 180/0.5 lvt: Vdsat 0.31 V, fits in 1 V with M4 at ss_hot} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=1 W=336 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vbpf}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=p1}
T {PMOS load 336/1: Vdsat 0.31 V keeps gm4 (7.6 mS, its noise) below gm1; L=1 for ro} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RFF1 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=rf1}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=out}
T {RF segment F1, 74/0.35 um, 74 kOhm; body out: n-well shield driven by out. Every setting keeps half its segments, the out end, over the out-driven well (R2)} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RFF2 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l20 lab=rf1}
C {lab_pin.sym} 2000 30 0 0 {name=l21 lab=rf2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=out}
T {RF segment F2, 74/0.35 um, 74 kOhm; body out: n-well shield driven by out} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RFF3 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l23 lab=rf2}
C {lab_pin.sym} 0 330 0 0 {name=l24 lab=rf3}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=out}
T {RF segment F3, 74/0.35 um, 74 kOhm; body out: n-well shield driven by out} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RFF4 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l26 lab=rf3}
C {lab_pin.sym} 400 330 0 0 {name=l27 lab=rf4}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=out}
T {RF segment F4, 74/0.35 um, 74 kOhm; body out: n-well shield driven by out} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RFA1 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l29 lab=rf4}
C {lab_pin.sym} 800 330 0 0 {name=l30 lab=rf5}
C {lab_pin.sym} 780 300 0 0 {name=l31 lab=out}
T {RF segment A1, 74/0.35 um, 74 kOhm; body out: n-well shield driven by out} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RFA2 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l32 lab=rf5}
C {lab_pin.sym} 1200 330 0 0 {name=l33 lab=rf6}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=out}
T {RF segment A2, 74/0.35 um, 74 kOhm; body out: n-well shield driven by out} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RFA3 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l35 lab=rf6}
C {lab_pin.sym} 1600 330 0 0 {name=l36 lab=rf7}
C {lab_pin.sym} 1580 300 0 0 {name=l37 lab=vss}
T {RF segment A3, 74/0.35 um, 74 kOhm; body vss: p-substrate} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=RFA4 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=l38 lab=rf7}
C {lab_pin.sym} 2000 330 0 0 {name=l39 lab=rf8}
C {lab_pin.sym} 1980 300 0 0 {name=l40 lab=vss}
T {RF segment A4, 74/0.35 um, 74 kOhm; body vss: p-substrate} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RFB1 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=rf8}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=rf9}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=out}
T {RF segment B1, 74/0.35 um, 74 kOhm; body out: n-well shield driven by out} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RFB2 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l44 lab=rf9}
C {lab_pin.sym} 400 630 0 0 {name=l45 lab=rf10}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=vss}
T {RF segment B2, 74/0.35 um, 74 kOhm; body vss: p-substrate} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RFF5 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l47 lab=rf10}
C {lab_pin.sym} 800 630 0 0 {name=l48 lab=rf11}
C {lab_pin.sym} 780 600 0 0 {name=l49 lab=vss}
T {RF segment F5, 74/0.35 um, 74 kOhm; body vss: p-substrate} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RFF6 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l50 lab=rf11}
C {lab_pin.sym} 1200 630 0 0 {name=l51 lab=rf12}
C {lab_pin.sym} 1180 600 0 0 {name=l52 lab=vss}
T {RF segment F6, 74/0.35 um, 74 kOhm; body vss: p-substrate} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RFF7 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l53 lab=rf12}
C {lab_pin.sym} 1600 630 0 0 {name=l54 lab=rf13}
C {lab_pin.sym} 1580 600 0 0 {name=l55 lab=vss}
T {RF segment F7, 74/0.35 um, 74 kOhm; body vss: p-substrate} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RFF8 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l56 lab=rf13}
C {lab_pin.sym} 2000 630 0 0 {name=l57 lab=in}
C {lab_pin.sym} 1980 600 0 0 {name=l58 lab=vss}
T {RF segment F8, 74/0.35 um, 74 kOhm; body vss: p-substrate} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSW1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l59 lab=rfb1}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 20 870 0 0 {name=l61 lab=rf4}
C {lab_pin.sym} 20 930 0 0 {name=l62 lab=rf8}
T {shorts A1-A4 (4 segments) while rf_sel1 is low; Ron about 0.5 kOhm against 320 kOhm} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MSW0 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l63 lab=rfb0}
C {lab_pin.sym} 420 900 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 420 870 0 0 {name=l65 lab=rf8}
C {lab_pin.sym} 420 930 0 0 {name=l66 lab=rf10}
T {shorts B1-B2 (2 segments) while rf_sel0 is low} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l67 lab=rf_sel1}
C {lab_pin.sym} 820 900 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 820 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 820 930 0 0 {name=l70 lab=rfb1}
T {select inverter: RF grows with the code, 8+4*rf_sel1+2*rf_sel0 segments (x1.25 steps)} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l71 lab=rf_sel1}
C {lab_pin.sym} 1220 900 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l73 lab=rfb1}
C {lab_pin.sym} 1220 930 0 0 {name=l74 lab=vss}
T {select inverter} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l75 lab=rf_sel0}
C {lab_pin.sym} 1620 900 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1620 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1620 930 0 0 {name=l78 lab=rfb0}
T {select inverter} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l79 lab=rf_sel0}
C {lab_pin.sym} 2020 900 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 2020 870 0 0 {name=l81 lab=rfb0}
C {lab_pin.sym} 2020 930 0 0 {name=l82 lab=vss}
T {select inverter} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CF1 model=cap_mim_m3_1 W=1.58 L=1.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l83 lab=out}
C {lab_pin.sym} 0 1230 0 0 {name=l84 lab=in}
T {CF 6 fF drawn (1.58 um square); with the RF shield, switch junctions and finite gain the feedback acts as about 8 fF} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CF2 model=cap_mim_m3_1 W=1.07 L=1.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l85 lab=out}
C {lab_pin.sym} 400 1230 0 0 {name=l86 lab=cfx}
T {CF2 3 fF, added when cf_sel is high: about x1.3 on tau_F} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MSWC L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l87 lab=cf_sel}
C {lab_pin.sym} 820 1200 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 820 1170 0 0 {name=l89 lab=cfx}
C {lab_pin.sym} 820 1230 0 0 {name=l90 lab=in}
T {cf_sel switch, small: its junction is in series with CF2 when off} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RB1 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 1200 1230 0 0 {name=l92 lab=vbpf}
C {lab_pin.sym} 1180 1200 0 0 {name=l93 lab=vss}
T {vbp filter 120 kOhm: bias-tree noise (R1); with CB1 and M4's 1.9 pF gate (2.5 pF in all, .op at tt) a 300 ns pole, 0.53 MHz: bias tree 17 e- of ENC (noise, tt); a 70 ns pole gave 62 e-} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CB1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l94 lab=vbpf}
C {lab_pin.sym} 1600 1230 0 0 {name=l95 lab=vdd}
T {vbp filter 0.4 pF to vdd beside M4's gate; out - vref settles within 0.2 mV by 2.4 us after the supply ramp (front end, tt)} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RB2 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l96 lab=vcasp}
C {lab_pin.sym} 2000 1230 0 0 {name=l97 lab=vcaspf}
C {lab_pin.sym} 1980 1200 0 0 {name=l98 lab=vss}
T {vcasp filter 330 kOhm: with CB2 and M3's 0.48 pF gate (0.9 pF) a 300 ns pole} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CB2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l99 lab=vcaspf}
C {lab_pin.sym} 0 1530 0 0 {name=l100 lab=vdd}
T {vcasp filter 0.4 pF to vdd} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=RB3 W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1470 0 0 {name=l101 lab=vcasn}
C {lab_pin.sym} 400 1530 0 0 {name=l102 lab=vcasnf}
C {lab_pin.sym} 380 1500 0 0 {name=l103 lab=vss}
T {vcasn filter 430 kOhm: cascode gate noise reaches out through the gds of M1; with CB3 and M2's 0.26 pF gate (0.67 pF) a 290 ns pole} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CB3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l104 lab=vcasnf}
C {lab_pin.sym} 800 1530 0 0 {name=l105 lab=vss}
T {vcasn filter 0.4 pF to vss} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=M1R L=0.25 W=7.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l106 lab=vref}
C {lab_pin.sym} 1220 1500 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l108 lab=n1r}
C {lab_pin.sym} 1220 1530 0 0 {name=l109 lab=vss}
T {replica input device, 1/12 of M1: vref = DC level of in} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M2R L=0.5 W=8.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l110 lab=vcasnf}
C {lab_pin.sym} 1620 1500 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1620 1470 0 0 {name=l112 lab=vref}
C {lab_pin.sym} 1620 1530 0 0 {name=l113 lab=n1r}
T {replica cascode, 1/12 of M2} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=M3R L=0.5 W=15.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l114 lab=vcaspf}
C {lab_pin.sym} 2020 1500 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 1470 0 0 {name=l116 lab=p1r}
C {lab_pin.sym} 2020 1530 0 0 {name=l117 lab=vref}
T {replica PMOS cascode, 1/12 of M3} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M4R L=1 W=28.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l118 lab=vbpf}
C {lab_pin.sym} 20 1800 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 20 1770 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 20 1830 0 0 {name=l121 lab=p1r}
T {replica load, 1/12 of M4: 0.12 mA} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=CREF model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l122 lab=vref}
C {lab_pin.sym} 400 1830 0 0 {name=l123 lab=vss}
T {vref 0.45 pF: dominant pole of the replica loop, holds vref against the DAC dump} 440 1840 0 0 0.2 0.2 {}
C {capa.sym} 800 1800 0 0 {name=Cw_out m=1 value=55f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1770 0 0 {name=l124 lab=out}
C {lab_pin.sym} 800 1830 0 0 {name=l125 lab=vss}
T {Cw_out: 100 um of met1 to RF, CF and the gain stage (~10 fF) + vias (~10 fF) + the n-well under RF F1-A2, B1 (~400 um2, ~35 fF)} 840 1840 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=Cw_in m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1770 0 0 {name=l126 lab=in}
C {lab_pin.sym} 1200 1830 0 0 {name=l127 lab=vss}
T {Cw_in: 100 um of met1 at ~0.1 fF/um to the pad and DAC} 1240 1840 0 0 0.2 0.2 {}
