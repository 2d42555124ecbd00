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
* schematic); code 3 with the 74/1 load gives 104 mV there.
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
*   tt               detector   -0.9   180.0 121.8  30.7  -6.4   29.8 .. 179.1   151.6 .. 301.0
*   tt               DAC        -0.9   126.6 127.5  48.4   5.3   52.8 .. 125.7   180.2 .. 253.2
*   ss_hot           detector  -17.7   133.5 115.6  44.2   3.0   29.6 .. 115.9   145.2 .. 231.5
*   ss_hot           DAC       -17.7    90.6 117.7  60.2  16.4   58.9 ..  72.9   176.6 .. 190.5
*   ss_cold          detector  -16.7   130.9  96.3  31.5   0.6   15.3 .. 114.2   111.7 .. 210.5
*   ss_cold          DAC       -16.8   105.4 105.7  46.7  10.0   39.9 ..  88.6   145.6 .. 194.4
*   ff_cold          detector  +17.2   218.5  84.6 -14.3 -15.2   16.3 .. 235.6   101.7 .. 305.9
*   ff_cold          DAC       +17.2   153.4 107.5   8.4  -9.3   25.6 .. 170.6   133.1 .. 278.1
*   ff 85 C 1.71 V   detector  +10.7    95.6  86.1  36.1  -2.4   46.8 .. 106.3   132.9 .. 192.4
*   ff 85 C 1.71 V   DAC       +10.7    70.4  86.6  46.5   8.0   65.3 ..  81.1   151.9 .. 167.7
* Each process takes the centre of the narrowest window it must serve, and that window lies well inside
* the others: tt the DAC pass's (89.2 and 216.7 mV), ss the DAC pass's at ss_hot (65.9 and 183.6 mV),
* ff the DAC pass's at 85 C and 1.71 V (73.2 and 159.8 mV). The detector windows then hold both thresholds
* 26 mV or more inside at every corner and at ff, 85 C, 1.71 V; the DAC pass's windows at ss_hot and at
* ff, 85 C, 1.71 V are only 14-16 mV wide, so there they sit 7-8 mV inside. The level (the replica's and
* the gain stage's systematic offset) is part of what the test program measures on each die.
.param trim_rf_sel1 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 1)}
.param trim_rf_sel0 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 1)}
.param trim_cf_sel  = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 0 : 0)}
.param trim_vth1    = {trim_proc < -0.5 ? 0.0659 : (trim_proc > 0.5 ? 0.0732 : 0.0892)}
.param trim_vth2    = {trim_proc < -0.5 ? 0.1836 : (trim_proc > 0.5 ? 0.1598 : 0.2167)}
.csparam trim_vth1_cs={trim_vth1}
.csparam trim_vth2_cs={trim_vth2}
