huedisc channel: the 64-slot pattern through the whole channel, from the detector model, then from the DAC
* Pass 1 (det = 1): the detector model (90 nA x 1.8 ns a event, in parallel with 0.5 pF) on `in`,
*   test_en low, the self-test level low (the strobe runs and must inject nothing).
* Pass 2 (det = 0, alterparam): the bench detector removed, test_en high (the DAC connects its own
*   0.5 pF detector model), the same pattern from the self-test level ANDed on chip with the strobe.
* Each pass starts from a supply ramp (0 to vdd from 1 ns to 21 ns), so no operating point is assumed.
* Settle time: compared slots start at 400 ns (build/stim/pattern64.inc). Basis: the TIA's filtered
*   bias gates and the DAC's mirror must be settled and the discriminator's `prev` flushed by empty
*   slots; the first 8 compared slots are empty guard slots, and so are the last 6, so any slow
*   settling or stray hit counts as a mismatch instead of passing unseen.
* Figures: power_mw (pass 1, IP supply only, over the compared slots), and, from the post script
*   benches/channel_check.py, mismatches_detector, mismatches_dac and mismatches (their sum): slots
*   whose hit, read 4.5 ns into the slot, differs from the injected bit one slot earlier (latency 1
*   at this phase: events start 0.2 ns after their slot's rising clock edge).
.include spice/trim.spice
.include spice/discriminator.spice
.include spice/huedisc.spice
.include build/stim/pattern64.inc
.param det=1
.param vcm_v=0.9
* Source impedance of the threshold and vcm sources: the gain stage's output impedance, so the
* threshold pair sees what the signal pair sees.
.param rsrc=4.5k

* The IP's supply (its current is the power figure) and the bench's own, for its kit buffers.
Vdd_ip vdd 0 PWL(0 0 1n 0 21n {vdd})
Vdd_tb vtb 0 PWL(0 0 1n 0 21n {vdd})
* Bias currents from the bench, ramped with the supply.
Iibias vtb ibias PWL(0 0 1n 0 21n 10u)
Iib_dac vtb ib_dac PWL(0 0 1n 0 21n 90n)
* Detector model: Idet (in the stimulus file) in parallel with 0.5 pF; both scale with det.
Cdet det_in 0 {max(det*0.5p, 1e-18)}
* Clock, strobe, self-test level and test_en through kit buffers on the bench's supply (real edges).
xbclk clk_src 0 0 vtb vtb clk sky130_fd_sc_hd__clkbuf_4
xbstr strobe_src 0 0 vtb vtb strobe sky130_fd_sc_hd__buf_2
xblvl level_src 0 0 vtb vtb level sky130_fd_sc_hd__buf_2
Vten_src ten_src 0 {vdd*(1-det)}
xbten ten_src 0 0 vtb vtb test_en sky130_fd_sc_hd__buf_2
* Trim selects from the trim table, through 1 kOhm.
Vrf0 rf0_src 0 {vdd*trim_rf_sel0}
Rrf0 rf0_src rf_sel0 1k
Vrf1 rf1_src 0 {vdd*trim_rf_sel1}
Rrf1 rf1_src rf_sel1 1k
Vcf cf_src 0 {vdd*trim_cf_sel}
Rcf cf_src cf_sel 1k
* vcm and the thresholds vcm +- VTH/2 through the source impedance.
Vvcm vcm_src 0 {vcm_v}
Rvcm vcm_src vcm 1k
Vth1p th1p_src 0 {vcm_v + trim_vth1/2}
Rth1p th1p_src vth1p {rsrc}
Vth1n th1n_src 0 {vcm_v - trim_vth1/2}
Rth1n th1n_src vth1n {rsrc}
Vth2p th2p_src 0 {vcm_v + trim_vth2/2}
Rth2p th2p_src vth2p {rsrc}
Vth2n th2n_src 0 {vcm_v - trim_vth2/2}
Rth2n th2n_src vth2n {rsrc}

xdut det_in ibias ib_dac clk level strobe test_en rf_sel0 rf_sel1 cf_sel vcm vth1p vth1n vth2p vth2n
+ hit c1 c2 vdd 0 huedisc
* Loads: hit drives the self-test logic's flip-flop (a kit inverter stands for its input); c1, c2 a test pad's wire.
xlhit hit 0 0 vtb vtb hit_b sky130_fd_sc_hd__inv_1
Cl_c1 c1 0 5f
Cl_c2 c2 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(hit) v(vdd) i(vdd_ip)
tran 20p $&tstop
wrdata hit_detector.txt v(hit)
meas tran i_ip avg i(vdd_ip) from=$&tfirst to=$&twend
meas tran v_ip avg v(vdd) from=$&tfirst to=$&twend
let power_mw = -1000 * i_ip * v_ip
print power_mw
alterparam det=0
reset
save v(hit) v(vdd) i(vdd_ip)
tran 20p $&tstop
wrdata hit_dac.txt v(hit)
meas tran i_ip_dac avg i(vdd_ip) from=$&tfirst to=$&twend
let power_test_mw = -1000 * i_ip_dac * v_ip
print power_test_mw
.endc
.end
