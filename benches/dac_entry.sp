huedisc dac_entry: the DAC's charge in windows from 0.25 to 6 us after test_en rises
* The channel's front end as in the dac bench (bias, tia, gain loaded by the discriminator with its clock
* held low, the trim table's selects and thresholds, the wire estimates), with the DAC powered down by
* test_en low from the supply ramp, as in normal mode. test_en rises through a kit buffer at t_en = 1 us,
* after the front end has settled (startup bench, 0.13-0.68 us): cdet joins in from where it was parked on
* dump, the mirror, vl and the buffer start, and the TIA settles the step. The tester's strobe then opens
* one 1.8 ns window at each delay 0.25, 0.5, 1, 1.5, 2, 3, 4, 5.12 and 6 us after t_en, the self-test
* level being high from t_en + 0.1 us. 5.12 us is the self-test sequencer's wait after raising test_en
* (1024 cycles). benches/dac_entry.py takes each window's charge against the current at rest before it.
* Steps of at most 0.2 ns, 5 ps at the window edges: at tt the settled charge read 162.62 aC against
* 162.63 aC at a 50 ps step, and 162.4 aC in the dac bench.
.include spice/trim.spice

.param t_strobe=1.8n
.param t_en=1000n
.csparam ten={t_en}
.param vcm_v=0.9 rsrc=4.5k

Vdd_ip vdd 0 PWL(0 0 1n 0 21n {vdd})
Vdd_tb vtb 0 PWL(0 0 1n 0 21n {vdd})
Iibias vtb ibias PWL(0 0 1n 0 21n 10u)
Iib_dac vtb ib_dac PWL(0 0 1n 0 21n 90n)

* The front end and its load (benches/dac_rig.inc).
.include benches/dac_rig.inc

* The DAC into in through the meter, on the IP supply as on the chip.
Vinj inj in 0
xdac trig test_en ib_dac inj dump vdd 0 dac

* Charge meter: the meter's current integrated on CQ, bled by RQ so the DC current at rest stays at
* a fraction of a volt (benches/dac_entry.py holds the same CQ and RQ). The node voltage is smooth where
* the metered current rings from one time step to the next, so the charge between two instants
* reads from it directly: q = CQ (v1 - v0) + (1/RQ) times the integral of v.
Fq 0 qint Vinj 1
CQ qint 0 10f
RQ qint 0 10meg

* test_en: low from the ramp, high from t_en, through a kit buffer
Vten_src ten_src 0 PWL(0 0 {t_en} 0 {t_en+0.1n} {vdd})
xbten ten_src 0 0 vtb vtb test_en sky130_fd_sc_hd__buf_2

* the tester's strobe, one window at each delay, and the time grid (build/stim/dac_entry.inc, written
* by benches/entry_stim.py); the self-test level high from t_en + 0.1 us
.include build/stim/dac_entry.inc
Vlvl level_src 0 PWL(0 0 {t_en+100n} 0 {t_en+100.1n} {vdd})
xbstr strobe_src 0 0 vtb vtb strobe sky130_fd_sc_hd__buf_2
xblvl level_src 0 0 vtb vtb level sky130_fd_sc_hd__buf_2
xtrig level strobe 0 0 vdd vdd trig sky130_fd_sc_hd__and2_1

.control
set wr_singlescale
set wr_vecnames
let tstartv = ten - 100n
let tstopv = ten + 6u + 40n
set tstart = "$&tstartv"
set tstop = "$&tstopv"
save v(qint) v(in) v(dump) v(trig) v(test_en) v(out)
tran 50p $tstop $tstart 0.2n
wrdata entry.txt v(qint) v(in) v(dump) v(trig) v(test_en) v(out)
echo dac_entry_runs_done
.endc
.end
