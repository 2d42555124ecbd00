* The DAC benches' front end: bias, tia and gain as in the channel, the discriminator as the gain
* stage's load (clock held low, thresholds from the trim table through rsrc), the trim table's selects
* through 1 kOhm, and the channel's wire estimates (spice/huedisc.spice) on the nets these benches have.
xbias ibias vbp vcasp vcasn vbtail vdd 0 bias
* Trim selects from the trim table through 1 kOhm.
Vrf0 rf0_src 0 {vdd*trim_rf_sel0}
Rrf0 rf0_src rf_sel0 1k
Vrf1 rf1_src 0 {vdd*trim_rf_sel1}
Rrf1 rf1_src rf_sel1 1k
Vcf cf_src 0 {vdd*trim_cf_sel}
Rcf cf_src cf_sel 1k
xtia in out vref vbp vcasp vcasn rf_sel0 rf_sel1 cf_sel vdd 0 tia
Vvcm vcm_src 0 {vcm_v}
Rvcm vcm_src vcm 1k
xgain out vref outp outn vcm vbtail vdd 0 gain

* The discriminator as the gain stage's load, clock held low, thresholds from the trim table.
Vclk clk 0 0
Vth1p th1p_src 0 {vcm_v + trim_vth1/2}
Rth1p th1p_src vth1p {rsrc}
Vth1n th1n_src 0 {vcm_v - trim_vth1/2}
Rth1n th1n_src vth1n {rsrc}
Vth2p th2p_src 0 {vcm_v + trim_vth2/2}
Rth2p th2p_src vth2p {rsrc}
Vth2n th2n_src 0 {vcm_v - trim_vth2/2}
Rth2n th2n_src vth2n {rsrc}
xdisc clk outp outn vth1p vth1n vth2p vth2n hit c1 c2 vdd 0 discriminator

* The channel's wire estimates (spice/huedisc.spice) on the nets this bench has.
Cw_in in 0 12f
Cw_out out 0 3f
Cw_vref vref 0 3f
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Cw_trig trig 0 2f
