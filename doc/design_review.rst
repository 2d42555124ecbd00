Design review
=============

Each finding of the design reviews, the case that failed, how serious it was, the fix, and the bench,
test or record that covers it, with its result now. Figures name their bench, corner and netlist
(schematic, or extracted for the drawn discriminator). Figures marked CI come from the signoff table of
the CI run on this design (README, Results).

Review of the plan (R1-R12)
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 16 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - R1
     - a load gate taken from a bias diode carries 15-30 times its noise power into the TIA: ENC up to
       230 e- at ss_hot, 420 e- straight off the 10 uA reference
     - serious
     - RC filters (kit poly and MIM) on the TIA's load and cascode gates; the real bias cell in the noise
       bench, no ideal bias source; bias tree at most 15 e-
     - ``noise`` (enc row, ``enc_bias_e``)
     - bias tree 14.9-18.2 e- of 128.0-160.5 e- over the corners (noise, schematic), over its 15 e- line since the fifth cut's booster references copy Iref (MRNA of the constant-gm reference gives most of it; pending ``bias_noise``); the 300 ns filter poles stay, and a start-up timer bypasses them for 0.21-0.42 us after the supply ramp
   * - R2
     - 0.7 MOhm of res_high_po is about 700 um of poly; a lumped model hides its distributed capacitance,
       so silicon rings and undershoots where simulation shows a clean exponential
     - moderate
     - RF as at least 8 series kit segments, body terminals stated; undershoot at most 5%
     - ``pulse`` (``undershoot_pct``, ``width_vth1_ns``)
     - RF is 13 series res_high_po segments of 53 um, 7 bodies on ``out`` and 6 on ``vss``; undershoot 0.1-1.2% (pulse, schematic)
   * - R3
     - tau_F = RF CF spreads about 2:1 over the corners, and nothing set rf_sel and cf_sel
     - serious
     - trim per die at test, held over supply and temperature: ``spice/trim.spice`` maps ``trim_proc`` to
       rf_sel, cf_sel, VTH1 and VTH2 for every bench
     - ``pulse`` at every corner, ``function``; the model's ``error_rate`` at every corner
     - one ladder of eight rf_sel and cf_sel codes with tau_F steps of 1.01-1.13x; tau_F 4.02-6.04 ns after trim (the trim table's ladder), and a fast die with high passives takes its own code; ``function`` at every corner in both passes (channel, schematic front end) and at the crossings (``signoff/crossings.toml``); error rate 6.18 / 7.09 / 6.18 / 10.95% at tt / ss_hot / ss_cold / ff_cold (model): the fast die misses (pending ``error_rate``, finding P2)
   * - R4
     - the thresholds' common mode was not tied to the gain stage's output common mode, which runs
       0.75-1.06 V over the corners and scales VTH by -40 to +50%
     - serious
     - CMFB holds the output common mode at ``vcm``; thresholds are vcm +- VTH/2
     - ``stability`` (CMFB loop); ``offset`` and ``decision`` at vcm
     - CMFB on its own sinks beside the loads, phase margin 64 deg at tt (stability, schematic); offset and decision at vcm = 0.9 V
   * - R5
     - a minimum switch driven rail to rail moves 0.36-0.6 fC an edge against 162 aC, and the window's
       edges are not symmetric
     - serious
     - one symmetric driver makes both edges from ``trig``; at most 10 aC an edge; charge integrated from
       1 ns before the window to 5 tau_F after
     - ``dac`` (``charge_ac``, ``edge_ac``); ``pulse`` (``dac_peak_ratio``)
     - one NAND of ``trig`` and ``test_en`` drives both switches; the drive breaks before it makes; charge 154.1-168.8 aC over the corners (dac, schematic); edge_ac 6.6-118.7 aC while the current runs, above the 10 aC aim except at ss_cold (pending ``dac_edge_charge``)
   * - R6
     - one comparator's regeneration moves the shared gain-stage outputs 10-40 mV differential while the
       other still decides
     - moderate
     - a cascoded preamp ahead of each StrongARM, thresholds through the signal's source impedance; at
       most 2 mV
     - ``pulse`` (``kick_mv``), ``decision`` (``kick_mv``)
     - kick 0.31-0.56 mV (pulse, idle edges) and 0.24-0.73 mV with comparator 1 flipping (decision, extracted), within the 2 mV aim at every corner
   * - R7
     - without a detector ``in`` carries 0.25-0.3 pF instead of 0.8 pF, so a DAC pass with the detector
       attached certifies a set-up production never has
     - serious
     - ``cdet``, a 0.5 pF MIM in ``dac`` switched onto ``in`` by ``test_en``; the channel's DAC pass runs
       with the bench detector removed
     - ``channel`` (``mismatches_dac``)
     - the channel's DAC pass: 0 slots at every corner (channel at a 10 ps step); the test pairs sit 19.2 mV or more inside the DAC pass's windows (pulse). With test_en low the DAC is powered down and puts about 7 fF on ``in``
   * - R8
     - the loop crossover rises 2-4 times without the detector; the replica and the CMFB are loops too
     - moderate
     - every loop in the stability bench, every setting, with and without the detector
     - ``stability`` (``pm_deg``)
     - every loop with and without the detector, the DAC's loops in test mode (they are open with the DAC powered down): worst 53.1-56.9 deg over the corners (stability, schematic and extracted)
   * - R9
     - the gain stage as first sketched could not reach 100 mV at ss_hot, nor keep headroom at ss_cold
     - serious
     - pfet_01v8_lvt input pair; the peak budget written per corner; res low with cap high as a recorded
       run
     - ``pulse`` and ``noise`` at every corner; ``make record-peak``
     - peak 187.6-279.2 mV over the corners (pulse, schematic front end); res low with cap high 163.2 / 158.1 / 214.3 mV at ss_hot / ss_cold / ff_cold (benches/rescap.sh, schematic; doc/records), over the 115 mV aim at every corner
   * - R10
     - the counting rule could pass on nothing and file noise hits as dark counts
     - serious
     - pattern files declare their event count and checksum; readers fail on zero events, a mismatch or a
       bad line; stated settle time and guard slots
     - ``tests/test_pattern.py``, ``tests/test_channel.py``, ``tests/test_counting.py`` (windows of L and L+1, every phase of the sweep, the phase crossing a slot edge, garbled input); ``channel`` guard slots; the sequencer's counts against the slot check (``selftest_counts``)
     - tests pass (make test); 78 compared slots in the detector pass after an 800 ns settle, 90 in the test pass (8 guard slots, the 64-slot LFSR frame, 2 tail and 16 dark slots); the counting rule is one module for the model, the logic bench and the channel check
   * - R11
     - the DAC mirror at 90 nA in weak inversion: sigma 5%, 16% at 3 sigma
     - serious
     - mirror in strong inversion (long L, Vov at least 0.2 V)
     - ``make record-charge`` (30 mismatch samples at tt)
     - mirror sigma 1.03% (0.63/40, 30 samples, tt); charge 144.4-173.1 aC over 30 mismatch samples at tt, 30 of 30 within the row (make record-charge, schematic DAC and front end, the drawn discriminator as load, clock held)
   * - R12
     - decision time held only at ss_cold and 10 mV; an unresolved StrongARM leaves the old value in the
       SR latch
     - moderate
     - aim at most 1.5 ns at every corner; every corner and 1 mV by a recorded run
     - ``decision`` (row at ss_cold); ``make record-decision``
     - 1.27 ns at ss_cold (decision, extracted); 1.04 / 1.45 / 0.76 ns at tt / ss_hot / ff_cold, and 1.11-1.32 ns at the crossings on the fourth cut (decision, extracted; doc/records); the 1 mV case decides at every corner, 2.04 ns at ss_cold

Review of the first cut (R13-R25)
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 16 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - R13
     - the amplifiers' own poles shaped the pulse: peak 6.5 ns after the event at tt, 7.2 ns at ss_hot, so
       the sampled windows were one noise sigma wide at tt and empty at ss (function 32 and 33 slots)
     - critical
     - a constant-gm core near 2 mA with gain-boosted cascodes, a cascoded gain stage with a small pair, followers into the comparators, tau_F 4-5 ns; thresholds placed on the pulse sampled at the comparators' lag, measured at each corner (0.30-0.46 ns before the edge)
     - ``pulse`` (``t_peak_ns``, ``vth1_margin_mv``, ``vth2_margin_mv``); ``function``
     - t_peak 4.35 ns at ff_cold, 4.97 at ss_cold, 4.95 at tt and 5.57 at ss_hot (pulse, schematic front end; pending ``pulse_speed``); threshold margins at least 14.5 mV for the detector pass at every corner (ss_hot, VTH2); ``function`` met at every corner in both passes (channel)
   * - R14
     - the peak moved 1.49 times from ss_cold to ss_hot (97.0 against 144.8 mV), more than one threshold
       pair can follow
     - critical
     - a constant-gm reference sets the gain stage's tail and the TIA core; no cross-coupled load; its start-up has its own circuit
     - ``pulse`` (peak at ss_hot within 15% of ss_cold); ``startup``
     - ss_hot against ss_cold 1.08 (186.9 against 173.6 mV; pulse), within 15%; drift terms at ss_hot against ss_cold: chain gain 1.09 (16.90 against 15.45) and TIA 1/omega0 1.14 (3.43 against 3.02 ns; noise, schematic); start-up 0.26-0.64 us after a 20 ns supply ramp (startup)
   * - R15
     - the DAC's charge ran 81-257 aC over 30 mismatch samples at tt, 10 of 30 within the row
     - serious
     - the steering pair switches the cascoded mirror straight into ``inj`` or ``dump``; no keep-alive
     - ``make record-charge``; ``dac`` at every corner
     - see R11; with break-before-make drive the charge follows the dump buffer's offset at 2.5-3.1 aC per mV (13.2 before)
   * - R16
     - the DAC's mirror loop and a constant-gm reference were outside the stability row
     - moderate
     - the stability bench takes the DAC's loops and the constant-gm loop; a start-up bench with a fast and
       a slow supply ramp
     - ``stability`` (``pm_deg``, ``cgm_loop_gain``); ``startup`` (``t_settle_us``)
     - DAC mirror 70.3-76.4 deg and dump buffer 79.0-80.4 deg over the corners (stability, test mode); constant-gm loop gain 0.43; start-up in the startup bench
   * - R17
     - drawing the comparator alone would leave the shared inputs, both clock branches and the register's
       wiring as estimates
     - serious
     - ``discriminator`` drawn as one block and listed in place of ``comparator``; its own configuration of
       kind analog
     - ``signoff/discriminator.toml`` (DRC, LVS, offset on the extraction); ``offset``, ``decision``,
       ``channel`` on the extraction
     - DRC clean in Magic and KLayout, LVS matched, offset sigma 2.72 mV on the extraction (``signoff run signoff/discriminator.toml``); every transistor bench of ``huedisc`` simulates the extraction
   * - R18
     - noise, stability and dac loaded each gain output with 52 fF where the comparators present about
       160 fF a pin, two a side
     - moderate
     - every bench loads the gain stage with the discriminator itself
     - ``noise``, ``stability``, ``dac``
     - the noise, stability and dac benches instantiate the discriminator, clock held low, thresholds through 0.7 kOhm; the noise bench also holds the DAC (which, running, had raised the ENC to 318 e- at ss_hot) and the wire on ``in``
   * - R19
     - with a fast shape (b 0.55-0.6) and CF_eff near 12 fF a gain of 10-12 gives 80-100 mV, near the row
     - serious
     - G about 12.6-13.6 with CF_eff from a 2 um MIM; the followers free RL for gain
     - ``pulse`` (``peak_mv``) at every corner; ``make record-peak``
     - peak 187.6-279.2 mV (pulse), over the 115 mV aim at every corner; chain gain 15.7-17.9 (noise, schematic)
   * - R20
     - a 1.0 ns TIA rise is out of reach at 1.5 mA with 0.45 pF on ``out``
     - serious
     - core near 2.1 mA from the constant-gm reference; a small gain-stage pair
     - ``noise`` (``tia_rise_ns``); ``pulse`` (``t_peak_ns``)
     - closed-loop 1/omega0 2.52-3.43 ns (noise, schematic), over the 1.5 ns rise budget (pending ``pulse_speed``)
   * - R21
     - a resistor-loaded stage cannot drive both comparators at 0.6 ns with a gain of 10
     - serious
     - PMOS lvt source followers at 0.15-0.2 mA, 0.7 kOhm out
     - ``noise`` (``chain_tau_ns``); ``pulse``; power
     - chain output tau 0.64-1.01 ns (noise, schematic), over 0.6 ns (pending ``pulse_speed``); power 7.18 mW at tt (channel)
   * - R22
     - dump held at the replica's vref leaves the DAC's charge to the replica's 4-5 mV mismatch
     - serious
     - a five-transistor buffer from ``in`` holds ``dump``, its PMOS pair's body on the tail
     - ``make record-charge``; ``stability`` (the buffer's loop)
     - buffer offset sigma 2.11 mV against 1.5 (pending ``dac_buffer_offset``), now 2.5-3.1 aC per mV of charge; tying ``dump`` to vref instead moved the charge by under 5 aC on nominal devices, so that slip is not planted as a fault
   * - R23
     - one RF step moved tau_F 1.45 times, so the 4-5 ns window could not be trimmed into
     - serious
     - rf_sel and cf_sel as one table of eight codes, RF's capacitance counted; 1 um select switches
     - the trim table's basis; ``pulse`` at every corner
     - tau_F steps 1.01-1.13x at every corner (the trim table's ladder, fifth cut); the fast die takes code 3, 4.02 ns at ff_cold, in the window, while tt (code 3, 5.76 ns) and ss (code 0, 5.75-6.04 ns) lie over it (pending ``tau_f_window``)
   * - R24
     - the constant-gm loop is positive feedback with no crossover, so it has no phase margin to print
     - minor
     - its loop gain shown below 0.8 at every frequency and corner, and its start-up
     - ``stability`` (``cgm_loop_gain``); ``startup``
     - cgm_loop_gain 0.425-0.432 over the corners (stability)
   * - R25
     - constant gm in the gain stage alone leaves the TIA core's drift, and a CMFB on the tail undoes it
     - minor
     - the TIA core from the same reference; the CMFB acts on sinks beside the loads, not on the tail
     - ``pulse`` (peak at ss_hot against ss_cold)
     - see R14

Second review of the plan (cases 1-3)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 16 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - 1
     - the self-test's slot-long level would drive the DAC's window: 450 aC instead of 160, and one 10 ns
       pulse for two adjacent events
     - serious
     - the channel takes a 1.8 ns ``strobe``; one kit and2 makes ``trig`` = ``inj_level`` AND ``strobe``
     - ``dac``; ``channel`` (DAC pass, a slot-long level across adjacent events)
     - the dac bench and the channel's DAC pass run through the gate; charge within the row at every corner
   * - 2
     - a model that re-places the thresholds at each corner hides their drift over temperature
     - serious
     - thresholds placed at room temperature per process, stored in the trim table and held; the error
       rate at every corner with the stored values
     - the model's ``error_rate`` at every corner with the stored pairs; ``tests/test_errormodel.py`` (stored thresholds lose to re-placed ones when the gain drifts); ``function``
     - the model places each pair at 27 C and 1.80 V (``make thresholds``) and every corner uses the stored pair; the drift shows at the fast die, whose peak falls 30% from -20 to 85 C at 1.71 V (finding P2)
   * - 3
     - only the comparator would be drawn, not the discriminator
     - serious
     - the discriminator drawn from two comparators and the kit cells, with all their wiring
     - ``signoff/discriminator.toml``; ``offset``, ``decision``, ``channel`` on the extraction
     - drawn and extracted (R17); offset sigma 2.72 and 3.39 mV for comparators 1 and 2 (offset, extracted)

Findings of the model, the self-test logic and the flow (P1-P8)
----------------------------------------------------------------

The error model, the sequencer in the channel and the flow were run at the signoff corners. These
findings come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 16 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - P1
     - the slow die's pair placed by the model on the detector's event (VTH2 134.6 mV) lay 11.8 mV below the DAC pass's VTH2 window at ss_hot, and the channel's DAC pass miscounted 6 slots there; a test pair placed with the test mode's noise (144.2 mV) still missed by 2.2 mV and miscounted 3 slots (channel, ss_hot)
     - serious
     - the tester applies a test pair of its own, placed at 27 C on the DAC's transistor event at the strobe's phase, each threshold in the middle of its noiseless window (ss 68.0 / 161.5 mV)
     - ``function`` (both passes, every corner); ``pulse`` margins of the DAC pass against the test pair
     - ``function`` met at every corner in both passes, and the sequencer's counts equal the slot check's (channel); the test pairs lie at least 27.8 mV inside the DAC pass's windows (ss_hot, VTH1) and the stored pairs at least 14.5 mV inside the detector's (ss_hot, VTH2; pulse); the fast die's test pair lies 14.7 mV inside the DAC pass's VTH2 window at ff, 85 C, 1.71 V (pulse, read at ff_cold's lag)
   * - P2
     - the fast die's error rate is 12.31% at ff_cold and 10.37% at ff 27 C; its peak falls from 241 to 121 mV from -20 to 85 C at 1.89 V (model)
     - serious
     - the fifth cut's front end halved the fast die's drift (gain_drift_pct 47.3 against 99.2); trim codes tried with both pairs placed again give 9.38-13.28% at ff_cold (model), and a pair placed at 27 C can't follow that drift
     - ``error_rate`` (pending, with the attempts); ``gain_drift_pct``
     - unmet at ff_cold (11.41%); met at tt, ss_hot and ss_cold; the peak's drift over temperature is 4.4% (ss), 12.2% (tt) and 37.2% (ff) against the 15% aim (model)
   * - P3
     - the sequencer's setup slack at the slow Liberty view was -1.244 ns (16-bit compares feeding the next state and every counter's enable, hit through a half-cycle path into the counters)
     - serious
     - registered phase-end flags, hit stored on the edge that ends its slot and counted one edge later, latency held one-hot, the level formed a slot ahead
     - ``flow`` (setup_slack, hold_slack, route_violations)
     - setup +0.262 ns at the slow view and +1.385 ns at the fast one, hold +0.153 ns, no violation, 1272 cells (flow, CI); the logic bench's 21 tests and the reset test pass (logic, CI)
   * - P4
     - ngspice's d_cosim keeps one Icarus run a process: a second transient (the channel bench's second pass) hung or froze the sequencer
     - moderate
     - the channel bench runs its two passes as two ngspice processes (``benches/channel.py``)
     - ``channel``
     - both passes at every corner (channel, CI)
   * - P5
     - in test mode the DAC's dump buffer doubles the output noise (52 against 27 mV rms at ss_hot, model), so the test pass's own error rate with random noise is 13-22%
     - moderate
     - none in this cut; the noiseless channel bench and the window-middle test pair make the function rows, and the figure is printed (``error_rate_test_pct``)
     - ``model``
     - 17.0 / 20.9 / 11.4 / 17.0% at tt / ss_hot / ss_cold / ff_cold (model)
   * - P6
     - fast die, 85 C, 1.71 V: 7 of 21 events missed; high passives double-counted
     - critical
     - TIA boosters kept saturated, gain-stage cascode resized, RF 53 um; high-passive fast die: code 0, own pair
     - ``function_fast_hot_low`` (crossings)
     - 0 slots at both crossings (channel)
   * - P7
     - ss_hot, events 0.2 ns after the clk pin: pile-up tails counted again
     - serious
     - clock at the pin; each VTH2 held where early events count right (slow die 187.0 mV)
     - ``function_early``
     - 0 slots, every corner (channel_late)
   * - P8
     - random phase: pile-ups' later events lost, 11.7% (tt), 13.4% (ss_cold)
     - serious
     - gain-stage bleeders keep the sinks in saturation; the model samples at the comparators' measured lag
     - ``error_rate_pileup``, ``model_pileup``
     - 4.88-7.80% at tt, ss_hot, ss_cold; model within 1.95 points (pileup)

Where the design differs from the plan
--------------------------------------

- The comparator subtracts the threshold in a differential-difference preamp (signal and threshold
  pairs on shared loads) ahead of a StrongARM with one pair. The plan weighed both pairs on one
  StrongARM tail, which compressed and kept memory of the last decision at the thresholds the pulse
  needs (``doc/failures.md``).
- The kit's mismatch model gives about 5.9 mV um per pair of input devices, not the 4.75 mV um of
  the budget, and its poly resistor mismatch is a large part of the comparator's offset.
- The TIA's cascodes are gain-boosted, because an A0 of a few hundred let Cin/A0 move CF_eff with
  temperature. The bias tree's ``vcasp`` no longer drives anything in the TIA, but stays on the port.
- The benches start comparing 800 ns after their 20 ns supply ramp. A start-up timer in the TIA bypasses the
  bias filters and shorts RF for its first 0.21-0.42 us.
- The DAC is powered down while ``test_en`` is low, and its dump buffer's gate is switched off
  ``in``. Running in normal mode, the buffer's noise reached ``in`` through its input device's gate
  and raised the ENC to 318 e- at ss_hot (noise, schematic). The DAC then needs a few microseconds
  after ``test_en`` rises, and the self-test sequencer waits 1024 cycles (5.12 us) before its first
  trigger; the ``dac_entry`` bench holds that wait (project rows ``dac_entry`` and ``charge_entry``).
  The DAC's low rail is held at vss while ``test_en`` is low: left floating, it rose by leakage and
  MSI's leakage from ``in`` moved the TIA's output at ff, 85 C, 1.71 V.
- The tester applies a threshold pair of its own in the DAC pass (``trim_vth1_test``,
  ``trim_vth2_test``), placed on the DAC's event, whose first sample comes later and lower than the
  detector's (finding P1).
- The self-test sequencer raises ``test_en`` itself and waits 1024 cycles before its first
  injection, and the channel bench's test pass is the sequencer's own LFSR frame, not the 64-slot
  pattern, which the detector pass keeps.
- The trim table takes the die's resistor class as well as its process (``trim_rc``, measured by
  the test program; in the decks read from the kit's sheet resistance). A slow die with low passives
  has a shorter pulse that undershoots, and its DAC pass's VTH2 window met the nominal slow die's
  over 12 mV only on the fifth cut, so it takes 45.8 and 108.6 mV in both modes; the channel counted every slot there
  on the seventh cut (``doc/records/channel_ss_passives_low.txt``, by hand). A fast die with high passives takes code 0
  and its own pair, and the channel counts every slot at 85 C, 1.71 V (``signoff/crossings.toml``)
  and at -20 C, 1.89 V (channel detector pass, by hand, seventh cut).
