* Trim table of huedisc: the settings a die gets at test, at room temperature, held over supply and
* temperature (architecture: Trim, R3). The locked corner parameter trim_proc names the die's process
* (-1 ss, 0 tt, +1 ff); every bench and the model read these parameters and nothing else of trim_proc.
* Thresholds are the differential VTH1, VTH2 at the gain stage's output, applied as vcm +- VTH/2.
*
* Selects. rf_sel1:rf_sel0 gives 10, 11, 12, 13 segments of RF, cf_sel adds CF2; the eight codes
* (code = rf_sel0 + 2 rf_sel1 + 4 cf_sel) form one ladder of tau_F = RF x CF_eff, with CF_eff taken
* from the TIA's own feedback admittance (RF's capacitance, the select switches' junctions and CF2's
* switch included): out driven with 1 V AC, in held, the current into in read at 1 kHz (RF) and
* 316 kHz (CF_eff); xschem netlist of tia with the bias cell, schematic. tau_F in ns:
*   code          0     1     2     3     4     5     6     7
*   tt 27 C     3.45  3.85  4.26  4.69  4.58  5.07  5.59  6.13
*   ss 27 C     4.55  5.03  5.57  6.09  6.17  6.79  7.49  8.16
*   ff 27 C     2.87  3.21  3.54  3.91  3.61  4.02  4.42  4.86
*   ss_hot      4.94  5.43  6.00  6.52  6.63  7.26  7.99  8.66
*   ss_cold     4.54  4.96  5.48  5.94  6.15  6.71  7.38  7.96
*   ff_cold     2.40  2.70  2.99  3.33  3.12  3.49  3.85  4.26
* Sorted by tau_F, neighbouring codes differ by 1.02x to 1.13x at every corner (0 1 2 4 3 5 6 7 at tt).
* The ladder was measured on the TIA before the cascode and load were resized for ff, 85 C, 1.71 V; those
* devices sit outside the feedback path, and the ladder was not measured again.
* The trim picks a code whose tau_F lies in 4-5 ns at the corners of its process where it can: ss code 0
* (4.94 ns at 85 C, 4.54 ns at -20 C), tt code 3 (4.69 ns; code 4, 4.58 ns, gave a 17% smaller peak). The
* fast die takes code 3 as well (3.33 ns at -20 C, 3.91 ns at 27 C), short of 4 ns: with code 7 (CF2 in)
* and a 70/1 gain-stage load its peak at 85 C and 1.71 V was 92 mV against the 100 mV row (pulse,
* schematic); code 3 with the 74/1 load gives 104 mV there. No code brings the fast die's error rate
* under 8%: with both pairs placed again at 27 C for each code, the model gives 10.6-15.9% at ff_cold
* and 20.6-24.2% at ff, 85 C, 1.71 V, where the peak has fallen to half and VTH1 misses the events.
* The slow die stays at code 0 although code 1 gave 3 e- less ENC with slow transistors and low passives:
* at ss_hot code 1 closed the DAC pass's VTH1 window (74.0 .. 73.1 mV, pulse, schematic).
*
* Thresholds. The double threshold counts a lone event, a pair and a triple once each (latency 1,
* prev = hit of the slot before) when, with b the level of outp - outn before the event and Pk the
* pulse above it at the k-th sample after the event's slot,
*   b + max(P3, P4, P5, P3+P4, P4+P5, P3+P4+P5, P4+P5+P6) < VTH1 < b + P1
*   b + max(P2, P2+P3, P2+P3+P4) < VTH2 < b + min(P1+P2, P1+P2+P3)
* (every decision of each case written out against d = prev ? c2 : c1; for a tail that stays positive
* the lower bounds reduce to P3+P4+P5 and P2+P3+P4). The samples fall one slot apart, 4.8 ns after the
* event's start less the comparators' lag of 0.25 ns (benches/pulse.sp). Windows from the pulse bench
* (benches/pulse_margins.py, front end schematic, the discriminator's extraction, the selects above), in
* mV, for the detector event and for the DAC's event of the production test, which reaches the first
* sample later:
*   corner           pass      level   P1..P4                    VTH1 window      VTH2 window
*   tt               detector   -0.8   191.2 111.0  26.0  -3.5   25.1 .. 190.3   136.1 .. 301.3
*   tt               DAC        -0.9   153.6 114.6  43.9   5.7   48.7 .. 152.7   163.3 .. 267.4
*   ss_hot           detector  -17.3   144.1 108.7  37.6   2.7   23.0 .. 126.8   131.6 .. 235.5
*   ss_hot           DAC       -17.7   117.0  99.1  50.0  14.9   47.3 ..  99.4   146.4 .. 198.4
*   ss_cold          detector  -16.5   140.1  89.7  26.9   1.0   11.4 .. 123.5   101.1 .. 213.2
*   ss_cold          DAC       -16.7   125.6  89.1  38.7   9.2   31.3 .. 109.0   120.3 .. 198.0
*   ff_cold          detector  +17.1   226.8  69.8 -10.9  -9.2   16.3 .. 243.9    86.9 .. 302.8
*   ff_cold          DAC       +17.2   185.0 102.9   8.2  -8.8   25.4 .. 202.1   128.4 .. 305.1
*   ff 85 C 1.71 V   detector  +11.3   103.1  85.8  29.0  -7.1   40.4 .. 114.5   126.1 .. 200.2
*   ff 85 C 1.71 V   DAC       +10.7    82.9  79.8  41.2   5.2   57.1 ..  93.6   136.9 .. 173.4
* The ff 85 C detector row was read again once the DAC's low rail was held in normal mode (MVLOFF);
* before, its level was still rising when the event came. The level (the replica's and the gain
* stage's systematic offset) is part of what the test program measures on each die.
* Each process's pair is placed by the error model (model/place.py, make thresholds) at 27 C and
* 1.80 V on that process's corner, each threshold where missed = erroneous: VTH1 on isolated events
* at random phase, VTH2 on the random half-occupied pattern (model/README.md). ss 72.2 and 134.6 mV,
* tt 104.6 and 180.8 mV, ff 104.8 and 148.2 mV. The tester applies a test pair of its own
* (trim_vth1_test, trim_vth2_test) for the DAC pass, placed on the DAC's transistor event at the
* strobe's fixed phase of 0.2 ns. At one phase the event leaves a window in which every pattern is
* counted right, so the pair is placed without noise and takes each window's middle: ss 68.0 and
* 161.5 mV, tt 99.5 and 213.5 mV, ff 94.0 and 194.0 mV. The same rule with the test mode's noise (the
* DAC's dump buffer doubles it) put the ss VTH2 at 144.2 mV, 2.2 mV below the DAC pass's window at
* ss_hot (pulse, schematic), and the channel's test pass there miscounted 3 slots. The ff test pair
* lies outside the DAC pass's windows of ff, 85 C, 1.71 V in the rows above (VTH1 0.4 mV above,
* VTH2 20.6 mV above); production test runs at room temperature and nominal supply.
* A slow die with low passives has windows of its own, because its pulse has a 17% undershoot (tia_q
* 1.28): VTH1 -17.8 .. 116.4 and VTH2 60.8 .. 185.4 mV (detector), -2.1 .. 93.7 and 60.5 .. 156.3 mV
* (DAC), ss_hot with res and cap low (benches/rescap.sh pulse low low ss_hot). The slow die's pair
* from the window centres (73.3 and 172.2 mV) lay 16 mV above the DAC pass's VTH2 window there, and
* the VTH2 window common to that die and the nominal slow die is only 10 mV wide. The test program
* places each die's pair from its own DAC pass, so such a die takes the centres of its common
* windows, 45.8 and 108.6 mV, which the model's placement keeps. trim_rc names the die's
* resistor corner (-1 low, 0 typical, +1 high); it is 0 in every signoff corner, and benches/rescap.sh
* sets it for its reruns.
.param trim_rc = 0
.param trim_rf_sel1 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 1)}
.param trim_rf_sel0 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 1)}
.param trim_cf_sel  = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 0 : 0)}
* begin thresholds: generated by model/place.py (make thresholds); do not edit by hand
.param trim_vth1      = {trim_proc < -0.5 ? (trim_rc < -0.5 ? 0.0458 : 0.0882) : (trim_proc > 0.5 ? 0.1285 : 0.1272)}
.param trim_vth2      = {trim_proc < -0.5 ? (trim_rc < -0.5 ? 0.1086 : 0.1781) : (trim_proc > 0.5 ? 0.1926 : 0.2367)}
.param trim_vth1_test = {trim_proc < -0.5 ? (trim_rc < -0.5 ? 0.0458 : 0.0925) : (trim_proc > 0.5 ? 0.1270 : 0.1335)}
.param trim_vth2_test = {trim_proc < -0.5 ? (trim_rc < -0.5 ? 0.1086 : 0.2025) : (trim_proc > 0.5 ? 0.2455 : 0.2685)}
* end thresholds
.csparam trim_vth1_cs={trim_vth1}
.csparam trim_vth2_cs={trim_vth2}
.csparam trim_vth1_test_cs={trim_vth1_test}
.csparam trim_vth2_test_cs={trim_vth2_test}
