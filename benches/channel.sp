huedisc channel, detector pass: the 64-slot pattern through the whole channel from the detector model
* The detector model (90 nA x 1.8 ns a event, in parallel with 0.5 pF) on `in`, test_en low, the
* self-test level low (the strobe runs and must inject nothing). benches/channel.py runs this deck and
* the test pass (benches/channel_test.sp) as two ngspice runs, because ngspice's d_cosim, which holds
* the self-test sequencer there, runs one transient a process.
* The run starts from a supply ramp (0 to vdd from 1 ns to 21 ns), so no operating point is assumed.
* Settle time: compared slots start at 800 ns (build/stim/pattern64.inc). Basis (bias, tia, gain and
*   the discriminator from this supply ramp, every corner, schematic): the TIA's start-up timer holds
*   its bias-gate filters bypassed and RF shorted until 0.21 us (ff_cold) to 0.42 us (ss_hot) after
*   the ramp, so `in` and the filtered gates follow the bias tree at once; the bypass's release leaves
*   outp - outn within 1.5 mV of its level by 0.5 us and within 1.0 mV by 0.8 us, decaying with the vbp
*   filter's pole. The discriminator's `prev` settles within that. The first 8 compared slots are
*   empty guard slots, and so are the last 6, so any slow settling or stray hit counts as a mismatch.
* Writes hit_detector.txt for the slot check and prints power_mw (IP supply only, over the compared
* slots).
.param det=1
.param vth1_v={trim_vth1} vth2_v={trim_vth2}
Vten_src ten_src 0 0
.include spice/trim.spice
.include spice/huedisc.spice
.include build/stim/pattern64.inc
.include benches/rig.inc

.control
set wr_singlescale
set wr_vecnames
save v(hit) v(vdd) i(vdd_ip)
tran 20p $&tstop
wrdata hit_detector.txt v(hit)
meas tran i_ip avg i(vdd_ip) from=$&tfirst to=$&twend
meas tran v_ip avg v(vdd) from=$&tfirst to=$&twend
let power_mw = -1000 * i_ip * v_ip
print power_mw
.endc
.end
