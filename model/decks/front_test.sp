* Front end of the model bench in production test: test_en high, the bench's detector removed (the
* DAC's own 0.5 pF is on in), and one DAC event through the channel's strobe gate.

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

* The strobe's 1.8 ns window opens at its pin at t_event (0.2 ns after its slot's rising edge, 100 ps
* edges), and the level is high over the slot through a kit buffer; both go into the channel's AND
* gate, as in benches/rig.inc, so the DAC's event carries the gate's delay and edges.
.param t_event=10n
Vstrobe strobe 0 pwl(0 0 {t_event-0.05n} 0 {t_event+0.05n} {vdd} {t_event+1.75n} {vdd} {t_event+1.85n} 0)
Vlevel level_src 0 pwl(0 0 {t_event-2.75n} 0 {t_event-2.65n} {vdd} {t_event+2.25n} {vdd} {t_event+2.35n} 0)
xblvl level_src 0 0 vdd vdd level sky130_fd_sc_hd__buf_2
xtrig level strobe 0 0 vdd vdd trig sky130_fd_sc_hd__and2_1
Cw_trig trig 0 2f

* The AC source only names the input of .noise; it carries no current and loads nothing.
Iref in 0 dc 0 ac 1
xtia in out vref vbp vcasp vcasn rf_sel0 rf_sel1 cf_sel vdd 0 tia
Iib_dac vdd ib_dac 90n
xdac trig vdd ib_dac in dump vdd 0 dac
Cw_in in 0 12f

* gain stage, common mode through 1 kOhm
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 1k
xgain out vref outp outn vcm vbtail vdd 0 gain

* discriminator with its clock held low, at the test pair
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Rclk clk 0 1k
Vth1p th1p_src 0 {0.9 + trim_vth1_test/2}
Rth1p th1p_src vth1p 0.7k
Vth1n th1n_src 0 {0.9 - trim_vth1_test/2}
Rth1n th1n_src vth1n 0.7k
Vth2p th2p_src 0 {0.9 + trim_vth2_test/2}
Rth2p th2p_src vth2p 0.7k
Vth2n th2n_src 0 {0.9 - trim_vth2_test/2}
Rth2n th2n_src vth2n 0.7k
xdisc clk outp outn vth1p vth1n vth2p vth2n hit c1 c2 vdd 0 discriminator

.control
set wr_singlescale
set wr_vecnames
echo "stored_vth1_test = $&trim_vth1_test_cs"
echo "stored_vth2_test = $&trim_vth2_test_cs"
op
echo "op_done"

* output noise with the DAC's buffer running and the strobe low
noise v(outp,outn) Iref dec 50 1e4 1e10
setplot noise1
let sv = onoise_spectrum
wrdata test_noise.txt sv
echo "noise_done"

* one DAC event from the operating point, 80 ns of tail
tran 10p 90n
let vd = v(outp) - v(outn)
wrdata test_tran.txt vd
echo "tran_done"
.endc
.end
