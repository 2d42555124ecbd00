huedisc pulse: one 160 aC event through bias, tia, gain and the discriminator, then the DAC's event
* The whole channel (spice/huedisc.spice) with the bench front of the channel deck (benches/rig.inc).
* Pass 1 (det = 1): one detector event (90 nA x 1.8 ns, 0.5 pF) at t_event1 = 840.2 ns, test_en low.
* Pass 2 (det = 0): the bench detector removed, test_en high, one DAC event at the same time.
* Each pass sees its own threshold pair from the trim table: the normal pair, then the test pair.
* The differential pulse is vd = v(outp) - v(outn) at the gain stage's output, loaded by both comparators.
* Figures (pass 1): peak_mv (peak of vd above its level in the 20 ns before the event), t_peak_ns (from the
*   event's start), width_vth1_ns (time vd stays above the trim table's VTH1, R3), undershoot_pct (how far
*   vd falls below its pre-event level after the peak, in % of the peak, 0 where it never does, R2),
*   kick_mv (R6, defined below);
*   (pass 2) dac_peak_ratio = the DAC event's peak over the detector event's (R5, R7).
* Pass 1 also writes vd (pulse_vd.txt) and both threshold pairs with the timing (pulse_meta.txt)
* for the post script benches/pulse_margins.py, which prints vth1_margin_mv and vth2_margin_mv.
* The post reads vd where the comparators decide on it, the model's lag (lag_ns) before each clock
* edge: the model bench measures it at the same corner on the channel's own pulse (model/decks/lag.sp).
.include spice/trim.spice
.include spice/huedisc.spice
.include build/stim/single.inc
.param det=1
.param vth1_v={det > 0.5 ? trim_vth1 : trim_vth1_test} vth2_v={det > 0.5 ? trim_vth2 : trim_vth2_test}
Vten_src ten_src 0 {vdd*(1-det)}
.include benches/rig.inc

.control
save v(xdut.outp) v(xdut.outn) v(hit)
tran 10p $&tstop
let vd = v(xdut.outp) - v(xdut.outn)
let t_pre = tev1 - 20e-9
let t_end = tev1 + 60e-9
set t_pre = "$&t_pre"
set t_end = "$&t_end"
meas tran p_base avg vd from=$&t_pre to=$&tev1
meas tran p_max max vd from=$&tev1 to=$&t_end
meas tran p_tmax max_at vd from=$&tev1 to=$&t_end
meas tran p_min min vd from=$&p_tmax to=$&t_end
let peak_mv = 1000 * (p_max - p_base)
let t_peak_ns = 1e9 * (p_tmax - tev1)
let vth1_level = trim_vth1_cs
* a pulse that never reaches VTH1 has width 0 (p_up and p_down may fail: signoff/huedisc.toml)
let p_up = 0
let p_down = 0
meas tran p_up when vd=vth1_level rise=1 from=$&tev1
meas tran p_down when vd=vth1_level fall=1 from=$&p_tmax
let width_vth1_ns = 1e9 * (p_down - p_up) * (p_up gt 0) * (p_down gt 0)
let under = 100 * (p_base - p_min) / (p_max - p_base)
let undershoot_pct = under * (under gt 0)
print peak_mv
print t_peak_ns
print width_vth1_ns
print undershoot_pct
* kick_mv (R6): the disturbance that the comparators' decisions put on the shared gain-stage outputs,
* i.e. on comparator 2's signal pins, at the four clock edges before the event, where the signal is
* flat: the largest excursion of vd within 1.5 ns after each slot start against its value 0.1 ns
* before it. (The decision bench prints the same figure with comparator 1 flipping on each edge.)
let kick_mv = 0
foreach j 1 2 3 4
  let k_t0 = tev1 - 0.2e-9 - $j * 5e-9 - 0.1e-9
  let k_t1 = k_t0 + 1.6e-9
  meas tran k_base find vd at=$&k_t0
  meas tran k_max max vd from=$&k_t0 to=$&k_t1
  meas tran k_min min vd from=$&k_t0 to=$&k_t1
  let k_up = 1000 * (k_max - k_base)
  let k_down = 1000 * (k_base - k_min)
  let k_edge = k_up * (k_up ge k_down) + k_down * (k_down gt k_up)
  let kick_mv = kick_mv * (kick_mv ge k_edge) + k_edge * (k_edge gt kick_mv)
end
print kick_mv
set wr_singlescale
set wr_vecnames
wrdata pulse_vd.txt vd
echo "tev1=$&tev1 vth1=$&trim_vth1_cs vth2=$&trim_vth2_cs vth1_test=$&trim_vth1_test_cs vth2_test=$&trim_vth2_test_cs slot=$&tslot phase=$&tphase" > pulse_meta.txt
set det_peak_mv = "$&peak_mv"
alterparam det=0
reset
save v(xdut.outp) v(xdut.outn) v(hit)
tran 10p $&tstop
let vd = v(xdut.outp) - v(xdut.outn)
meas tran q_base avg vd from=$t_pre to=$&tev1
meas tran q_max max vd from=$&tev1 to=$t_end
let dac_peak_mv = 1000 * (q_max - q_base)
let dac_peak_ratio = dac_peak_mv / $det_peak_mv
print dac_peak_mv
print dac_peak_ratio
wrdata pulse_vd_dac.txt vd
.endc
.end
