* decision: comparator 1's decision time, 10 mV and 1 mV past VTH1, q flipping both ways
* The whole discriminator (both comparators clocked) is driven as in the channel: the signal
* and both thresholds from the gain stage's output impedance: a follower, 0.7 kOhm, with ~40 fF per node
* (the follower's source and the CMFB sense; estimate), common mode vcm = 0.9 V.
* The clock is 2.5 ns high (the decision window) through a kit buffer; its period is 25 ns so
* that each input step (made 10 ns after a decision) settles fully before the next edge, and
* every measured edge starts from the opposite decision (q must flip).
* t_decision: from the 50% crossing of the comparators' clock pin (xd.clkc) to c1 crossing vdd/2.
* kick_mv: largest change of the shared differential inp-inn (comparator 2's signal pins)
* within 1.8 ns of the clock source's edges where comparator 1 decides (about 1.6 ns from the
* pins' clock edge), against its value at the source's edge.
.include spice/trim.spice
* thresholds from the trim table of this corner's process
.param vcm=0.9 vt1={trim_vth1} vt2={trim_vth2}
vdd vdd 0 {vdd}
* clock: 60 ps edges, through clkbuf_4 (bench) and the discriminator's own clkbuf_4
vck ck0 0 pulse(0 {vdd} 5n 60p 60p 2.44n 25n)
xck ck0 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
* signal overdrive od (past VTH1) per edge: -10 mV (edge 1), +10 (2), -10 (3), +1 (4), -1 (5) mV;
* steps 10 ns after each edge with 100 ps ramps
.param od1=-0.010 od2=0.010 od3=-0.010 od4=0.001 od5=-0.001
vsp sp 0 pwl(0 {vcm+(vt1+od1)/2} 15n {vcm+(vt1+od1)/2} 15.1n {vcm+(vt1+od2)/2} 40n {vcm+(vt1+od2)/2}
+ 40.1n {vcm+(vt1+od3)/2} 65n {vcm+(vt1+od3)/2} 65.1n {vcm+(vt1+od4)/2} 90n {vcm+(vt1+od4)/2}
+ 90.1n {vcm+(vt1+od5)/2})
vsn sn 0 pwl(0 {vcm-(vt1+od1)/2} 15n {vcm-(vt1+od1)/2} 15.1n {vcm-(vt1+od2)/2} 40n {vcm-(vt1+od2)/2}
+ 40.1n {vcm-(vt1+od3)/2} 65n {vcm-(vt1+od3)/2} 65.1n {vcm-(vt1+od4)/2} 90n {vcm-(vt1+od4)/2}
+ 90.1n {vcm-(vt1+od5)/2})
rsp sp inp 0.7k
rsn sn inn 0.7k
cgp inp 0 40f
cgn inn 0 40f
* thresholds vcm +- VTH/2 through the same source impedance
v1p t1p 0 {vcm+vt1/2}
v1n t1n 0 {vcm-vt1/2}
v2p t2p 0 {vcm+vt2/2}
v2n t2n 0 {vcm-vt2/2}
r1p t1p vth1p 0.7k
r1n t1n vth1n 0.7k
r2p t2p vth2p 0.7k
r2n t2n vth2n 0.7k
c1p vth1p 0 40f
c1n vth1n 0 40f
c2p vth2p 0 40f
c2n vth2n 0 40f
xd clk inp inn vth1p vth1n vth2p vth2n hit c1 c2 vdd 0 discriminator
* c1 and c2 drive the mux inside and a pin of the next block (~5 fF), hit a DFF-like load
cl1 c1 0 5f
cl2 c2 0 5f
clh hit 0 5f
.save v(xd.clkc) v(c1) v(c2) v(inp) v(inn) v(hit)
.tran 5p 108n 0 20p
.meas tran te1 when v(xd.clkc)='vdd/2' rise=1
.meas tran te2 when v(xd.clkc)='vdd/2' rise=2
.meas tran te3 when v(xd.clkc)='vdd/2' rise=3
.meas tran te4 when v(xd.clkc)='vdd/2' rise=4
.meas tran te5 when v(xd.clkc)='vdd/2' rise=5
.meas tran tq2 when v(c1)='vdd/2' rise=1 td=28n
.meas tran tq3 when v(c1)='vdd/2' fall=1 td=53n
.meas tran tq4 when v(c1)='vdd/2' rise=1 td=78n
.meas tran tq5 when v(c1)='vdd/2' fall=1 td=103n
.meas tran t_rise_ns param='(tq2-te2)*1e9'
.meas tran t_fall_ns param='(tq3-te3)*1e9'
.meas tran t_rise_1mv_ns param='(tq4-te4)*1e9'
.meas tran t_fall_1mv_ns param='(tq5-te5)*1e9'
.meas tran t_decision_ns param='max(t_rise_ns, t_fall_ns)'
.meas tran t_decision_1mv_ns param='max(t_rise_1mv_ns, t_fall_1mv_ns)'
* kick at comparator 2's signal pins, edges 2 and 3 (comparator 1 flips each time): from the
* clock source's edge (the pins' clock edge follows it by the two buffers, ~0.2 ns) for 1.8 ns
.meas tran d2 find par('v(inp)-v(inn)') at=30n
.meas tran d2max max par('v(inp)-v(inn)') from=30n to=31.8n
.meas tran d2min min par('v(inp)-v(inn)') from=30n to=31.8n
.meas tran d3 find par('v(inp)-v(inn)') at=55n
.meas tran d3max max par('v(inp)-v(inn)') from=55n to=56.8n
.meas tran d3min min par('v(inp)-v(inn)') from=55n to=56.8n
.meas tran kick_mv param='1e3*max(max(d2max-d2, d2-d2min), max(d3max-d3, d3-d3min))'
.end
