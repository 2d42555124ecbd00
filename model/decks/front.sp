* Front end of the model bench with the channel's loads, as in benches/noise.sp; the top deck gives
* the corner's header, the netlist and spice/trim.spice.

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

* The clock is held low through 1 kOhm because a command bench gets no kit cells; the extracted
* discriminator brings its own.
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Rclk clk 0 1k
Vth1p th1p_src 0 {0.9 + trim_vth1/2}
Rth1p th1p_src vth1p 0.7k
Vth1n th1n_src 0 {0.9 - trim_vth1/2}
Rth1n th1n_src vth1n 0.7k
Vth2p th2p_src 0 {0.9 + trim_vth2/2}
Rth2p th2p_src vth2p 0.7k
Vth2n th2n_src 0 {0.9 - trim_vth2/2}
Rth2n th2n_src vth2n 0.7k
xdisc clk outp outn vth1p vth1n vth2p vth2n hit c1 c2 vdd 0 discriminator

* no .save: with one, ngspice's .noise on this circuit stops without data
.control
set wr_singlescale
set wr_vecnames
echo "stored_vth1 = $&trim_vth1_cs"
echo "stored_vth2 = $&trim_vth2_cs"
op
let op_vd = v(outp) - v(outn)
print op_vd
echo "op_done"

* output noise density of outp - outn, 10 kHz to 10 GHz, default solver (KLU breaks .noise)
noise v(outp,outn) Idet dec 50 1e4 1e10
setplot noise1
let sv = onoise_spectrum
wrdata front_noise.txt sv
echo "noise_done"

* transimpedance on the inverse transform's grid (2.5 MHz steps to 10 GHz) and at 1 kHz
ac lin 4000 2.5e6 10e9
let zt_re = real(v(out) - v(vref))
let zt_im = imag(v(out) - v(vref))
let ag_re = real((v(outp) - v(outn))/(v(out) - v(vref)))
let ag_im = imag((v(outp) - v(outn))/(v(out) - v(vref)))
wrdata front_ac.txt zt_re zt_im ag_re ag_im
ac lin 1 1e3 1e3
let zt_re = real(v(out) - v(vref))
let zt_im = imag(v(out) - v(vref))
let ag_re = real((v(outp) - v(outn))/(v(out) - v(vref)))
let ag_im = imag((v(outp) - v(outn))/(v(out) - v(vref)))
wrdata front_dc.txt zt_re zt_im ag_re ag_im
echo "ac_done"

* one event from the operating point
tran 10p 55n
let vd = v(outp) - v(outn)
wrdata front_tran.txt vd
echo "tran_done"

* the transimpedance at -20, 27 and 85 C on this corner's process and supply, for the peak's drift
foreach tc -20 27 85
  option temp=$tc
  ac lin 4000 2.5e6 10e9
  let zt_re = real(v(out) - v(vref))
  let zt_im = imag(v(out) - v(vref))
  let ag_re = real((v(outp) - v(outn))/(v(out) - v(vref)))
  let ag_im = imag((v(outp) - v(outn))/(v(out) - v(vref)))
  wrdata drift_ac_$tc zt_re zt_im ag_re ag_im
  ac lin 1 1e3 1e3
  let zt_re = real(v(out) - v(vref))
  let zt_im = imag(v(out) - v(vref))
  let ag_re = real((v(outp) - v(outn))/(v(out) - v(vref)))
  let ag_im = imag((v(outp) - v(outn))/(v(out) - v(vref)))
  wrdata drift_dc_$tc zt_re zt_im ag_re ag_im
end
echo "drift_done"
.endc
.end
