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
* (pulse bench deck, detector pass, schematic), sampled at the bench's phase (event 0.2 ns after its
* slot's edge, so samples at t = 4.8, 9.8, 14.8, 19.8, 24.8 ns). With the counting rule, a lone event,
* a pair and a triple are each counted once a event when
*   max(P14.8, P14.8+P19.8, P14.8+P19.8+P24.8) < VTH1 < P4.8               (falls below VTH1 in time)
*   max(P9.8, P9.8+P14.8, P9.8+P14.8+P19.8) < VTH2 < min(P4.8+P9.8, P4.8+P9.8+P14.8)
* The windows hold for the pulse above its level before the event; the die's static offset at the gain
* stage's output (replica and gain-stage systematic mismatch; pulse bench, 20 ns before the event) adds
* to them, and the thresholds set at test take it in. Samples, offset and windows with the offset (mV):
*   tt rf 0       112 100 45 12 -1   offset  -0.6   VTH1 57..111  VTH2 157..211  -> 85, 185 (centres)
*   ff_cold rf 1  122 101 45 12 -1   offset +12.9   VTH1 70..135  VTH2 171..236  -> 102, 203
*   ss_cold rf 0  131 126 67 25  5   offset -19.2   VTH1 78..112  VTH2 199..238  -> 95, 218
*   ss_hot rf 0    83  89 56 29 12   offset -13.2   no window: VTH1 needs > 96 and < 83 above the offset
* One slow die keeps one pair over temperature, so ss takes ss_cold's centres, and ss_hot stays open
* (signoff/pending: function at ss_hot). These are placed by hand from the corner runs; the model
* (phase 3) places them at room temperature per process and writes this table.
.param trim_rf_sel1 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 0 : 0)}
.param trim_rf_sel0 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 0)}
.param trim_cf_sel  = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 0 : 0)}
.param trim_vth1    = {trim_proc < -0.5 ? 0.095 : (trim_proc > 0.5 ? 0.102 : 0.085)}
.param trim_vth2    = {trim_proc < -0.5 ? 0.218 : (trim_proc > 0.5 ? 0.203 : 0.185)}
.csparam trim_vth1_cs={trim_vth1}
