# Review table

The project's own table of the design review of the plan (findings R1-R12) and of the second review
(cases 1-3): for each, the bench or test that shows it and its result now. Figures are schematic
simulations (there is no layout yet); each names its bench and corner. Figures marked CI are from
the signoff table of the CI run on this commit (README, Results); the others from the run named.

## Design review of the plan

| # | finding | shown by | result now |
|---|---|---|---|
| R1 | bias-tree noise reaches the TIA's load | `noise` bench with the real `bias` cell (no ideal bias source), contributions per device group (`enc_bias_e`) | bias tree 17.4 e- of 125.4 e- at tt (noise, CI); the budget line is 15 e- (pending `bias_noise`). The filters had first been sized without the gates' capacitance (docs/failures.md) |
| R2 | RF's distributed capacitance hidden by a lumped model | RF as 8-14 series res_high_po segments, half of each setting over an n-well driven by `out`; `pulse` prints `undershoot_pct` and `width_vth1_ns` | undershoot 2.4-3.6 % of the peak over the corners (pulse, CI), within 5%; width above VTH1 in the README table |
| R3 | tau_F spreads 2:1 and nothing set rf_sel/cf_sel | `spice/trim.spice` maps trim_proc to rf_sel, cf_sel, VTH1, VTH2 for every bench; `pulse.width_vth1_ns` at every corner | trim table in use by every bench; tt and ff_cold pass the pattern, the slow process has no threshold window at either temperature (function pending, `front_end_rise`); tau_F outside 7 +- 0.75 ns at tt and ff (`tau_f_window`) |
| R4 | thresholds' CM not tied to the gain stage's CM | CMFB in `gain` holds its output CM at `vcm`; thresholds are vcm +- VTH/2; `stability` includes the CMFB loop | CMFB loop phase margin in the stability figure (worst of all loops 75.4 deg, CI); offset and decision run at vcm = 0.9 V, the level the CMFB holds |
| R5 | DAC switch edges and window asymmetry | `dac` prints `charge_ac` and `edge_ac`, `trig` made by the kit and2 from the level and the strobe; `pulse.dac_peak_ratio` | charge 142.3-181.9 aC over the corners (dac, CI), within 136-184; edge_ac 0.6-4.0 aC only with the mirror off; while the current runs each edge is about 100 aC and the two cancel through the dummy size (pending `dac_edge_charge`); dac_peak_ratio 0.89-1.22 (pulse, CI) |
| R6 | the two comparators kick each other | cascoded preamp per comparator, threshold inputs through the signal's source impedance; `pulse.kick_mv` (idle edges), `decision.kick_mv` (comparator 1 flipping) | pulse.kick_mv 0.12-0.23 mV (CI); decision.kick_mv 0.09-0.18 mV with comparator 1 flipping (docs/records/decision.txt, every corner); within 2 mV |
| R7 | production test without a detector never simulated | `cdet` 0.5 pF MIM in `dac`, switched by `test_en`; `channel` pass 2 with the bench detector removed (`mismatches_dac`) | DAC pass of the channel: 0 mismatched slots at tt and ff_cold, missed at ss (CI; function pending) |
| R8 | stability misses its worst case and loops | `stability` (benches/loopgain.py): TIA at all 8 rf_sel/cf_sel settings with 0.5 pF and without, the replica, the CMFB; `pm_deg` is the worst | worst of 20 loop cases 75.4 deg over the corners (stability, CI), at least 45 |
| R9 | gain stage can't reach 100 mV at ss_hot | pfet_01v8_lvt pair, CMFB; `pulse` and `noise` peak at every corner; `make record-peak` (res low, cap high) | peak 97.0-144.8 mV over the corners (pulse, CI), missed at ss_hot (pending); res low with cap high (make record-peak, pulse deck, schematic): 76.5 mV at ss_hot, 107.9 ss_cold, 115.6 ff_cold (docs/records/peak_res_low_cap_high.txt): missed at ss_hot (pending) |
| R10 | counting rule can pass on nothing | `tests/test_pattern.py`, `tests/test_channel.py` (known and garbled patterns, zero events, bad checksum, a waveform that ends early); `channel` compares 8 guard slots before and 6 after the pattern, from a supply ramp, 1 us settle | tests pass (make test); the channel compares 78 slots a pass with a 2.4 us settle |
| R11 | DAC mirror mismatch at 90 nA | mirror in strong inversion; `make record-charge` (30 mismatch samples at tt) | 30 mismatch samples at tt (make record-charge, dac deck, schematic): 81-257 aC, 10 of 30 within 136-184 (docs/records/charge_samples.txt): missed; the mirror's own sigma is 2.2%, the spread comes from the switch edges' charge, which cancels through the dummy size only (pending `dac_charge_mismatch`) |
| R12 | decision held only at ss_cold and 10 mV | `decision` row at ss_cold; `make record-decision` at every corner, 10 mV and 1 mV (docs/records/decision.txt) | decision 0.928 ns at ss_cold (CI); at every corner 0.56-1.07 ns with 10 mV and 0.69-1.49 ns with 1 mV (docs/records/decision.txt) |

