v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: StrongARM with a signal pair and a threshold pair on one tail, NAND SR latch. q high when (inp-inn) > (thp-thn); samples on the rising edge of clk, decides while clk is high.} -1400 -1000 0 0 0.2 0.2 {}
C {ipin.sym} -1400 -900 0 0 {name=p1 lab=clk}
C {ipin.sym} -1400 -860 0 0 {name=p2 lab=inp}
C {ipin.sym} -1400 -820 0 0 {name=p3 lab=inn}
C {ipin.sym} -1400 -780 0 0 {name=p4 lab=thp}
C {ipin.sym} -1400 -740 0 0 {name=p5 lab=thn}
C {opin.sym} -1400 -700 0 0 {name=p6 lab=q}
C {opin.sym} -1400 -660 0 0 {name=p7 lab=qb}
C {iopin.sym} -1400 -620 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1400 -580 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -700 0 0 {name=M21 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1220 -700 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -1180 -700 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -1180 -730 0 0 {name=l3 lab=csn}
C {lab_pin.sym} -1180 -670 0 0 {name=l4 lab=cs}
T {preamp input device 10/1 = 10 um2 (>= 7 um2: 1.5 mV per pair at 4.75 mV um); 20 uA a side: preamp gain 6.1 at 0, 5.6 at 60, 3.6 at 150 mV in; separate instances, each its own mismatch draw} -1160 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -700 0 0 {name=M22 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -700 0 0 {name=l5 lab=inn}
C {lab_pin.sym} -880 -700 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -880 -730 0 0 {name=l7 lab=csp}
C {lab_pin.sym} -880 -670 0 0 {name=l8 lab=cs}
T {same as M21} -860 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -700 0 0 {name=M23 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -700 0 0 {name=l9 lab=thp}
C {lab_pin.sym} -580 -700 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -580 -730 0 0 {name=l11 lab=ctn}
C {lab_pin.sym} -580 -670 0 0 {name=l12 lab=ct}
T {threshold preamp: same as M21} -560 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -700 0 0 {name=M24 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -700 0 0 {name=l13 lab=thn}
C {lab_pin.sym} -280 -700 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -280 -730 0 0 {name=l15 lab=ctp}
C {lab_pin.sym} -280 -670 0 0 {name=l16 lab=ct}
T {same as M23} -260 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -850 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1220 -850 0 0 {name=l17 lab=vcb}
C {lab_pin.sym} -1180 -850 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -1180 -880 0 0 {name=l19 lab=sn}
C {lab_pin.sym} -1180 -820 0 0 {name=l20 lab=csn}
T {cascode 4/0.15 on vcb: its source holds the pair's drain still while the StrongARM's channel charge swings the preamp output, so little couples back to the inputs through the pair's Cgd} -1160 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -850 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -850 0 0 {name=l21 lab=vcb}
C {lab_pin.sym} -880 -850 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -880 -880 0 0 {name=l23 lab=sp}
C {lab_pin.sym} -880 -820 0 0 {name=l24 lab=csp}
T {same as M25} -860 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -850 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -850 0 0 {name=l25 lab=vcb}
C {lab_pin.sym} -580 -850 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -580 -880 0 0 {name=l27 lab=tn}
C {lab_pin.sym} -580 -820 0 0 {name=l28 lab=ctn}
T {same as M25} -560 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -850 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -850 0 0 {name=l29 lab=vcb}
C {lab_pin.sym} -280 -850 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -280 -880 0 0 {name=l31 lab=tp}
C {lab_pin.sym} -280 -820 0 0 {name=l32 lab=ctp}
T {same as M25} -260 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=M37 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -1000 0 0 {name=l33 lab=vcb}
C {lab_pin.sym} 20 -1000 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 -1030 0 0 {name=l35 lab=vcb}
C {lab_pin.sym} 20 -970 0 0 {name=l36 lab=vcm1}
T {cascode bias diode 2/0.5: vcb = 2 Vgs = 1.66 V at ~10 uA, cascode sources at 0.8 V} 40 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -850 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -850 0 0 {name=l37 lab=vcm1}
C {lab_pin.sym} 20 -850 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 20 -880 0 0 {name=l39 lab=vcm1}
C {lab_pin.sym} 20 -820 0 0 {name=l40 lab=vss}
T {same as M37} 40 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1150 0 0 {name=R7 W=0.69 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1180 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 0 -1120 0 0 {name=l42 lab=vcb}
C {lab_pin.sym} -20 -1150 0 0 {name=l43 lab=vss}
T {cascode bias feed res_high_po 0.69x30 um (~14 kOhm): ~10 uA from vdd} 20 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -1030 0 0 {name=l44 lab=vcb}
C {lab_pin.sym} 200 -970 0 0 {name=l45 lab=vss}
T {vcb decoupling MIM 5x5 um (~50 fF): holds the cascode gates through the kick} 220 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1200 -1050 0 0 {name=R1 W=1.41 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1200 -1080 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} -1200 -1020 0 0 {name=l47 lab=sn}
C {lab_pin.sym} -1220 -1050 0 0 {name=l48 lab=vss}
T {preamp load res_high_po 1.41x95 um (~22 kOhm): 20 uA drops 0.43 V, output CM 1.37 V, gain 6 (5.6 at 60 mV); 1.41 um wide for matching (0.3% a resistor, ~0.2 mV at the input)} -1180 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -900 -1050 0 0 {name=R2 W=1.41 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -900 -1080 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -900 -1020 0 0 {name=l50 lab=sp}
C {lab_pin.sym} -920 -1050 0 0 {name=l51 lab=vss}
T {same as R1} -880 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 -1050 0 0 {name=R3 W=1.41 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 -1080 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} -600 -1020 0 0 {name=l53 lab=tn}
C {lab_pin.sym} -620 -1050 0 0 {name=l54 lab=vss}
T {same as R1} -580 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -1050 0 0 {name=R4 W=1.41 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -1080 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -300 -1020 0 0 {name=l56 lab=tp}
C {lab_pin.sym} -320 -1050 0 0 {name=l57 lab=vss}
T {same as R1} -280 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1050 -550 0 0 {name=R5 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1050 -580 0 0 {name=l58 lab=cs}
C {lab_pin.sym} -1050 -520 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -1070 -550 0 0 {name=l60 lab=vss}
T {preamp tail res_high_po 1x12 um (~4.2 kOhm): ~40 uA with the pair's sources at 0.17 V; a resistor needs no bias pin and no headroom} -1030 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -450 -550 0 0 {name=R6 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -450 -580 0 0 {name=l61 lab=ct}
C {lab_pin.sym} -450 -520 0 0 {name=l62 lab=vss}
C {lab_pin.sym} -470 -550 0 0 {name=l63 lab=vss}
T {same as R5} -430 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -200 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -200 0 0 {name=l64 lab=sp}
C {lab_pin.sym} -1080 -200 0 0 {name=l65 lab=vss}
C {lab_pin.sym} -1080 -230 0 0 {name=l66 lab=xa}
C {lab_pin.sym} -1080 -170 0 0 {name=l67 lab=tail}
T {StrongARM pair 4/0.5: small, so its channel charge kicks the preamp little; its offset (3.4 mV a pair) is divided by the preamp gain of ~6; separate instances} -1060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -200 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -200 0 0 {name=l68 lab=sn}
C {lab_pin.sym} -680 -200 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -680 -230 0 0 {name=l70 lab=xb}
C {lab_pin.sym} -680 -170 0 0 {name=l71 lab=tail}
T {signal pair, inn side: same as M1} -660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=l72 lab=tn}
C {lab_pin.sym} -280 -200 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -280 -230 0 0 {name=l74 lab=xa}
C {lab_pin.sym} -280 -170 0 0 {name=l75 lab=tail}
T {threshold pair, thn on the inp side: same as M1} -260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l76 lab=tp}
C {lab_pin.sym} 120 -200 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 120 -230 0 0 {name=l78 lab=xb}
C {lab_pin.sym} 120 -170 0 0 {name=l79 lab=tail}
T {threshold pair, thp on the inn side: same as M1} 140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=M0 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 0 0 0 {name=l80 lab=clk}
C {lab_pin.sym} -480 0 0 0 {name=l81 lab=vss}
C {lab_pin.sym} -480 -30 0 0 {name=l82 lab=tail}
C {lab_pin.sym} -480 30 0 0 {name=l83 lab=vss}
T {tail switch 6/0.15: low on-resistance so the pairs, not the switch, set the integration current} -460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -400 0 0 {name=M5 L=0.4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -400 0 0 {name=l84 lab=outb}
C {lab_pin.sym} -1080 -400 0 0 {name=l85 lab=vss}
C {lab_pin.sym} -1080 -430 0 0 {name=l86 lab=outa}
C {lab_pin.sym} -1080 -370 0 0 {name=l87 lab=xa}
T {latch nfet 4/0.4: larger than minimum for matching; its offset is divided by preamp and pair gain} -1060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -400 0 0 {name=M6 L=0.4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -400 0 0 {name=l88 lab=outa}
C {lab_pin.sym} -680 -400 0 0 {name=l89 lab=vss}
C {lab_pin.sym} -680 -430 0 0 {name=l90 lab=outb}
C {lab_pin.sym} -680 -370 0 0 {name=l91 lab=xb}
T {same as M5} -660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -800 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -800 0 0 {name=l92 lab=outb}
C {lab_pin.sym} -1080 -800 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -1080 -830 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} -1080 -770 0 0 {name=l95 lab=outa}
T {latch pfet 4/0.5: restores the losing output to vdd; 2 um2 for matching} -1060 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -800 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -800 0 0 {name=l96 lab=outa}
C {lab_pin.sym} -680 -800 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -680 -830 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} -680 -770 0 0 {name=l99 lab=outb}
T {same as M7} -660 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -800 0 0 {name=l100 lab=clk}
C {lab_pin.sym} 320 -800 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 320 -830 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 320 -770 0 0 {name=l103 lab=outa}
T {reset pfet 1/0.15: precharges in the 2.5 ns low phase with margin, small clock load} 340 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -800 0 0 {name=l104 lab=clk}
C {lab_pin.sym} 620 -800 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 620 -830 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 620 -770 0 0 {name=l107 lab=outb}
T {same as M9} 640 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l108 lab=clk}
C {lab_pin.sym} 320 -500 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 320 -530 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 320 -470 0 0 {name=l111 lab=xa}
T {same as M9, on the pairs' drains so no charge of the last decision is left} 340 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l112 lab=clk}
C {lab_pin.sym} 620 -500 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 620 -530 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 620 -470 0 0 {name=l115 lab=xb}
T {same as M11} 640 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -700 0 0 {name=l116 lab=outa}
C {lab_pin.sym} 2120 -700 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2120 -730 0 0 {name=l118 lab=ia}
C {lab_pin.sym} 2120 -670 0 0 {name=l119 lab=vss}
T {buffer inverter 1/0.42 um (n/p): equal small load on outa and outb whatever the latch holds; switching point pulled low so the common droop of both outputs before regeneration does not flip it} 2140 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -900 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -900 0 0 {name=l120 lab=outa}
C {lab_pin.sym} 2120 -900 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2120 -930 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2120 -870 0 0 {name=l123 lab=ia}
T {same as M29} 2140 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -700 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -700 0 0 {name=l124 lab=outb}
C {lab_pin.sym} 2420 -700 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2420 -730 0 0 {name=l126 lab=ib}
C {lab_pin.sym} 2420 -670 0 0 {name=l127 lab=vss}
T {same as M29} 2440 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -900 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -900 0 0 {name=l128 lab=outb}
C {lab_pin.sym} 2420 -900 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2420 -930 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2420 -870 0 0 {name=l131 lab=ib}
T {same as M29} 2440 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -700 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -700 0 0 {name=l132 lab=ia}
C {lab_pin.sym} 2720 -700 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2720 -730 0 0 {name=l134 lab=ra}
C {lab_pin.sym} 2720 -670 0 0 {name=l135 lab=vss}
T {second inverter 1/2 um (n/p): drives the NAND inputs (fan-out ~2)} 2740 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -900 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -900 0 0 {name=l136 lab=ia}
C {lab_pin.sym} 2720 -900 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2720 -930 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 2720 -870 0 0 {name=l139 lab=ra}
T {same as M33} 2740 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -700 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -700 0 0 {name=l140 lab=ib}
C {lab_pin.sym} 3020 -700 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 3020 -730 0 0 {name=l142 lab=rb}
C {lab_pin.sym} 3020 -670 0 0 {name=l143 lab=vss}
T {same as M33} 3040 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -900 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -900 0 0 {name=l144 lab=ib}
C {lab_pin.sym} 3020 -900 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3020 -930 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 3020 -870 0 0 {name=l147 lab=rb}
T {same as M33} 3040 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l148 lab=ra}
C {lab_pin.sym} 920 -300 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 920 -330 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=l151 lab=q}
T {SR latch NAND: 1/0.15 pfet, 1/0.15 nfets in series; drives the mux and the other NAND} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l152 lab=qb}
C {lab_pin.sym} 1220 -300 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 -330 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l155 lab=q}
T {same as M13} 1240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l156 lab=qb}
C {lab_pin.sym} 920 -100 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 920 -130 0 0 {name=l158 lab=q}
C {lab_pin.sym} 920 -70 0 0 {name=l159 lab=nq}
T {same as M13 (feedback input on top)} 940 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l160 lab=ra}
C {lab_pin.sym} 920 100 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 920 70 0 0 {name=l162 lab=nq}
C {lab_pin.sym} 920 130 0 0 {name=l163 lab=vss}
T {same as M13} 940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l164 lab=rb}
C {lab_pin.sym} 1520 -300 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1520 -330 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1520 -270 0 0 {name=l167 lab=qb}
T {mirror of M13} 1540 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l168 lab=q}
C {lab_pin.sym} 1820 -300 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1820 -330 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 1820 -270 0 0 {name=l171 lab=qb}
T {mirror of M14} 1840 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l172 lab=q}
C {lab_pin.sym} 1520 -100 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1520 -130 0 0 {name=l174 lab=qb}
C {lab_pin.sym} 1520 -70 0 0 {name=l175 lab=nqb}
T {mirror of M15} 1540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l176 lab=rb}
C {lab_pin.sym} 1520 100 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1520 70 0 0 {name=l178 lab=nqb}
C {lab_pin.sym} 1520 130 0 0 {name=l179 lab=vss}
T {mirror of M16} 1540 80 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=Cw_outa m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 170 0 0 {name=l180 lab=outa}
C {lab_pin.sym} 300 230 0 0 {name=l181 lab=vss}
T {Cw_outa: 25 um of met1 at ~0.1 fF/um to the buffer inverter and the latch gates} 320 180 0 0 0.2 0.2 {}
C {capa.sym} 600 200 0 0 {name=Cw_outb m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 170 0 0 {name=l182 lab=outb}
C {lab_pin.sym} 600 230 0 0 {name=l183 lab=vss}
T {Cw_outb: as Cw_outa} 620 180 0 0 0.2 0.2 {}
C {capa.sym} 300 400 0 0 {name=Cw_xa m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 370 0 0 {name=l184 lab=xa}
C {lab_pin.sym} 300 430 0 0 {name=l185 lab=vss}
T {Cw_xa: 20 um of met1 across the common-centroid pairs} 320 380 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=Cw_xb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 370 0 0 {name=l186 lab=xb}
C {lab_pin.sym} 600 430 0 0 {name=l187 lab=vss}
T {Cw_xb: as Cw_xa} 620 380 0 0 0.2 0.2 {}
C {capa.sym} 900 400 0 0 {name=Cw_tail m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 370 0 0 {name=l188 lab=tail}
C {lab_pin.sym} 900 430 0 0 {name=l189 lab=vss}
T {Cw_tail: 30 um of met1 joining the four pairs' sources} 920 380 0 0 0.2 0.2 {}
C {capa.sym} 1200 400 0 0 {name=Cw_clk m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 370 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 1200 430 0 0 {name=l191 lab=vss}
T {Cw_clk: 50 um of met1 to the tail and four reset gates} 1220 380 0 0 0.2 0.2 {}
C {capa.sym} 2100 200 0 0 {name=Cw_sp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 170 0 0 {name=l192 lab=sp}
C {lab_pin.sym} 2100 230 0 0 {name=l193 lab=vss}
T {Cw_sp: 20 um of met1, preamp drain to the StrongARM gate} 2120 180 0 0 0.2 0.2 {}
C {capa.sym} 2400 200 0 0 {name=Cw_sn m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 170 0 0 {name=l194 lab=sn}
C {lab_pin.sym} 2400 230 0 0 {name=l195 lab=vss}
T {Cw_sn: as Cw_sp} 2420 180 0 0 0.2 0.2 {}
C {capa.sym} 2100 400 0 0 {name=Cw_tp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 370 0 0 {name=l196 lab=tp}
C {lab_pin.sym} 2100 430 0 0 {name=l197 lab=vss}
T {Cw_tp: as Cw_sp} 2120 380 0 0 0.2 0.2 {}
C {capa.sym} 2400 400 0 0 {name=Cw_tn m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 370 0 0 {name=l198 lab=tn}
C {lab_pin.sym} 2400 430 0 0 {name=l199 lab=vss}
T {Cw_tn: as Cw_sp} 2420 380 0 0 0.2 0.2 {}
C {capa.sym} 1500 400 0 0 {name=Cw_q m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 370 0 0 {name=l200 lab=q}
C {lab_pin.sym} 1500 430 0 0 {name=l201 lab=vss}
T {Cw_q: 20 um of met1 inside the cell (the mux input is outside, in the level above)} 1520 380 0 0 0.2 0.2 {}
C {capa.sym} 1800 400 0 0 {name=Cw_qb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 370 0 0 {name=l202 lab=qb}
C {lab_pin.sym} 1800 430 0 0 {name=l203 lab=vss}
T {Cw_qb: as Cw_q} 1820 380 0 0 0.2 0.2 {}
