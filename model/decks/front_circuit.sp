* Front end of the model bench with the channel's loads, as in benches/noise.sp, included by front.sp
* and lag.sp; the top deck gives the corner's header, the netlist and spice/trim.spice.

* supply and the bias cell fed 10 uA
vdd vdd 0 {vdd}
Iibias vdd ibias 10u
xbias ibias vbp vcasp vcasn vbtail vdd 0 bias

* selects from the trim table through 1 kOhm
Vrf0 rf0_src 0 {vdd*trim_rf_sel0}
Rrf0 rf0_src rf_sel0 1k
Vrf1 rf1_src 0 {vdd*trim_rf_sel1}
Rrf1 rf1_src rf_sel1 1k
Vcf cf_src 0 {vdd*trim_cf_sel}
Rcf cf_src cf_sel 1k

* detector: 0.5 pF and the event, 90 nA x 1.8 ns pulled out of in (0.1 ns edges, as the channel's
* stimulus), starting at t_event; AC 1 A for the transimpedance and the noise
.param t_event=10n
Cdet in 0 0.5p
Idet in 0 dc 0 ac 1 pwl(0 0 {t_event} 0 {t_event+0.1n} 90n {t_event+1.8n} 90n {t_event+1.9n} 0)
xtia in out vref vbp vcasp vcasn rf_sel0 rf_sel1 cf_sel vdd 0 tia

* the DAC in normal mode (powered down) and the pad's wire on in
Iib_dac vdd ib_dac 90n
xdac 0 0 ib_dac in dump vdd 0 dac
Cw_in in 0 12f

* gain stage, common mode through 1 kOhm
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 1k
xgain out vref outp outn vcm vbtail vdd 0 gain

* the discriminator with the channel's wires and its thresholds through 0.7 kOhm; its clock pin clk
* is the including deck's (a command bench gets no kit cells; the extraction brings its own buffers)
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Vth1p th1p_src 0 {0.9 + trim_vth1/2}
Rth1p th1p_src vth1p 0.7k
Vth1n th1n_src 0 {0.9 - trim_vth1/2}
Rth1n th1n_src vth1n 0.7k
Vth2p th2p_src 0 {0.9 + trim_vth2/2}
Rth2p th2p_src vth2p 0.7k
Vth2n th2n_src 0 {0.9 - trim_vth2/2}
Rth2n th2n_src vth2n 0.7k
xdisc clk outp outn vth1p vth1n vth2p vth2n hit c1 c2 vdd 0 discriminator
