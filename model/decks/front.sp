* Front end of the model bench (front_circuit.sp) with the discriminator's clock held low through
* 1 kOhm: op, .noise, .ac and one event.
.include front_circuit.sp
Rclk clk 0 1k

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
