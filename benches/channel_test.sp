huedisc channel, test pass: the self-test sequencer runs the channel from its DAC, no detector attached
* The sequencer (rtl/selftest.sv, compiled with its d_cosim wrapper rtl/selftest_cosim.sv: frames of 64
* injection and 16 dark slots, latency 1) drives test_en and the self-test level through the bench's
* kit buffers; the channel ANDs the level with the tester's 1.8 ns strobe. The bench's detector is
* removed (det = 0); test_en connects the DAC's own 0.5 pF detector model. The thresholds are the
* trim table's test pair, which the tester applies. The sequencer takes the channel's clk and hit and
* shifts its counts out on sout once done rises.
* The run starts from a supply ramp. test_en rises at 105 ns and the sequencer waits 1024 cycles before
* its first injection slot, so the DAC enters test mode as in the dac_entry bench; compared slots start
* 8 slots before the frame (build/stim/test_pass.inc).
* Steps of at most 0.2 ns, 10 ps over the compared slots (the grid source): a 20 ps step loses charge at
* the steering switches' edges, and at ff_cold a DAC event reached half its height.
* Writes test_pass.txt (hit, level, sout, done) for the slot check and prints power_test_mw.
.param det=0
.param vth1_v={trim_vth1_test} vth2_v={trim_vth2_test}
.include spice/trim.spice
.include spice/huedisc.spice
.include build/stim/test_pass.inc
.include benches/rig.inc

* the sequencer: inputs and outputs through bridges at vdd/2, with 1 ps input and 10 ps output delays
aseq_in [clk rst_src start_src hit shift_src] [d_clk d_rst d_start d_hit d_shift] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aseq [d_shift d_hit d_start d_rst d_clk] [d_done d_sout d_level d_test_en] seq
.model seq d_cosim simulation="ivlng" sim_args=["selftest_cosim"] delay=10p
aseq_out [d_test_en d_level d_sout d_done] [ten_src level_src sout done] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Rsout sout 0 100k
Rdone done 0 100k

.control
set wr_singlescale
set wr_vecnames
save v(hit) v(level) v(sout) v(done) v(vdd) i(vdd_ip)
tran 20p $&tstop 0 0.2n
wrdata test_pass.txt v(hit) v(level) v(sout) v(done)
meas tran i_ip avg i(vdd_ip) from=$&tfirst to=$&twend
meas tran v_ip avg v(vdd) from=$&tfirst to=$&twend
let power_test_mw = -1000 * i_ip * v_ip
print power_test_mw
.endc
.end
