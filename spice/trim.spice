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
* The trim picks a code whose tau_F lies in 4-5 ns at the corners of its process: ss code 0 (4.94 ns
* at 85 C, 4.54 ns at -20 C), tt code 3 (4.69 ns; code 4, 4.58 ns, gave a 17% smaller peak), ff code 7
* (4.26 ns at -20 C, 4.86 ns at 27 C).
*
* Thresholds. The double threshold counts a lone event, a pair and a triple once each (latency 1,
* prev = hit of the slot before) when, with b the level of outp - outn before the event and Pk the
* pulse above it at the k-th sample after the event's slot,
*   b + max(P3, P4, P5, P3+P4, P4+P5, P3+P4+P5, P4+P5+P6) < VTH1 < b + P1
*   b + max(P2, P2+P3, P2+P3+P4) < VTH2 < b + min(P1+P2, P1+P2+P3)
* (every decision of each case written out against d = prev ? c2 : c1; for a tail that stays positive
* the lower bounds reduce to P3+P4+P5 and P2+P3+P4, the rule this table used before). The samples
* fall one slot apart, 4.8 ns after the event's start less the comparators' lag of 0.25 ns
* (benches/pulse.sp). Windows from the pulse bench (benches/pulse_margins.py, detector pass, front
* end schematic, the discriminator's extraction, the selects above), in mV:
*   corner    level   P1..P4                    VTH1 window     VTH2 window
*   tt         -0.6   136.5  80.0  20.3  -1.2    19.8 .. 135.9   99.8 .. 215.9
*   ss_hot    -13.1   104.4  78.0  31.7   5.2    23.9 ..  91.3  101.8 .. 169.3
*   ss_cold   -15.0   142.4  69.9  13.9  -1.5    -1.0 .. 127.4   68.8 .. 197.3
*   ff_cold   +11.6   131.2  52.7   7.3  -1.3    18.9 .. 142.8   71.5 .. 195.4
* Each process takes the centre of its window, the slow die that of the two temperatures' common
* window: tt 78 and 157, ff 81 and 133 mV. The level (the replica's and the gain stage's systematic
* offset) is part of what the test program measures on each die.
* The slow die must also pass its production test, whose DAC event reaches the first sample later
* than a detector event (at ss_hot P1..P4 = 73.1 80.7 42.3 13.9 mV against 103.1 78.7 32.1 5.2; pulse
* bench, DAC pass). Its windows at ss_hot, VTH1 43.9 .. 60.0 and VTH2 123.8 .. 140.7 mV, are the
* narrowest of the slow die's four, so ss takes their centres, 52 and 132 mV. The centres of the
* detector windows alone (58 and 135 mV) missed the first event of a pair in the channel's DAC pass
* at ss_hot, and 47 and 118 mV counted a triple's tail there (channel, ss_hot, schematic front end).
.param trim_rf_sel1 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 1)}
.param trim_rf_sel0 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 1)}
.param trim_cf_sel  = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 0)}
.param trim_vth1    = {trim_proc < -0.5 ? 0.052 : (trim_proc > 0.5 ? 0.081 : 0.078)}
.param trim_vth2    = {trim_proc < -0.5 ? 0.132 : (trim_proc > 0.5 ? 0.133 : 0.157)}
.csparam trim_vth1_cs={trim_vth1}
.csparam trim_vth2_cs={trim_vth2}
