* Trim table of huedisc: the settings a die gets at test, at room temperature, held over supply and
* temperature (architecture: Trim, R3). The locked corner parameter trim_proc names the die's process
* (-1 ss, 0 tt, +1 ff); every bench and the model read these parameters and nothing else of trim_proc.
* rf_sel1:rf_sel0 picks RF (0 lowest, 8 segments .. 3 highest, 14 segments), cf_sel picks CF (0: 6 fF
* drawn, 1: +3 fF); thresholds are the differential VTH1, VTH2 at the gain stage's output, applied as
* vcm +- VTH/2.
* Basis of the selects: the 70%->30% decay time of outp-outn per setting, noise bench harness, schematic,
* cf_sel 0 (ns):      rf 0   rf 1   rf 2   rf 3
*          tt         5.55   6.72   8.39   9.78
*          ss_hot     7.75   9.39  11.77  13.65
*          ss_cold    6.25   7.48   9.32  10.72
*          ff_cold    4.49   5.47   6.86   8.07
* The first pick, against tau_F = 7 +- 0.75 ns (tt rf 1, ss rf 0, ff rf 2), left the pulse too long for
* the double threshold: the front end's rise (peak 6-7 ns after the event's start) and its tail add, so
* one slot later a lone event still stood above any VTH2 that a pair could pass. Now tt rf 0 (5.55 ns),
* ss rf 0 (the lowest), ff rf 1 (5.47 ns).
* Basis of the thresholds: the differential pulse P(t) of one 160 aC event at the gain stage's output
* (pulse bench deck, detector pass, schematic, with the second-cut comparator as load), sampled where
* the comparators really sample. The event starts 0.2 ns after its slot's clock edge (the benches'
* phase); the comparators decide on their input as it was about 0.8 ns before the edge (the 4.5 kOhm
* gain-stage output into their input capacitance; a ramp test of the discriminator), so the samples
* fall at t = 4.0, 9.0, 14.0, 19.0, 24.0 ns after the event's start. With the counting rule, a lone
* event, a pair and a triple are each counted once a event when
*   max(P3, P3+P4, P3+P4+P5) < VTH1 < P1               (Pk: the k-th sample)
*   max(P2, P2+P3, P2+P3+P4) < VTH2 < min(P1+P2, P1+P2+P3)
* The windows hold for the pulse above its level before the event; the die's static offset at the gain
* stage's output (replica and gain-stage systematic mismatch; pulse bench, 20 ns before the event) adds
* to them, and the thresholds set at test take it in. Samples (mV), offset and windows with the offset:
*   tt rf 0       89 103 51 15  0   offset  +1.1   VTH1 67..91   VTH2 170..193  -> 79, 181 (centres)
*   ff_cold rf 1 105 111 53 16  0   offset +14.6   VTH1 83..119  VTH2 194..230  -> 101, 212
*   ss_cold rf 0 109 134 77 31  7   offset -17.9   VTH1 97..91   VTH2 224..226  (no window)
*   ss_hot rf 0   68  93 61 32 14   offset -12.2   VTH1 96..56   VTH2 175..149  (no window)
* The slow die has no pair that passes all three cases at either temperature (signoff/pending:
* function); ss takes the centres of ss_cold's windows for samples 0.5 ns before the edge (VTH1
* 91..100, VTH2 216..231): 95, 224. One slow die keeps one pair over temperature. These are placed by
* hand from the corner runs; the model (phase 3) places them at room temperature per process and writes
* this table.
.param trim_rf_sel1 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 0 : 0)}
.param trim_rf_sel0 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 0)}
.param trim_cf_sel  = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 0 : 0)}
.param trim_vth1    = {trim_proc < -0.5 ? 0.095 : (trim_proc > 0.5 ? 0.101 : 0.079)}
.param trim_vth2    = {trim_proc < -0.5 ? 0.224 : (trim_proc > 0.5 ? 0.212 : 0.181)}
.csparam trim_vth1_cs={trim_vth1}
