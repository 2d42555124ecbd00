huedisc startup: every bias net from a supply ramp of 20 ns and of 10 us
* bias with its real loads (tia at the trim table's setting, gain, dac); ibias and ib_dac ramp with the supply.
* The post script (benches/settle.py) reads the two wrdata files and prints the settling times.
.include spice/trim.spice
.param tramp=20n

Vdd vdd 0 PWL(0 0 1n 0 {1n+tramp} {vdd})
Iibias vdd ibias PWL(0 0 1n 0 {1n+tramp} 10u)
Iib_dac vdd ib_dac PWL(0 0 1n 0 {1n+tramp} 90n)

* selects from the trim table through 1 kOhm
Vrf0 rf0_src 0 {vdd*trim_rf_sel0}
Rrf0 rf0_src rf_sel0 1k
Vrf1 rf1_src 0 {vdd*trim_rf_sel1}
Rrf1 rf1_src rf_sel1 1k
Vcf cf_src 0 {vdd*trim_cf_sel}
Rcf cf_src cf_sel 1k
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 1k

* normal mode: detector on in, DAC powered down (test_en low)
Cdet in 0 0.5p
Vtrig trig 0 0
Vten test_en 0 0

xbias ibias vbp vcasp vcasn vbtail vdd 0 bias
xtia in out vref vbp vcasp vcasn rf_sel0 rf_sel1 cf_sel vdd 0 tia
xgain out vref outp outn vcm vbtail vdd 0 gain
xdac trig test_en ib_dac in dump vdd 0 dac

.control
set wr_singlescale
set wr_vecnames
* the nets that carry bias: the tree's outputs and its constant-gm reference, the TIA's filtered and
* boosted gates, vref
save v(vdd) v(vbp) v(vcasp) v(vcasn) v(vbtail) v(xbias.nb) v(xtia.vbpf) v(xtia.vcaspf) v(xtia.vcasnf) v(xtia.vg2) v(xtia.vg3) v(vref)
tran 2n 15.02u
wrdata startup_fast.txt v(vdd) v(vbp) v(vcasp) v(vcasn) v(vbtail) v(xbias.nb) v(xtia.vbpf) v(xtia.vcaspf) v(xtia.vcasnf) v(xtia.vg2) v(xtia.vg3) v(vref)
alterparam tramp=10u
reset
save v(vdd) v(vbp) v(vcasp) v(vcasn) v(vbtail) v(xbias.nb) v(xtia.vbpf) v(xtia.vcaspf) v(xtia.vcasnf) v(xtia.vg2) v(xtia.vg3) v(vref)
tran 5n 25u
wrdata startup_slow.txt v(vdd) v(vbp) v(vcasp) v(vcasn) v(vbtail) v(xbias.nb) v(xtia.vbpf) v(xtia.vcaspf) v(xtia.vcasnf) v(xtia.vg2) v(xtia.vg3) v(vref)
.endc
.end
