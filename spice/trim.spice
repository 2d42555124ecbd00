* Trim table of huedisc: the settings a die gets at test, at room temperature, held over supply and
* temperature (architecture: Trim, R3). The locked corner parameter trim_proc names the die's process
* (-1 ss, 0 tt, +1 ff); every bench and the model read these parameters and nothing else of trim_proc.
* rf_sel1:rf_sel0 picks RF (0 lowest .. 3 highest), cf_sel picks CF (0 low, 1 high); thresholds are the
* differential VTH1, VTH2 at the gain stage's output, applied as vcm +- VTH/2.
* PROVISIONAL: the values below are placeholders until the front end's tau_F per setting is known.
.param trim_rf_sel1 = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 1 : 1)}
.param trim_rf_sel0 = {trim_proc < -0.5 ? 1 : (trim_proc > 0.5 ? 1 : 0)}
.param trim_cf_sel  = {trim_proc < -0.5 ? 0 : (trim_proc > 0.5 ? 0 : 0)}
.param trim_vth1    = {trim_proc < -0.5 ? 0.060 : (trim_proc > 0.5 ? 0.060 : 0.060)}
.param trim_vth2    = {trim_proc < -0.5 ? 0.120 : (trim_proc > 0.5 ? 0.120 : 0.120)}
