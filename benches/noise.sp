huedisc noise: ENC of bias + tia + gain from .noise, the gain for 160 aC from a transient, and the rise budgets from .ac
* The front end with the channel's loads: the real bias cell fed 10 uA (no ideal bias source), the TIA at the trim table's
* setting for this corner, the gain stage loaded by the discriminator itself (R18): its clock held low
* through the kit buffer the channel uses, its threshold pins at vcm +- VTH/2 from the trim table
* through the followers' output impedance (0.7 kOhm), so each gain output sees both comparators' preamp
* inputs as in the channel.
* Detector model: 0.5 pF in parallel with the event current Idet (90 nA x 1.8 ns = 162 aC pulled out of in).
* Figures:
*   vn_out_mv  output noise of outp-outn, rms, integrated 10 kHz .. 10 GHz (.noise, default solver)
*   peak_mv    peak of outp-outn above its pre-event level for the 160 aC event (transient)
*   enc_e      vn_out_mv / (peak_mv / 1000 e-): output noise in electrons of signal
*   enc_m1_e, enc_load_e, enc_bias_e, enc_gain_e, enc_res_e, enc_other_e  the same in electrons for
*              device groups, whose squares add up to enc_e squared: TIA input device M1; TIA load,
*              cascodes and their boosters; bias cell transistors (through the TIA's filters, R1); gain
*              stage transistors; what the MOS groups leave (resistors, the DAC, the discriminator's
*              inputs and the bench's sources; ngspice lists no resistor contribution); replica, switches, timer
*   tia_rise_ns, tau_f_ns  the TIA's two closed-loop time constants, from its transimpedance
*              Z = v(out)/i(in) (.ac): their sum from the phase at 1 MHz, their product from the
*              frequency where the phase reaches -90 degrees; tia_q = sqrt(product)/sum, the Q of the
*              pole pair. Above 0.5 the poles are complex and both figures print 1/w0 = sqrt(product)
*   chain_tau_ns  the gain chain's output time constant with both comparators as load: the sum of its
*              poles, from the phase of (outp-outn)/(out-vref) at 10 MHz
*   chain_gain  (outp-outn)/(out-vref) at 10 kHz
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
* detector model: 0.5 pF and the event current (AC 1 A for .noise's input-referred figure and the .ac)
Cdet in 0 0.5p
Idet in 0 dc 0 ac 1 pulse(0 90n 20n 0.1n 0.1n 1.7n 1)
xtia in out vref vbp vcasp vcasn rf_sel0 rf_sel1 cf_sel vdd 0 tia
* the channel's other loads on in: the DAC in normal mode (trig and test_en low, so it is powered down
* and its buffer's gate is off in) and the wire from the pad (Cw_in of spice/huedisc.spice)
Iib_dac vdd ib_dac 90n
xdac 0 0 ib_dac in dump vdd 0 dac
Cw_in in 0 12f
* output common mode from the bench through 1 kOhm
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 1k
xgain out vref outp outn vcm vbtail vdd 0 gain
* the discriminator as load: 80 um of met1 to it, clock held low, thresholds from the trim table
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Vclk_src clk_src 0 0
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Vth1p th1p_src 0 {0.9 + trim_vth1/2}
Rth1p th1p_src vth1p 0.7k
Vth1n th1n_src 0 {0.9 - trim_vth1/2}
Rth1n th1n_src vth1n 0.7k
Vth2p th2p_src 0 {0.9 + trim_vth2/2}
Rth2p th2p_src vth2p 0.7k
Vth2n th2n_src 0 {0.9 - trim_vth2/2}
Rth2n th2n_src vth2n 0.7k
xdisc clk outp outn vth1p vth1n vth2p vth2n hit c1 c2 vdd 0 discriminator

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
let p_load = p_load + onoise_total.m.xtia.xm2.msky130_fd_pr__nfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xm3.msky130_fd_pr__pfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xm4.msky130_fd_pr__pfet_01v8^2
let p_load = p_load + onoise_total.m.xtia.xmqt.msky130_fd_pr__pfet_01v8^2
let p_load = p_load + onoise_total.m.xtia.xmqa.msky130_fd_pr__pfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xmqb.msky130_fd_pr__pfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xmqm1.msky130_fd_pr__nfet_03v3_nvt^2
let p_load = p_load + onoise_total.m.xtia.xmqm2.msky130_fd_pr__nfet_03v3_nvt^2
let p_load = p_load + onoise_total.m.xtia.xmqf.msky130_fd_pr__pfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xmqfs.msky130_fd_pr__pfet_01v8^2
let p_load = p_load + onoise_total.m.xtia.xmba.msky130_fd_pr__nfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xmbb.msky130_fd_pr__nfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xmbt.msky130_fd_pr__nfet_01v8^2
let p_load = p_load + onoise_total.m.xtia.xmbm1.msky130_fd_pr__pfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xmbm2.msky130_fd_pr__pfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xmbf.msky130_fd_pr__nfet_01v8_lvt^2
let p_load = p_load + onoise_total.m.xtia.xmbfs.msky130_fd_pr__nfet_01v8^2
let p_load = p_load + onoise_total.m.xtia.xmbsp.msky130_fd_pr__pfet_01v8^2
let p_load = p_load + onoise_total.m.xtia.xmbsn.msky130_fd_pr__nfet_01v8^2
let p_bias = 0
let p_bias = p_bias + onoise_total.m.xbias.xmra.msky130_fd_pr__pfet_01v8_lvt^2
let p_bias = p_bias + onoise_total.m.xbias.xmrb.msky130_fd_pr__pfet_01v8_lvt^2
let p_bias = p_bias + onoise_total.m.xbias.xmrna.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmrnb.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xms1.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xms2.msky130_fd_pr__pfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xms3.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn1a.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn1b.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn1c.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn1d.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmp1.msky130_fd_pr__pfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn0.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn2.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmn2b.msky130_fd_pr__nfet_01v8^2
let p_bias = p_bias + onoise_total.m.xbias.xmvr.msky130_fd_pr__nfet_01v8_lvt^2
let p_bias = p_bias + onoise_total.m.xbias.xmvn.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = 0
let p_gain = p_gain + onoise_total.m.xgain.xmt.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmpa.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmcn.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmpb.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmcp.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmvcb.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmkn.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmkp.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmblr.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmbls.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmbld.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmsp.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmsn.msky130_fd_pr__nfet_01v8^2
let p_gain = p_gain + onoise_total.m.xgain.xmfp.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmfn.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmbp.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmbn.msky130_fd_pr__pfet_01v8_lvt^2
let p_gain = p_gain + onoise_total.m.xgain.xmct.msky130_fd_pr__pfet_01v8_lvt^2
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
let p_other = p_other + onoise_total.m.xtia.xmtu.msky130_fd_pr__pfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmtip.msky130_fd_pr__pfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmtin.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmby1.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmby2.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmby3.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xmbyf.msky130_fd_pr__nfet_01v8^2
let p_other = p_other + onoise_total.m.xtia.xm1r.msky130_fd_pr__nfet_01v8_lvt^2
let p_other = p_other + onoise_total.m.xtia.xm2r.msky130_fd_pr__nfet_01v8_lvt^2
let p_other = p_other + onoise_total.m.xtia.xm3r.msky130_fd_pr__pfet_01v8_lvt^2
let p_other = p_other + onoise_total.m.xtia.xm4r.msky130_fd_pr__pfet_01v8^2
let p_mos = p_m1 + p_load + p_bias + p_gain + p_other
let p_res = onoise_total^2 - p_mos
let p_res = p_res * (p_res gt 0)
let vn_m1_v = sqrt(p_m1)
let vn_load_v = sqrt(p_load)
let vn_bias_v = sqrt(p_bias)
let vn_gain_v = sqrt(p_gain)
let vn_other_v = sqrt(p_other)
let vn_res_v = sqrt(p_res)

* rise budgets from the transimpedance and the chain's transfer
ac dec 40 1e4 1e10
let zph = ph(v(out))
let zre = real(v(out))
let zim = imag(v(out))
let hch = v(outp,outn)/v(out,vref)
let hre = real(hch)
let him = imag(hch)
meas ac z_re find zre at=1e6
meas ac z_im find zim at=1e6
meas ac f90 when zph=-1.5707963 cross=1
meas ac h_re find hre at=1e7
meas ac h_im find him at=1e7
meas ac chain_gain find hre at=1e4
let tsum = -atan(z_im/z_re)/(2*pi*1e6)
let tprod = 1/(2*pi*f90)^2
let disc = tsum^2 - 4*tprod
let tau_f_ns = 1e9*((tsum + sqrt(disc*(disc gt 0)))/2*(disc ge 0) + sqrt(tprod)*(disc lt 0))
let tia_rise_ns = 1e9*((tsum - sqrt(disc*(disc gt 0)))/2*(disc ge 0) + sqrt(tprod)*(disc lt 0))
let tia_q = sqrt(tprod)/tsum
let chain_tau_ns = 1e9*atan(-h_im/h_re)/(2*pi*1e7)
print tia_rise_ns
print tau_f_ns
print tia_q
print chain_tau_ns
print chain_gain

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
