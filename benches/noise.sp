huedisc noise: ENC of bias + tia + gain from .noise, and the gain for 160 aC from a transient
* Front end alone: the real bias cell fed 10 uA (no ideal bias source), the TIA at the trim table's
* setting for this corner, the gain stage loaded by both comparators' inputs.
* Detector model: 0.5 pF in parallel with the event current Idet (90 nA x 1.8 ns = 162 aC pulled out of in).
* Comparator inputs: until the comparator's own input capacitance is extracted, 25 fF per comparator
* input (two comparators on each output = 50 fF) plus 20 um of met1 to them (2 fF); the gain cell
* already carries its own 15 fF wire estimate (Cw_outp, Cw_outn).
* Figures:
*   vn_out_mv  output noise of outp-outn, rms, integrated 10 kHz .. 10 GHz (.noise, default solver)
*   peak_mv    peak of outp-outn above its pre-event level for the 160 aC event (transient)
*   enc_e      vn_out_mv / (peak_mv / 1000 e-): output noise in electrons of signal
*   enc_m1_e, enc_load_e, enc_bias_e, enc_gain_e, enc_res_e, enc_other_e  the same in electrons for
*              device groups, whose squares add up to enc_e squared: TIA input device M1; TIA load and
*              cascodes M2-M4; bias cell transistors (through the TIA's filters, R1); gain stage
*              transistors; all resistors (RF, bias filters, gain loads; by difference, as ngspice lists
*              no resistor contribution); replica and select switches
.include spice/trim.spice

vdd vdd 0 {vdd}
* reference current into the bias cell, from vdd
Iibias vdd ibias 10u
xbias ibias vbp vcasp vcasn vbtail vdd 0 bias
* selects from the trim table through 1 kOhm
Vrf0 rf0_src 0 {vdd*trim_rf_sel0}
Rrf0 rf0_src rf_sel0 1k
Vrf1 rf1_src 0 {vdd*trim_rf_sel1}
Rrf1 rf1_src rf_sel1 1k
Vcf cf_src 0 {vdd*trim_cf_sel}
Rcf cf_src cf_sel 1k
* detector model: 0.5 pF and the event current (AC 1 A for .noise's input-referred figure)
Cdet in 0 0.5p
Idet in 0 dc 0 ac 1 pulse(0 90n 20n 0.1n 0.1n 1.7n 1)
xtia in out vref vbp vcasp vcasn rf_sel0 rf_sel1 cf_sel vdd 0 tia
* output common mode from the bench through 1 kOhm
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 1k
xgain out vref outp outn vcm vbtail vdd 0 gain
* both comparators' inputs (25 fF each) and 20 um of met1 to them
Ccmp_p outp 0 52f
Ccmp_n outn 0 52f

.control
* .noise from 10 kHz to 10 GHz on the default sparse solver (KLU breaks .noise); the last argument asks
* ngspice for each device's integrated contribution (vectors onoise_total.m.INSTANCE.DEVICE.MODEL)
noise v(outp,outn) Idet dec 20 1e4 1e10 10000
setplot noise2
let vn_out_v = onoise_total
* device groups: sums of squares of the integrated contributions
let p_m1 = 0
let p_m1 = p_m1 + onoise_total.m.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt^2
let p_load = 0
let p_load = p_load + onoise_total.m.xtia.xm2.msky130_fd_pr__nfet_01v8^2
let p_load = p_load + onoise_total.m.xtia.xm3.msky130_fd_pr__pfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xm4.msky130_fd_pr__pfet_01v8^2
let p_bias = 0
let p_bias = p_bias + onoise_total.m.xbias.xmn0.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn1.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn1b.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn1c.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn1d.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmp1.msky130_fd_pr__pfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn2.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn2b.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmp2a.msky130_fd_pr__pfet_01v8_lvt^2
let p_bias = p_bias + onoise_total.m.xbias.xmp2b.msky130_fd_pr__pfet_01v8_lvt^2
let p_bias = p_bias + onoise_total.m.xbias.xmp3.msky130_fd_pr__pfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn3a.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn3b.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn4.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn4b.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmp4.msky130_fd_pr__pfet_01v8^2
let p_gain = 0
let p_gain = p_gain + onoise_total.m.xgain.xmt.msky130_fd_pr__pfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmt2.msky130_fd_pr__pfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmpa.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmpb.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmsp.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmsn.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmxp.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmxn.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmsb.msky130_fd_pr__pfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmsd.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmct.msky130_fd_pr__pfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmca.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmcb.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmcm1.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmcm2.msky130_fd_pr__nfet_01v8^2
let p_other = 0
let p_other = p_other + onoise_total.m.xtia.xmsw1.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmsw0.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmip1.msky130_fd_pr__pfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmin1.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmip0.msky130_fd_pr__pfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmin0.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmswc.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xm1r.msky130_fd_pr__nfet_01v8_lvt^2
let p_other = p_other + onoise_total.m.xtia.xm2r.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xm3r.msky130_fd_pr__pfet_01v8_lvt^2
let p_other = p_other + onoise_total.m.xtia.xm4r.msky130_fd_pr__pfet_01v8^2
* resistors (RF, the bias filters, the gain stage's loads and CM sense, the bench's 1 kOhm sources)
* list no contribution of their own: what the MOS groups leave of the total
let p_mos = p_m1 + p_load + p_bias + p_gain + p_other
let p_res = onoise_total^2 - p_mos
let p_res = p_res * (p_res gt 0)
let vn_m1_v = sqrt(p_m1)
let vn_load_v = sqrt(p_load)
let vn_bias_v = sqrt(p_bias)
let vn_gain_v = sqrt(p_gain)
let vn_other_v = sqrt(p_other)
let vn_res_v = sqrt(p_res)
* 160 aC transient (devices are silent in transient), same circuit, same setting
save outp outn
tran 20p 60n
let vd = v(outp) - v(outn)
meas tran vd_base avg vd from=10n to=20n
meas tran vd_top max vd from=20n to=40n
let peak_mv = 1000 * (vd_top - vd_base)
let vn_out_mv = 1000 * noise2.vn_out_v
let mv_per_e = peak_mv / 1000
let enc_e = vn_out_mv / mv_per_e
let enc_m1_e = 1000 * noise2.vn_m1_v / mv_per_e
let enc_load_e = 1000 * noise2.vn_load_v / mv_per_e
let enc_bias_e = 1000 * noise2.vn_bias_v / mv_per_e
let enc_gain_e = 1000 * noise2.vn_gain_v / mv_per_e
let enc_other_e = 1000 * noise2.vn_other_v / mv_per_e
let enc_res_e = 1000 * noise2.vn_res_v / mv_per_e
print enc_e
print vn_out_mv
print peak_mv
print enc_m1_e
print enc_load_e
print enc_bias_e
print enc_gain_e
print enc_res_e
print enc_other_e
.endc
