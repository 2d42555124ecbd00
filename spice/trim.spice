* Trim table of huedisc: the settings a die gets at test, at room temperature, held over supply and
* temperature (architecture: Trim, R3). The locked corner parameter trim_proc names the die's process
* (-1 ss, 0 tt, +1 ff); every bench and the model read these parameters and nothing else of trim_proc.
* trim_rc is the die's poly resistor class (-1 low, 0 typical, +1 high), which the test program measures
* on the die; here it is read from the kit's sheet resistance of res_high_po, the material of RF and RL
* (277, 325 and 370 ohm/sq with res low, typical and high; the classes part at 301 and 347.5).
* Thresholds are the differential VTH1, VTH2 at the gain stage's output, applied as vcm +- VTH/2.
*
* Selects. rf_sel1:rf_sel0 gives 10, 11, 12, 13 segments of RF, cf_sel adds CF2; the eight codes
* (code = rf_sel0 + 2 rf_sel1 + 4 cf_sel) form one ladder of tau_F = RF x CF_eff, with CF_eff taken
* from the TIA's own feedback admittance (RF's capacitance, the select switches' junctions and CF2's
* switch included): out driven with 1 V AC, in held, the current into in read at 1 kHz (RF) and
* 316 kHz (CF_eff); xschem netlist of tia with the bias cell, schematic, RF segments 53 um. tau_F in ns:
*   code                         0     1     2     3     4     5     6     7
*   tt 27 C                    4.22  4.70  5.23  5.76  5.66  6.27  6.94  7.60
*   ss 27 C (res, cap high)    5.77  6.37  7.08  7.75  7.84  8.63  9.55 10.40
*   ff 27 C (res, cap low)     2.97  3.34  3.72  4.12  3.92  4.38  4.85  5.34
*   ff 27 C, res and cap high  6.26  6.94  7.70  8.45  8.46  9.35 10.34 11.29
*   ss_hot                     6.04  6.63  7.36  8.01  8.20  8.98  9.92 10.76
*   ss_cold                    5.75  6.30  6.98  7.58  7.82  8.53  9.41 10.18
*   ff_cold                    2.88  3.25  3.61  4.02  3.81  4.26  4.72  5.22
* Sorted by tau_F, neighbouring codes differ by 1.01x to 1.13x at every corner (0 1 2 4 3 5 6 7 at tt).
* Codes, with the model's error rate for each (model/bench.py, the pair placed again at 27 C for each
* code, on the fifth cut); only the codes kept were run through the pulse and channel benches. On the
* seventh cut the kept codes give 6.40% at tt, 6.00 / 7.50% at ss_hot / ss_cold and 11.41% at ff_cold
* (8.72% at ff, 85 C, 1.71 V):
* ss code 0, the shortest (with VTH2 at its 27 C balance, 7.09% at ss_hot and 6.18% at ss_cold; code 1
* gave 6.63 and 6.67%, but on the fourth cut it had closed the DAC pass's VTH1 window at ss_hot, and it
* was not run through the pulse bench again); tt code 3 (6.18%; code 2 6.77%); the fast die code 3, 4.02 ns at -20 C (10.93% at
* ff_cold, 9.06% at ff, 85 C, 1.71 V; codes 1, 5, 6 and 7 gave 13.28 / 10.84, 11.09 / 9.50, 9.99 / 9.35
* and 9.38 / 9.65%: codes 6 and 7 are lower at ff_cold, but were not run through the pulse and channel
* benches). No code brings ff_cold under 8%. A fast die with high passives takes code 0 and a pair of
* its own (below): at code 3 its tau_F is 8.45 ns at 27 C, and its VTH2 windows at -20 C, 1.89 V
* and at 85 C, 1.71 V do not meet (291.8 .. 414.3 against 217.3 .. 266.0 mV; pulse, schematic), and
* at 85 C, 1.71 V the channel counted the slot after a pair's and after a triple's last event again.
*
* Thresholds. The double threshold counts a lone event, a pair and a triple once each (latency 1,
* prev = hit of the slot before) when, with b the level of outp - outn before the event and Pk the
* pulse above it at the k-th sample after the event's slot,
*   b + max(P3, P4, P5, P3+P4, P4+P5, P3+P4+P5, P4+P5+P6) < VTH1 < b + P1
*   b + max(P2, P2+P3, P2+P3+P4) < VTH2 < b + min(P1+P2, P1+P2+P3)
* (every decision of each case written out against d = prev ? c2 : c1; for a tail that stays positive
* the lower bounds reduce to P3+P4+P5 and P2+P3+P4). The samples fall one slot apart, 4.8 ns after the
* event's start less the comparators' lag at the corner (lag_ns in model/figures.json, which the model
* bench measures; 0.30-0.46 ns), with the event 0.2 ns after the clk pin's rising edge. Windows from
* the pulse bench (benches/pulse_margins.py, front end schematic, the discriminator's extraction, the
* selects above; seventh cut), in mV, for the detector event and for the DAC's event of the
* production test, which reaches the first sample later. The ff rows at 27 C and at 85 C, 1.71 V read
* ff_cold's lag (0.298 ns), since the bench moved off a corner takes that corner's; the model measured
* 0.363 ns at 85 C, 1.71 V:
*   corner                    pass      level   P1..P4                    VTH1 window      VTH2 window
*   tt                        detector   -2.3   234.9 134.7  41.0   9.2   49.4 .. 232.5   182.6 .. 367.2
*   tt                        DAC        -2.4   188.4 136.2  56.6  17.9   77.6 .. 185.9   208.3 .. 322.1
*   ss_hot                    detector  -17.1   177.8 131.5  46.9  11.1   41.6 .. 160.6   172.5 .. 292.2
*   ss_hot                    DAC       -17.4   144.7 118.5  57.5  20.5   66.0 .. 127.3   179.0 .. 245.8
*   ss_cold                   detector  -16.5   181.3 105.0  34.4   8.1   26.9 .. 164.8   131.0 .. 269.9
*   ss_cold                   DAC       -16.7   160.0 104.1  43.7  13.8   44.2 .. 143.3   144.9 .. 247.4
*   ff_cold                   detector  +16.5   278.6  90.4   4.3  -3.0   20.9 .. 295.2   111.3 .. 385.6
*   ff_cold                   DAC       +16.7   231.2 126.2  23.3   1.3   42.7 .. 247.9   167.5 .. 374.1
*   ff 27 C 1.80 V            detector  +14.3   245.9  98.9   5.8  -4.9   20.2 .. 260.2   119.0 .. 359.1
*   ff 27 C 1.80 V            DAC       +14.5   199.9 117.1  25.3   0.4   40.6 .. 214.4   157.3 .. 331.5
*   ff 85 C 1.71 V            detector  +12.1   183.4 103.7  12.9  -6.6   25.0 .. 195.5   128.6 .. 299.1
*   ff 85 C 1.71 V            DAC       +11.2   149.0 102.5  31.0   1.7   43.9 .. 160.2   146.4 .. 262.7
* and for a fast die with res and cap high, at code 0 (fifth cut, the lag then taken as 0.25 ns):
*   ff 27 C 1.80 V            detector  +17.1   200.5 123.0  47.5  14.6   82.4 .. 217.6   202.1 .. 340.6
*   ff 27 C 1.80 V            DAC       +16.8   155.7 134.3  64.7  25.1  115.2 .. 172.6   240.9 .. 306.9
*   ff -20 C 1.89 V           detector  +19.3   234.2 128.7  47.9  14.7   85.5 .. 253.5   210.5 .. 382.2
*   ff -20 C 1.89 V           DAC       +19.1   179.7 151.7  69.3  25.8  123.2 .. 198.9   266.0 .. 350.6
*   ff 85 C 1.71 V            detector  +13.7   137.7  97.7  40.2  13.5   70.4 .. 151.4   165.1 .. 249.1
*   ff 85 C 1.71 V            DAC       +12.4   109.0  98.6  51.8  22.1   94.2 .. 121.4   184.9 .. 220.1
* The level (the replica's and the gain stage's systematic offset) is part of what the test program
* measures on each die. The windows add single pulses; at ff, 85 C, 1.71 V with high passives a pair's
* second sample is 9.5 mV and a triple's third 21 mV under that sum (the pulse deck with two and three
* events 5 ns apart, fifth cut), since the gain stage's headroom is least there.
* Each process's pair is placed by the error model (model/place.py, make thresholds) at 27 C and
* 1.80 V on that process's corner, each threshold where missed = erroneous: VTH1 on isolated events
* at random phase, VTH2 on the random half-occupied pattern (model/README.md). Each VTH2 is then held
* inside the span in which the noiseless model counts that pattern right with its events 0 to 0.5 ns
* after the clock edge, at every corner of its process: ss 187.0 .. 272.5, tt 201.0 .. 375.0, ff
* 126.0 .. 388.0 mV. The model samples the pulse at the comparators' lag, which its bench measures at
* each corner (model/decks/lag.sp). The slow die's balance, 185.2 mV, lies under its span, because
* at ss_hot the pulse is slowest and a pile-up's tail highest; it takes the span's foot (error rate
* 6.00% at ss_hot and 7.50% at ss_cold). ss 91.8 and 187.0 mV, tt 128.4 and 235.2 mV, ff 128.7 and
* 188.7 mV. The tester applies a test pair of its own
* (trim_vth1_test, trim_vth2_test) for the DAC pass, placed on the DAC's transistor event at the
* strobe's fixed phase of 0.2 ns. At one phase the event leaves a window in which every pattern is
* counted right, so the pair is placed without noise and takes each window's middle: ss 99.5 and
* 213.5 mV, tt 137.5 and 273.0 mV, ff 132.0 and 248.0 mV. Placed with the test mode's noise (the DAC's
* dump buffer doubles it), the slow die's test VTH2 had fallen under the DAC pass's window at ss_hot
* on an earlier cut, and the channel's test pass there miscounted. Production test runs at room
* temperature and nominal supply; the ff test pair also lies inside the DAC pass's windows of ff,
* 85 C, 1.71 V above (28.2 and 14.7 mV from their edges; pulse, ff_cold's lag).
* The special dies' pairs below were placed on the fifth cut; on the seventh (bleeders in the gain
* stage) the channel still counts every slot with them at the ends named (doc/records/, crossings).
* A fast die with high passives takes its pair from its own windows and the channel. VTH1 118.4 mV is
* the centre of its detector windows common to -20 C, 1.89 V and 85 C, 1.71 V (85.5 .. 151.4 mV, fifth
* cut). The
* VTH2 windows there meet only over 210.5 .. 249.1 mV, and the pair's compression lowers the top. With
* the bench's clock through a kit buffer, the channel's detector pass of the 64-slot pattern
* (benches/channel.py --detector, front end schematic) lost a pair's second count at 85 C, 1.71 V with
* VTH2 229.8 mV, the centre of that overlap, and counted the slot after a triple again at -20 C, 1.89 V
* with 215.0 mV; with 222.0 mV, which the table takes, it counts every slot right at both ends, also
* with the clock at the pin. In test it takes 143.6 and 275.0 mV, within 0.3 and 1.1 mV of the centres
* of its DAC pass's windows at 27 C, 1.80 V, with which the channel's test pass there counts every slot
* (benches/channel.py, front end schematic).
* A slow die with low passives has windows of its own, because its pulse is shorter and undershoots:
* VTH1 -9.5 .. 156.9 and VTH2 60.1 .. 208.5 mV (detector), -10.6 .. 125.7 and 52.0 .. 188.3 mV (DAC),
* ss_hot with res and cap low (pulse, schematic front end). Its DAC pass's VTH2 window and the nominal
* slow die's meet only over 176.4 .. 188.3 mV there, so the test program, which places each die's pair
* from its own DAC pass, gives such a die one pair in both modes, 45.8 and 108.6 mV, the centres of its
* common windows on the fourth cut; on the fifth cut they sat 55.3 and 48.5 mV inside the detector
* windows and 56.4 and 56.6 mV inside the DAC windows there.
.param trim_rc = {sw_sky130_fd_pr__res_high_po_rs > 347.5 ? 1 : (sw_sky130_fd_pr__res_high_po_rs < 301 ? -1 : 0)}
.param trim_rf_sel1 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? (trim_rc > 0.5 ? 0 : 1) : 1)}
.param trim_rf_sel0 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? (trim_rc > 0.5 ? 0 : 1) : 1)}
.param trim_cf_sel  = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 0 : 0)}
* begin thresholds: generated by model/place.py (make thresholds); do not edit by hand
.param trim_vth1      = {trim_proc < -0.5 ? (trim_rc < -0.5 ? 0.0458 : 0.0918) : (trim_proc > 0.5 ? (trim_rc > 0.5 ? 0.1184 : 0.1287) : 0.1284)}
.param trim_vth2      = {trim_proc < -0.5 ? (trim_rc < -0.5 ? 0.1086 : 0.1870) : (trim_proc > 0.5 ? (trim_rc > 0.5 ? 0.2220 : 0.1887) : 0.2352)}
.param trim_vth1_test = {trim_proc < -0.5 ? (trim_rc < -0.5 ? 0.0458 : 0.0995) : (trim_proc > 0.5 ? (trim_rc > 0.5 ? 0.1436 : 0.1320) : 0.1375)}
.param trim_vth2_test = {trim_proc < -0.5 ? (trim_rc < -0.5 ? 0.1086 : 0.2135) : (trim_proc > 0.5 ? (trim_rc > 0.5 ? 0.2750 : 0.2480) : 0.2730)}
* end thresholds
.csparam trim_vth1_cs={trim_vth1}
.csparam trim_vth2_cs={trim_vth2}
.csparam trim_vth1_test_cs={trim_vth1_test}
.csparam trim_vth2_test_cs={trim_vth2_test}