## Second review of the plan (cases 1-3)

Each case held for the plan as it was written.

| case | what it found | what is done | result now |
|---|---|---|---|
| 1 | the self-test's slot-long level would drive the DAC's window: 450 aC instead of 160, and one 10 ns pulse for two adjacent events | `huedisc` takes a tester's 1.8 ns `strobe` and the sequencer's level `inj_level`; one kit and2 (sky130_fd_sc_hd__and2_1) makes `trig` on chip. The `dac` bench and the channel's DAC pass drive a slot-long level (held high across adjacent events) through that gate | fixed: the dac bench's charge and the channel's DAC pass (0 mismatched slots at tt, pairs and the triple driven by one continuous level) run through the gate |
| 2 | a model that re-places the thresholds at each corner hides their drift over temperature | rule written into the model's description (`model/README.md`): thresholds swept only at room temperature per process and stored in the trim table, `error_rate_pct` at every corner with the stored values, gain drift budgeted. The thresholds now in `spice/trim.spice` already hold one pair per process over both temperatures, and that shows: no pair serves ss_hot (function row) | not built yet (model): listed in `signoff/pending` |
| 3 | only the comparator would be drawn, not the discriminator | rule written into the layout's description (`layout/README.md`): draw `discriminator` from two `comparator` layouts and the kit cells, DRC and LVS, its extracted netlist in the offset, decision and channel benches | not built yet (layout): listed in `signoff/pending` |

## Where the design now differs from the plan

- `comparator`: the plan's cell weighs a signal pair and a threshold pair on one StrongARM tail.
  With the thresholds the transistor pulse needs (VTH2 up to 224 mV), that preamp-and-pair
  arrangement compressed and kept memory of the last decision (docs/failures.md). The cell now
  subtracts the threshold in a differential-difference preamp (signal and threshold input pairs
  summed on shared loads) ahead of a StrongARM with one pair; it still decides
  `(inp-inn) > (thp-thn)` on the same ports. Its layout plan (layout/README.md) follows: four
  preamp input devices and one StrongARM pair in common centroid.
- Offset budget: the kit's mismatch model gives about 5.9 mV um per pair of input devices (four
  10 um2 devices measured 2.65 mV), not the 4.75 mV um the budget uses, and it gives the 90 nA DAC
  mirror about 1.6 times the hand estimate; the kit's poly resistor mismatch, which the budget
  leaves out, was a large part of the comparator's offset until the resistors were made larger.
- Power: the discriminator now takes about 0.76 mW at tt against the 0.2 mW budget line; the
  channel is at 4.43 mW against the 8 mW row (channel, tt, CI).
- Start-up: the benches wait 2.4 us after the supply ramp (bias filters sized for R1, and the
  DAC's keep-alive), not the plan's few hundred ns.
