* Bench front of the whole channel, shared by the channel and pulse decks: supplies, bias currents,
* clock and strobe at the pins, kit buffers for the self-test level and test_en, trim selects and
* thresholds from the trim table through a source impedance, the detector's 0.5 pF, the channel and
* its loads. The deck that includes it supplies the sources of clk_src, strobe_src, level_src,
* ten_src and Idet on det_in (build/stim/*.inc, from benches/stimulus.py, or the self-test sequencer),
* sets det (1: detector pass; 0: DAC pass) and the threshold pair vth1_v, vth2_v (the trim table's
* normal or test pair).
.param vcm_v=0.9
* Source impedance of the threshold sources: the gain stage's follower output impedance (1/gm of a
* follower, 0.55-0.8 kOhm over the corners), so the threshold pair sees what the signal pair sees.
.param rsrc=0.7k

* The IP's supply (its current is the power figure) and the bench's own, for its kit buffers.
Vdd_ip vdd 0 PWL(0 0 1n 0 21n {vdd})
Vdd_tb vtb 0 PWL(0 0 1n 0 21n {vdd})
* Bias currents from the bench, ramped with the supply.
Iibias vtb ibias PWL(0 0 1n 0 21n 10u)
Iib_dac vtb ib_dac PWL(0 0 1n 0 21n 90n)
* Detector model: Idet (in the stimulus file) in parallel with 0.5 pF; both scale with det.
Cdet det_in 0 {max(det*0.5p, 1e-18)}
* Clock and strobe at the pins as the tester gives them: the sources' 100 ps edges, scaled with the
* supply ramp, so an event `phase` after its slot's edge starts that long after the clk pin's edge.
Bclk clk 0 V = v(clk_src) * v(vtb) / {vdd}
Bstr strobe 0 V = v(strobe_src) * v(vtb) / {vdd}
* The self-test level and test_en through kit buffers on the bench's supply (real edges).
xblvl level_src 0 0 vtb vtb level sky130_fd_sc_hd__buf_2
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
Vth1p th1p_src 0 {vcm_v + vth1_v/2}
Rth1p th1p_src vth1p {rsrc}
Vth1n th1n_src 0 {vcm_v - vth1_v/2}
Rth1n th1n_src vth1n {rsrc}
Vth2p th2p_src 0 {vcm_v + vth2_v/2}
Rth2p th2p_src vth2p {rsrc}
Vth2n th2n_src 0 {vcm_v - vth2_v/2}
Rth2n th2n_src vth2n {rsrc}

xdut det_in ibias ib_dac clk level strobe test_en rf_sel0 rf_sel1 cf_sel vcm vth1p vth1n vth2p vth2n
+ hit c1 c2 vdd 0 huedisc
* Loads: hit drives the self-test logic's flip-flop (a kit inverter stands for its input); c1, c2 a test pad's wire.
xlhit hit 0 0 vtb vtb hit_b sky130_fd_sc_hd__inv_1
Cl_c1 c1 0 5f
Cl_c2 c2 0 5f

