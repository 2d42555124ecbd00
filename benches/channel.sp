huedisc channel: the 64-slot pattern through the whole channel, from the detector model, then from the DAC
* Pass 1 (det = 1): the detector model (90 nA x 1.8 ns a event, in parallel with 0.5 pF) on `in`,
*   test_en low, the self-test level low (the strobe runs and must inject nothing).
* Pass 2 (det = 0, alterparam): the bench detector removed, test_en high (the DAC connects its own
*   0.5 pF detector model), the same pattern from the self-test level ANDed on chip with the strobe.
* Each pass starts from a supply ramp (0 to vdd from 1 ns to 21 ns), so no operating point is assumed.
* Settle time: compared slots start at 800 ns (build/stim/pattern64.inc). Basis (bias, tia, gain and
*   the discriminator from this supply ramp, every corner, schematic): the TIA's start-up timer holds
*   its bias-gate filters bypassed and RF shorted until 0.21 us (ff_cold) to 0.42 us (ss_hot) after
*   the ramp, so `in` and the filtered gates follow the bias tree at once; the bypass's release leaves
*   outp - outn within 1.5 mV of its level by 0.5 us and within 1.0 mV by 0.8 us, decaying with the vbp
*   filter's pole. The discriminator's `prev` settles within that. The DAC pass also needs the DAC's
*   own start-up within 0.8 us. The first 8 compared slots are empty guard slots, and so are the
*   last 6, so any slow settling or stray hit counts as a mismatch.
* Figures: power_mw (pass 1, IP supply only, over the compared slots), and, from the post script
*   benches/channel_check.py, mismatches_detector, mismatches_dac and mismatches (their sum): slots
*   whose hit, read 4.5 ns into the slot, differs from the injected bit one slot earlier (latency 1
*   at this phase: events start 0.2 ns after their slot's rising clock edge).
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
alterparam det=0
reset
save v(hit) v(vdd) i(vdd_ip)
* The DAC pass needs a 10 ps step: at 20 ps the steering switches' edges lose charge, and at ff_cold
* a DAC event reached half its height (65 against 117 mV above the level).
tran 10p $&tstop
wrdata hit_dac.txt v(hit)
meas tran i_ip_dac avg i(vdd_ip) from=$&tfirst to=$&twend
meas tran v_ip_dac avg v(vdd) from=$&tfirst to=$&twend
let power_test_mw = -1000 * i_ip_dac * v_ip_dac
print power_test_mw
.endc
.end
