v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: differential-difference preamp (signal and threshold devices summed on two shared loads) into a StrongARM with one input pair; NAND SR latch. q high when (inp-inn) > (thp-thn); samples on the rising edge of clk, decides while clk is high. The preamp gives sp-sn = A*((inp-inn)-(thp-thn)), A about 1.2 and linear over the whole range (signal -100..400 mV, threshold 40..260 mV), so at every decision the StrongARM weighs a small input about a balanced point, whatever the threshold or the previous slot. The first cut (a gain-6 preamp per input pair into a two-pair StrongARM) compressed to a gain of 1.7 at 275 mV and decided 225 mV against 218 mV LOW at ss_cold.} -1400 -1100 0 0 0.2 0.2 {}
C {ipin.sym} -1400 -900 0 0 {name=p1 lab=clk}
C {ipin.sym} -1400 -860 0 0 {name=p2 lab=inp}
C {ipin.sym} -1400 -820 0 0 {name=p3 lab=inn}
C {ipin.sym} -1400 -780 0 0 {name=p4 lab=thp}
C {ipin.sym} -1400 -740 0 0 {name=p5 lab=thn}
C {opin.sym} -1400 -700 0 0 {name=p6 lab=q}
C {opin.sym} -1400 -660 0 0 {name=p7 lab=qb}
C {iopin.sym} -1400 -620 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1400 -580 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -700 0 0 {name=M21 L=1.4 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1220 -700 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -1180 -700 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -1180 -730 0 0 {name=l3 lab=csn}
C {lab_pin.sym} -1180 -670 0 0 {name=l4 lab=s21}
T {preamp input device 14/1.4 (19.6 um2: the four input devices give about 1.9 mV of the offset sigma), with its own source resistor R21: a degenerated stage, linear over -100..400 mV (gain 1.21 at 0, 1.17 at 275 mV, 1.10 at 400 mV); sources at 0.13-0.15 V, about 30-35 uA. Drain to csn, where M24 (thn) adds: the threshold is subtracted in the preamp. Degeneration also bootstraps Cgs. Separate instances, each its own mismatch draw} -1160 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -700 0 0 {name=M22 L=1.4 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -700 0 0 {name=l5 lab=inn}
C {lab_pin.sym} -880 -700 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -880 -730 0 0 {name=l7 lab=csp}
C {lab_pin.sym} -880 -670 0 0 {name=l8 lab=s22}
T {inn: as M21; drain to csp, with M23 (thp)} -860 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -700 0 0 {name=M23 L=1.4 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -700 0 0 {name=l9 lab=thp}
C {lab_pin.sym} -580 -700 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -580 -730 0 0 {name=l11 lab=csp}
C {lab_pin.sym} -580 -670 0 0 {name=l12 lab=s23}
T {thp: as M21; drain to csp, with M22 (inn)} -560 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -700 0 0 {name=M24 L=1.4 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -700 0 0 {name=l13 lab=thn}
C {lab_pin.sym} -280 -700 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -280 -730 0 0 {name=l15 lab=csn}
C {lab_pin.sym} -280 -670 0 0 {name=l16 lab=s24}
T {thn: as M21; drain to csn, with M21 (inp)} -260 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1200 -550 0 0 {name=R21 W=4 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1200 -580 0 0 {name=l17 lab=s21}
C {lab_pin.sym} -1200 -520 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -1220 -550 0 0 {name=l19 lab=vss}
T {source resistor res_high_po 4x48 um (about 4 kOhm): sets the current from the source voltage and a degeneration gm*R of about 2.5, the linear range; 192 um2 for matching (2x24 um ones put 2.5 mV of offset sigma at the input, the four together)} -1180 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -900 -550 0 0 {name=R22 W=4 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -900 -580 0 0 {name=l20 lab=s22}
C {lab_pin.sym} -900 -520 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -920 -550 0 0 {name=l22 lab=vss}
T {same as R21} -880 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 -550 0 0 {name=R23 W=4 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 -580 0 0 {name=l23 lab=s23}
C {lab_pin.sym} -600 -520 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -620 -550 0 0 {name=l25 lab=vss}
T {same as R21} -580 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -550 0 0 {name=R24 W=4 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -580 0 0 {name=l26 lab=s24}
C {lab_pin.sym} -300 -520 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -320 -550 0 0 {name=l28 lab=vss}
T {same as R21} -280 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -850 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1220 -850 0 0 {name=l29 lab=vcb}
C {lab_pin.sym} -1180 -850 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -1180 -880 0 0 {name=l31 lab=sn}
C {lab_pin.sym} -1180 -820 0 0 {name=l32 lab=csn}
T {cascode 4/0.15 on vcb, one a load, carrying both devices summed there; its source holds their drains still while the StrongARM's channel charge swings the preamp output, so little couples back to the inputs through Cgd (R6)} -1160 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -850 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -850 0 0 {name=l33 lab=vcb}
C {lab_pin.sym} -880 -850 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -880 -880 0 0 {name=l35 lab=sp}
C {lab_pin.sym} -880 -820 0 0 {name=l36 lab=csp}
T {same as M25} -860 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=M37 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -1000 0 0 {name=l37 lab=vcb}
C {lab_pin.sym} 20 -1000 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 20 -1030 0 0 {name=l39 lab=vcb}
C {lab_pin.sym} 20 -970 0 0 {name=l40 lab=vcm1}
T {cascode bias diode 2/0.5: vcb = 2 Vgs = 1.59-1.66 V at ~10 uA, cascode sources (csp, csn) at 0.66-0.74 V, input devices' drains well above their 0.15 V sources} 40 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -850 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -850 0 0 {name=l41 lab=vcm1}
C {lab_pin.sym} 20 -850 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 -880 0 0 {name=l43 lab=vcm1}
C {lab_pin.sym} 20 -820 0 0 {name=l44 lab=vss}
T {same as M37} 40 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1150 0 0 {name=R7 W=0.69 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1180 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 0 -1120 0 0 {name=l46 lab=vcb}
C {lab_pin.sym} -20 -1150 0 0 {name=l47 lab=vss}
T {cascode bias feed res_high_po 0.69x30 um (~14 kOhm): ~10 uA from vdd} 20 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -1030 0 0 {name=l48 lab=vcb}
C {lab_pin.sym} 200 -970 0 0 {name=l49 lab=vss}
T {vcb decoupling MIM 5x5 um (~50 fF): holds the cascode gates through the kick} 220 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1200 -1050 0 0 {name=R1 W=2.85 L=77 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1200 -1080 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -1200 -1020 0 0 {name=l51 lab=sn}
C {lab_pin.sym} -1220 -1050 0 0 {name=l52 lab=vss}
T {preamp load res_high_po 2.85x77 um (about 9 kOhm): 2 x 30-35 uA drop 0.55-0.68 V, output CM 1.04 V (ss_hot) to 1.30 V (ff_cold), enough Vov for the StrongARM pair; with about 50 fF the output settles in about 0.45 ns, so nothing of the previous slot is left 2.5 ns later; 219 um2 for matching (1.41x38 um ones put 2.3 mV of offset sigma at the input)} -1180 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -900 -1050 0 0 {name=R2 W=2.85 L=77 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -900 -1080 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -900 -1020 0 0 {name=l54 lab=sp}
C {lab_pin.sym} -920 -1050 0 0 {name=l55 lab=vss}
T {same as R1} -880 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -200 0 0 {name=M1 L=0.5 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -200 0 0 {name=l56 lab=sp}
C {lab_pin.sym} -1080 -200 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -1080 -230 0 0 {name=l58 lab=xa}
C {lab_pin.sym} -1080 -170 0 0 {name=l59 lab=tail}
T {StrongARM pair 24/0.5 (12 um2): the preamp gain is only about 1.2, so the pair is larger than a bare latch input for matching (about 1.3 mV of the offset sigma). At 12/0.5 the drawn pair, in 3 um fingers, gave 2.0 mV and the whole comparator about 3.1 mV (extracted), too near the 3.5 mV row for 30 samples; L 0.5 for speed at 1.04 V gate CM (ss_hot). One pair: its gates are within tens of mV of each other at every decision, so its kick is common mode. Separate instances} -1060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -200 0 0 {name=M2 L=0.5 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -200 0 0 {name=l60 lab=sn}
C {lab_pin.sym} -680 -200 0 0 {name=l61 lab=vss}
C {lab_pin.sym} -680 -230 0 0 {name=l62 lab=xb}
C {lab_pin.sym} -680 -170 0 0 {name=l63 lab=tail}
T {same as M1} -660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=M0 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 0 0 0 {name=l64 lab=clk}
C {lab_pin.sym} -480 0 0 0 {name=l65 lab=vss}
C {lab_pin.sym} -480 -30 0 0 {name=l66 lab=tail}
C {lab_pin.sym} -480 30 0 0 {name=l67 lab=vss}
T {tail switch 6/0.15: low on-resistance so the pairs, not the switch, set the integration current} -460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -400 0 0 {name=M5 L=0.4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -400 0 0 {name=l68 lab=outb}
C {lab_pin.sym} -1080 -400 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -1080 -430 0 0 {name=l70 lab=outa}
C {lab_pin.sym} -1080 -370 0 0 {name=l71 lab=xa}
T {latch nfet 4/0.4: larger than minimum for matching; its offset is divided by preamp and pair gain} -1060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -400 0 0 {name=M6 L=0.4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -400 0 0 {name=l72 lab=outa}
C {lab_pin.sym} -680 -400 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -680 -430 0 0 {name=l74 lab=outb}
C {lab_pin.sym} -680 -370 0 0 {name=l75 lab=xb}
T {same as M5} -660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -800 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -800 0 0 {name=l76 lab=outb}
C {lab_pin.sym} -1080 -800 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -1080 -830 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} -1080 -770 0 0 {name=l79 lab=outa}
T {latch pfet 4/0.5: restores the losing output to vdd; 2 um2 for matching} -1060 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -800 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -800 0 0 {name=l80 lab=outa}
C {lab_pin.sym} -680 -800 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -680 -830 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -680 -770 0 0 {name=l83 lab=outb}
T {same as M7} -660 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -800 0 0 {name=l84 lab=clk}
C {lab_pin.sym} 320 -800 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 320 -830 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 320 -770 0 0 {name=l87 lab=outa}
T {reset pfet 1/0.15: precharges in the 2.5 ns low phase with margin, small clock load} 340 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -800 0 0 {name=l88 lab=clk}
C {lab_pin.sym} 620 -800 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 620 -830 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 620 -770 0 0 {name=l91 lab=outb}
T {same as M9} 640 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l92 lab=clk}
C {lab_pin.sym} 320 -500 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 320 -530 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 320 -470 0 0 {name=l95 lab=xa}
T {same as M9, on the pairs' drains so no charge of the last decision is left} 340 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l96 lab=clk}
C {lab_pin.sym} 620 -500 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 620 -530 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 620 -470 0 0 {name=l99 lab=xb}
T {same as M11} 640 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -700 0 0 {name=l100 lab=outa}
C {lab_pin.sym} 2120 -700 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2120 -730 0 0 {name=l102 lab=ia}
C {lab_pin.sym} 2120 -670 0 0 {name=l103 lab=vss}
T {buffer inverter 1/0.84 um (n/p): equal small load on outa and outb whatever the latch holds; switching point pulled low (about 0.75 V) so the common droop of both outputs before regeneration does not flip it. The pfet was 0.42 um until the layout put 5.5 fF of wire on ia: its rise then took 0.6 ns of the decision at ss_cold} 2140 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -900 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -900 0 0 {name=l104 lab=outa}
C {lab_pin.sym} 2120 -900 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2120 -930 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2120 -870 0 0 {name=l107 lab=ia}
T {same as M29} 2140 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -700 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -700 0 0 {name=l108 lab=outb}
C {lab_pin.sym} 2420 -700 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2420 -730 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 2420 -670 0 0 {name=l111 lab=vss}
T {same as M29} 2440 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -900 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -900 0 0 {name=l112 lab=outb}
C {lab_pin.sym} 2420 -900 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2420 -930 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 2420 -870 0 0 {name=l115 lab=ib}
T {same as M29} 2440 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -700 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -700 0 0 {name=l116 lab=ia}
C {lab_pin.sym} 2720 -700 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2720 -730 0 0 {name=l118 lab=ra}
C {lab_pin.sym} 2720 -670 0 0 {name=l119 lab=vss}
T {second inverter 2/2 um (n/p): drives the NAND inputs (fan-out ~2), whose nfets are 2 um} 2740 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -900 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -900 0 0 {name=l120 lab=ia}
C {lab_pin.sym} 2720 -900 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2720 -930 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2720 -870 0 0 {name=l123 lab=ra}
T {same as M33} 2740 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -700 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -700 0 0 {name=l124 lab=ib}
C {lab_pin.sym} 3020 -700 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 3020 -730 0 0 {name=l126 lab=rb}
C {lab_pin.sym} 3020 -670 0 0 {name=l127 lab=vss}
T {same as M33} 3040 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -900 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -900 0 0 {name=l128 lab=ib}
C {lab_pin.sym} 3020 -900 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 3020 -930 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 3020 -870 0 0 {name=l131 lab=rb}
T {same as M33} 3040 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l132 lab=ra}
C {lab_pin.sym} 920 -300 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 920 -330 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=l135 lab=q}
T {SR latch NAND: 2/0.15 pfet, 2/0.15 nfets in series; drives the mux and the other NAND. 2 um because the drawn q of each comparator carries 17-20 fF of wire to the register row: at 1 um, the q edge took 0.37 ns of the decision at ss_hot on the extraction (0.16 ns on the schematic)} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l136 lab=qb}
C {lab_pin.sym} 1220 -300 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1220 -330 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l139 lab=q}
T {same as M13} 1240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l140 lab=qb}
C {lab_pin.sym} 920 -100 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 920 -130 0 0 {name=l142 lab=q}
C {lab_pin.sym} 920 -70 0 0 {name=l143 lab=nq}
T {same as M13 (feedback input on top)} 940 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l144 lab=ra}
C {lab_pin.sym} 920 100 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 920 70 0 0 {name=l146 lab=nq}
C {lab_pin.sym} 920 130 0 0 {name=l147 lab=vss}
T {same as M13} 940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l148 lab=rb}
C {lab_pin.sym} 1520 -300 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1520 -330 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1520 -270 0 0 {name=l151 lab=qb}
T {mirror of M13} 1540 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l152 lab=q}
C {lab_pin.sym} 1820 -300 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1820 -330 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1820 -270 0 0 {name=l155 lab=qb}
T {mirror of M14} 1840 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l156 lab=q}
C {lab_pin.sym} 1520 -100 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1520 -130 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 1520 -70 0 0 {name=l159 lab=nqb}
T {mirror of M15} 1540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l160 lab=rb}
C {lab_pin.sym} 1520 100 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1520 70 0 0 {name=l162 lab=nqb}
C {lab_pin.sym} 1520 130 0 0 {name=l163 lab=vss}
T {mirror of M16} 1540 80 0 0 0.2 0.2 {}

