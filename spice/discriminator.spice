* discriminator: two StrongARM comparators on the shared gain-stage outputs, and the
* double-threshold register d = prev ? c2 : c1, stored on the falling edge of clk as hit.
* Comparator 1 weighs (inp-inn) against VTH1 (vth1p-vth1n), comparator 2 against VTH2.
* Both sample on the rising edge of clk and decide while clk is high; their SR latches hold
* c1 and c2 through the low phase, when the DFF (clocked by the inverted clock) takes d.
* The comparator cell is the xschem netlist; make netlists puts both into build/netlist/discriminator.spice.
.subckt discriminator clk inp inn vth1p vth1n vth2p vth2n hit c1 c2 vdd vss
* clock tree: clkbuf_4 drives both comparators' clock pins (tail + 4 reset gates each, ~30 fF
* a pin) with one edge; clkinv_1 makes the DFF's clock, so the DFF takes d on the falling edge.
xbuf clk vss vss vdd vdd clkc sky130_fd_sc_hd__clkbuf_4
xinv clkc vss vss vdd vdd clkn sky130_fd_sc_hd__clkinv_1
* comparator 1: signal against VTH1 -> c1; comparator 2: signal against VTH2 -> c2
xcmp1 clkc inp inn vth1p vth1n c1 c1b vdd vss comparator
xcmp2 clkc inp inn vth2p vth2n c2 c2b vdd vss comparator
* double-threshold register: after a hit (prev = hit high) the next slot counts only if the
* pulse is above VTH2, so a pile-up tail above VTH1 is not counted twice
xmux c1 c2 hit vss vss vdd vdd d sky130_fd_sc_hd__mux2_1
xff clkn d vss vss vdd vdd hit sky130_fd_sc_hd__dfxtp_1
.ends discriminator
