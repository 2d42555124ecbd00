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
* against tau_F = 7 +- 0.75 ns: tt rf 1, ss rf 0 (its two temperatures at the window's two edges: one
* setting must serve both), ff rf 2.
* Basis of the thresholds: peak and tail of one event at the sampling edges (pulse bench, schematic):
* VTH1 about 0.4 of the peak, so one event stays above it for one to two slots; VTH2 above one event's
* tail one slot after its first sample and below that tail plus a new event.
.param trim_rf_sel1 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 0)}
.param trim_rf_sel0 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 0 : 1)}
.param trim_cf_sel  = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 0 : 0)}
.param trim_vth1    = {trim_proc < -0.5 ? 0.045 : (trim_proc > 0.5 ? 0.055 : 0.055)}
.param trim_vth2    = {trim_proc < -0.5 ? 0.085 : (trim_proc > 0.5 ? 0.100 : 0.100)}
.csparam trim_vth1_cs={trim_vth1}
