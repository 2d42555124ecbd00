v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain: PMOS-lvt pair on a constant-gm tail, poly loads, PMOS followers, CMFB on the sinks} 0 -300 0 0 0.4 0.4 {}
T {Stability bench loop break: gates of MSP, MSN | net cmfb} 0 -260 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbtail}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MT L=0.35 W=144 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbtail}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=tail}
T {tail: 36 reference units (0.43 mA), gm of the pair follows 1/RB} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPA L=0.35 W=64 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=xn}
T {input device (inp) 64/0.35 lvt at 0.2 mA: gm 1.6 mS; an event lowers dn, so outp-outn goes positive} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MCN L=0.35 W=64 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vc}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=xn}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=dn}
T {cascode, same size as the pair: removes the Miller multiplication of Cgd on out; body on its source} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPB L=0.35 W=64 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=xp}
T {input device (inn), separate instance for mismatch} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MCP L=0.35 W=64 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=vc}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=xp}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=dp}
T {cascode, same size as the pair: removes the Miller multiplication of Cgd on out; body on its source} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RVC W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=vc}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=vss}
T {RVC: vc = Iref x RVC, about 0.25 V, leaves the pair and the cascode each 0.35 V or more} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MVCB L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=vbtail}
C {lab_pin.sym} 20 300 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vc}
T {one reference unit into RVC} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RLP W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l28 lab=dp}
C {lab_pin.sym} 400 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=vss}
T {load RL 54/1 (18 kOhm), res_high_po W=1 like RB: G = gm x RL is a resistor ratio, about 13 with the followers} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RLN W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l31 lab=dn}
C {lab_pin.sym} 800 330 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=vss}
T {load RL 54/1 (18 kOhm), res_high_po W=1 like RB: G = gm x RL is a resistor ratio, about 13 with the followers} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MSP L=1 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=cmfb}
C {lab_pin.sym} 1220 300 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l36 lab=dp}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=vss}
T {DC sink beside RL, gate from the CMFB: RL carries only part of the pair current, so RL and G can be large at a low dp} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MSN L=1 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=cmfb}
C {lab_pin.sym} 1620 300 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1620 270 0 0 {name=l40 lab=dn}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=vss}
T {DC sink beside RL, gate from the CMFB: RL carries only part of the pair current, so RL and G can be large at a low dp} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MFP L=0.35 W=64 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=dp}
C {lab_pin.sym} 2020 300 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 2020 270 0 0 {name=l44 lab=outp}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=vss}
T {PMOS source follower 64/0.35 lvt, body on its source (gain 0.88): its output pole with both comparators (2 x 160 fF) lies near 0.2 ns} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MFN L=0.35 W=64 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 20 600 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 20 570 0 0 {name=l48 lab=outn}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=vss}
T {PMOS source follower 64/0.35 lvt, body on its source (gain 0.88): its output pole with both comparators (2 x 160 fF) lies near 0.2 ns} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MBP L=0.35 W=48 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=vbtail}
C {lab_pin.sym} 420 600 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 570 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l53 lab=outp}
T {follower bias, 12 reference units (0.15-0.2 mA over the corners)} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MBN L=0.35 W=48 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=vbtail}
C {lab_pin.sym} 820 600 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 570 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 820 630 0 0 {name=l57 lab=outn}
T {follower bias, 12 reference units (0.15-0.2 mA over the corners)} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RSP W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1200 630 0 0 {name=l59 lab=cm}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=vss}
T {CM sense 100 kOhm at the follower outputs} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RSN W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 1600 630 0 0 {name=l62 lab=cm}
C {lab_pin.sym} 1580 600 0 0 {name=l63 lab=vss}
T {CM sense 100 kOhm at the follower outputs} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MCT L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l64 lab=vbtail}
C {lab_pin.sym} 2020 600 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2020 570 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 2020 630 0 0 {name=l67 lab=ctail}
T {CMFB amplifier tail, one reference unit: the CMFB never sets the pair tail} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MCA L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l68 lab=cm}
C {lab_pin.sym} 20 900 0 0 {name=l69 lab=ctail}
C {lab_pin.sym} 20 870 0 0 {name=l70 lab=ctail}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=ea}
T {CMFB pair, sensed CM} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MCB L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l72 lab=vcm}
C {lab_pin.sym} 420 900 0 0 {name=l73 lab=ctail}
C {lab_pin.sym} 420 870 0 0 {name=l74 lab=ctail}
C {lab_pin.sym} 420 930 0 0 {name=l75 lab=cmfb}
T {CMFB pair, reference vcm} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MCM1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l76 lab=ea}
C {lab_pin.sym} 820 900 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 820 870 0 0 {name=l78 lab=ea}
C {lab_pin.sym} 820 930 0 0 {name=l79 lab=vss}
T {CMFB mirror diode} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MCM2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l80 lab=ea}
C {lab_pin.sym} 1220 900 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l82 lab=cmfb}
C {lab_pin.sym} 1220 930 0 0 {name=l83 lab=vss}
T {CMFB mirror output} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l84 lab=cmfb}
C {lab_pin.sym} 1600 930 0 0 {name=l85 lab=vss}
T {CMFB compensation about 1.9 pF at the gates of the sinks: dominant pole of the CM loop, crossover 37-73 MHz with 60 deg or more; 0.2 pF left 28 deg at tt} 1640 940 0 0 0.2 0.2 {}
C {capa.sym} 2000 900 0 0 {name=Cw_outp m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 870 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 2000 930 0 0 {name=l87 lab=vss}
T {Cw: 100 um of met1 to both comparators at 0.1 fF/um, vias} 2040 940 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw_outn m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=l88 lab=outn}
C {lab_pin.sym} 0 1230 0 0 {name=l89 lab=vss}
T {Cw: 100 um of met1 to both comparators at 0.1 fF/um, vias} 40 1240 0 0 0.2 0.2 {}
