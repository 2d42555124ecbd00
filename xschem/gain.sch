v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain: PMOS-lvt pair, poly loads to vss, CMFB on the tail sets the output CM to vcm} 0 -300 0 0 0.4 0.4 {}
T {gain about 12.5 at 200 MHz with both comparators (2 x 25 fF) on each output; output impedance about 7 kOhm each side for the differential signal (5 kOhm common mode, less inside the CMFB band). Stability bench loop break: gate of MT2 | net cmfb} 0 -260 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbtail}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT L=0.5 W=90 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbtail}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=tail}
T {fixed tail 0.26 mA (15x the vbtail diode); Vdsat 0.2 V leaves the lvt pair room at ss_cold (R9)} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MT2 L=0.5 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=cmfb}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=tail}
T {CMFB part of the tail, about 0.16 mA at tt: sets the output CM to vcm} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPA L=0.5 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=outn}
T {input device (inp) 80/0.5 lvt (R9): gm 1.8 mS at 0.21 mA; inp up pulls outn down, so an event makes outp-outn positive} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPB L=0.5 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=outp}
T {input device (inn), separate instance for mismatch} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RLP W=1 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=vss}
T {load 8.8 kOhm: carries what the sink leaves, (I/2 - Isink) x RL = vcm; sets BW about 200 MHz with the comparators} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MSP L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=sb}
C {lab_pin.sym} 2020 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
T {DC sink 0.1 mA beside the load: RL carries half the DC, so RL and the gain double at the same vcm} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSN L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=sb}
C {lab_pin.sym} 20 300 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
T {DC sink beside the load (outn)} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MXP L=0.7 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=outn}
C {lab_pin.sym} 420 300 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
T {cross-coupled pair, 12 uA each: -gm of about a third of the output conductance, gain x1.4; loop gain below 1 at every corner} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MXN L=0.7 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 820 300 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
T {cross-coupled pair (outn)} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MSB L=0.5 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=vbtail}
C {lab_pin.sym} 1220 300 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 270 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=sb}
T {sink reference 10 uA from the tail bias} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MSD L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=sb}
C {lab_pin.sym} 1620 300 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1620 270 0 0 {name=l42 lab=sb}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
T {sink mirror diode} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=RLN W=1 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=l44 lab=outn}
C {lab_pin.sym} 2000 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=vss}
T {load (outn)} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RSP W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 0 630 0 0 {name=l48 lab=cm}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=vss}
T {CM sense 100 kOhm, about 9% of the differential load} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RSN W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 400 630 0 0 {name=l51 lab=cm}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=vss}
T {CM sense 100 kOhm} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MCT L=0.5 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l53 lab=vbtail}
C {lab_pin.sym} 820 600 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 820 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 630 0 0 {name=l56 lab=ctail}
T {CMFB amplifier tail 10 uA} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MCA L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l57 lab=cm}
C {lab_pin.sym} 1220 600 0 0 {name=l58 lab=ctail}
C {lab_pin.sym} 1220 570 0 0 {name=l59 lab=ctail}
C {lab_pin.sym} 1220 630 0 0 {name=l60 lab=ea}
T {CMFB pair, sensed CM} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MCB L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l61 lab=vcm}
C {lab_pin.sym} 1620 600 0 0 {name=l62 lab=ctail}
C {lab_pin.sym} 1620 570 0 0 {name=l63 lab=ctail}
C {lab_pin.sym} 1620 630 0 0 {name=l64 lab=cmfb}
T {CMFB pair, reference vcm} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MCM1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l65 lab=ea}
C {lab_pin.sym} 2020 600 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2020 570 0 0 {name=l67 lab=ea}
C {lab_pin.sym} 2020 630 0 0 {name=l68 lab=vss}
T {CMFB mirror diode} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MCM2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l69 lab=ea}
C {lab_pin.sym} 20 900 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 20 870 0 0 {name=l71 lab=cmfb}
C {lab_pin.sym} 20 930 0 0 {name=l72 lab=vss}
T {CMFB mirror output} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l73 lab=cmfb}
C {lab_pin.sym} 400 930 0 0 {name=l74 lab=vdd}
T {CMFB compensation 0.45 pF: dominant pole, loop crossover about 30 MHz, far below the 200 MHz output pole} 440 940 0 0 0.2 0.2 {}
C {capa.sym} 800 900 0 0 {name=Cw_outp m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 870 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 800 930 0 0 {name=l76 lab=vss}
T {Cw_outp: 100 um of met1 to both comparators at ~0.1 fF/um + vias} 840 940 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=Cw_outn m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 870 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 1200 930 0 0 {name=l78 lab=vss}
T {Cw_outn: 100 um of met1 to both comparators at ~0.1 fF/um + vias} 1240 940 0 0 0.2 0.2 {}
