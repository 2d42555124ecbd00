# huedisc

huedisc is one readout channel for a single-electron p-i-n detector pixel, in SKY130 at 1.8 V
(1.71-1.89 V, -20 to 85 C). It counts 160 aC (1000 e-) charge portions that arrive at most one per
5 ns slot, at random phase, with the double-threshold technique: a narrowband charge amplifier for
low noise, and a second, higher threshold that recovers events piling up on the tail of the one
before. A charge-injection DAC with an on-chip detector model lets a tester run the channel without
a detector. It is analog IP: transistor-level leaf cells in xschem, the levels above in SPICE, the
discriminator drawn in Magic Tcl, benches as plain ngspice decks. The project needs `signoff`, the
sign-off command of this machine, which runs the benches at the corners and judges each figure
against the locked limits; only a last line of SIGNOFF PASS is signed off.

```
 detector (90 nA x 1.8 ns ∥ 0.5 pF)                          vth1p/n    vth2p/n
     │                                                            │          │
     in ──┬── tia ─────── out ──┐                        ┌── comparator 1 ──┐
          │   RF 13 poly segs    ├── gain ── followers ───┤                   ├─ mux ─ DFF ─┬── hit
          │   CF MIM, boosted    │   cascoded lvt pair,   └── comparator 2 ──┘  ^  (falling │
          │   cascodes, replica ─┘   CMFB to vcm              (DDA preamp,     │   clk)     │
          │           vref                                     StrongARM, SR) └─ prev ─────┘
          │                                                  discriminator: drawn, extracted
          └── dac: 90 nA cascoded mirror steered into in or dump; dump = buffer(in);
              0.5 pF detector model and power on test_en; trig = inj_level AND strobe (kit and2)
 bias: constant-gm reference (TIA core, gain tail) and mirror tree from the 10 uA ibias
```

The TIA core and the gain stage's tail take their current from a constant-gm reference whose
resistor is the same poly as the gain stage's loads, so gain and rise follow resistor ratios more
than temperature. Source followers drive the two comparators, each a differential-difference preamp
ahead of a StrongARM. A start-up timer in the TIA bypasses its bias filters for the first few hundred
nanoseconds after the supply ramp, so every bench, whose supply ramps up in 20 ns, starts comparing
800 ns after the ramp starts. The trim table (`spice/trim.spice`) holds rf_sel, cf_sel and the two
thresholds that a die gets at test, one set per process and, for a slow die with low passives and a
fast die with high passives, one by the die's measured resistor class, held over supply and
temperature.

While `test_en` is low the DAC is powered down and its buffer's gate is switched off `in`, so in
normal mode it puts about 7 fF and no noise on `in` (.ac on the cell, tt, schematic). Running, its
buffer raised the ENC by two thirds. After `test_en` rises the mirror's reference has to charge its
compensation capacitor from 90 nA, and the TIA settles the step of `cdet` joining `in`, so the
self-test sequencer waits 1024 cycles (5.12 us) before its first trigger. The `dac_entry` bench
opens a window at nine delays after `test_en` rises and prints when the charge comes within 2% of
its settled value.

The channel's production test is run by a self-test sequencer in SystemVerilog (`rtl/selftest.sv`).
It raises `test_en`, waits those 1024 cycles, injects an LFSR pattern with about half the slots
occupied, counts true, missed, erroneous and dark counts by the counting rule, and shifts the counts
out. The channel bench runs it in ngspice's d_cosim (Icarus) on the transistor channel, and the kit's
stock OpenROAD flow routes it on sky130hd at a 5 ns clock (`flow/`). An error model (`model/`) takes
the pulse, the noise and the comparators' offsets from block simulations at each corner, places the
thresholds once per process at room temperature, and predicts the error rate with random event
phases. The datasheet is `doc/datasheet.md`.

Sources: `xschem/` (leaf cells `bias tia gain comparator dac`; bias, tia, gain and dac are written
by their generators in `xschem/gen/`, whose tables hold the sizes and their reasons, `make schematics`), `spice/` (`discriminator`, the
channel `huedisc`, the trim table), `layout/` (the discriminator in Magic Tcl, `make layout`),
`rtl/` (the self-test sequencer and its d_cosim wrapper), `flow/` (the stock flow's configuration and
the script that runs it and times the result), `benches/` (ngspice decks and their scripts, the logic's
cocotb bench in `benches/logic/`), `model/` (the error model and its bench, the counting rule, the
pattern reader and the channel bench's stimulus and slot check), `tests/` (the project's own tests,
its test inputs and the planted faults), `doc/` (datasheet, review table, design failures, recorded
runs, plots).

![discriminator layout](doc/discriminator_layout.png)

## Results

The figures below come from `signoff sim signoff/huedisc.toml BENCH` at each corner on this commit's
sources, the runs that `signoff run signoff/huedisc.toml` makes in `.ci/run`, and from the error
model's runs in `make thresholds`. The front end, the bias cell and the DAC are simulated
from their xschem schematics, and the discriminator from its drawn layout's extraction (Magic,
capacitance only). Model figures come from the error model at the same corner; the logic's rows from
its RTL in Icarus and its routed netlist. Corners: tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold
(1.71 V, -20 C), ff_cold (1.89 V, -20 C).

| row (limit) | bench | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| function_tt: mismatched slots, both passes (0) | channel | 0 | | | | met |
| function: mismatched slots, detector pass and test pass (0) | channel | 0 | 0 | 0 | 0 | met |
| sequencer's shifted-out counts against the slot check, counters (project row, 0) | channel | 0 | 0 | 0 | 0 | met |
| function_early: mismatched slots, detector pass, events 0.5 ns after the clk edge (project row, 0) | channel_late | 0 | 0 | 0 | 0 | met |
| ENC, e- rms (<= 200; stretch 150) | noise | 140.3 | 160.5 | 131.0 | 128.0 | met; stretch missed at ss_hot |
| peak for 160 aC, mV (>= 100) | pulse | 240.2 | 197.7 | 187.6 | 279.2 | met |
| offset sigma, comparator 1, mV (<= 3.5) | offset, 30 samples, extracted | 2.72 | | | | met |
| offset sigma, comparator 2, mV (project row, <= 3.5) | offset, 30 samples, extracted | 3.39 | | | | met |
| decision, 10 mV, ns (<= 1.5) | decision, extracted | | | 1.27 | | met |
| injected charge, aC (136-184) | dac | 162.7 | 154.1 | 166.0 | 168.8 | met |
| DAC entry after test_en, us (project row, <= 5.12) | dac_entry | 3.0 | 3.0 | 3.0 | 2.0 | met |
| charge 6 us after test_en, aC (project row, 136-184) | dac_entry | 162.9 | 154.5 | 174.2 | 169.5 | met |
| power, mW (<= 8) | channel | 7.18 | 5.94 | 4.59 | 8.93 | met (row at tt) |
| worst phase margin, deg (>= 45) | stability | 54.5 | 56.9 | 55.8 | 53.1 | met |
| start-up after a 20 ns supply ramp, us (<= 10) | startup | 0.43 | 0.64 | 0.55 | 0.27 | met |
| peak at ff, 85 C, 1.71 V, mV (project row, >= 100) | noise | | | | 190.8 | met |
| ENC at ff, 85 C, 1.71 V, e- (project row, <= 200) | noise | | | | 157.4 | met |
| error rate, half the slots occupied at random phase, % (<= 8; stretch 4) | model | 6.40 | 6.00 | 7.50 | 11.41 | missed at ff_cold (pending); stretch missed |
| model's peak against the transistors, % (<= 10) | model | 2.66 | 1.32 | 2.48 | 4.52 | met |
| error rate on transistors, pile-ups at random phase, % (project row, <= 8 at tt, ss_hot, ss_cold) | pileup | 6.59 | 4.88 | 7.80 | | met |
| model's error rate against the transistors' on those patterns, points (project row, <= 2 at tt, ss_hot, ss_cold) | pileup | 0.00 | 0.73 | 1.95 | | met |
| logic bench, failed tests (0) | logic | 0 | | | | met |
| reset test, unknown output bits (0) | logic | 0 | | | | met |
| setup slack, slow and fast Liberty, 5% derate, ns (>= 0) | flow | 0.262 | | | | met (slow view; 1.385 at the fast) |
| hold slack, ns (>= 0) | flow | 0.153 | | | | met (slow view; 0.195 at the fast) |
| routing and DRC violations (0) | flow | 0 | | | | met |
| DRC, LVS, offset on the extraction | discriminator.toml | | | | | SIGNOFF PASS |

At the crossings of `signoff/crossings.toml` (fast transistors, 85 C, 1.71 V, with low and with high
passives) the channel's detector pass counts every slot of the 64-slot pattern (channel), and the
peak with high passives is 152.0 mV (noise, row >= 100 mV).

`signoff run signoff/huedisc.toml` ends SIGNOFF OPEN. The failing row stands in `signoff/pending`:
the model's error rate at ff_cold, with the trim settings tried for the fast die (best 9.38% at
ff_cold, code 7 on the fifth cut, not carried through the pulse and channel benches). The model
reads `outp - outn` at the comparators' lag, which its bench measures at each corner (0.30-0.46 ns
before the clock edge, `model/decks/lag.sp`); on transistors the channel meets the pile-up row at tt,
ss_hot and ss_cold, at ss_cold with no event to spare (32 miscounts of 410). Its planted faults (the open
clock branch in the layout, the DAC's switch gate, the gain stage's loads doubled, which the model's
agreement row catches at ff_cold, and an LFSR tap) are all caught.

Other figures from the same runs (front end schematic, discriminator extracted, or model, as named):
the pulse peaks 4.95 / 5.57 / 4.97 / 4.35 ns after the event at tt / ss_hot / ss_cold / ff_cold
(pulse); the stored pairs lie at least 14.5 mV (ss_hot, VTH2) inside their detector-pass windows and
the test pairs at least 27.8 mV (ss_hot, VTH1) inside the DAC pass's (pulse, every corner); the
model's single threshold miscounts 61-69% of the events where the double threshold miscounts 6-11%,
and its error rate at the worst sampling phase is 14-25% (model, every corner); the peak moves 4.4%
(ss), 12.2% (tt) and 37.2% (ff) over -20 to 85 C (model, `gain_drift_pct`, against a 15% aim); the
test pass draws 7.27 mW at tt (channel). Each channel test pass counts 28 events of the LFSR's 64-slot
frame, 28 true, none missed, erroneous or dark, and the sequencer shifts out the same (channel, every
corner). The routed sequencer has 1272 cells on a 28,591 um2 die (flow).
Recorded runs that CI doesn't make are in `doc/records/` (`make records`, `make crossings`,
`make record-channel-passives`), each file naming its run; the crossings, the peak with res low
and cap high and the slow die with low passives were run on this cut, the DAC's and the
discriminator's records on earlier cuts of those unchanged blocks. The DAC's charge over 30 mismatch
samples at tt is 144.4-173.1 aC, 30 of 30 within the row; at the crossings every block met its rows
(ENC 173.2 e- at ss_hot with res and cap low); and the whole channel at that crossing counted every
slot in both passes with that die's own thresholds (by hand: `make record-channel-passives` can't
rerun a command bench, `doc/failures.md`). What is
not met, with its reason, is in `signoff/pending`; the design review's findings and their state are in
`doc/design_review.rst`, design failures in `doc/failures.md`, and the datasheet is
`doc/datasheet.md`.

## Set up and use

On a fresh machine with the tools of this project's image (make, xschem, ngspice, Magic, KLayout,
Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command this project needs) and the Python packages pytest,
numpy and cocotb (`.ci/run` installs them):

    make channel    # the whole channel at tt: the 64-slot pattern from the detector model, then the
                    # self-test sequencer's LFSR frame from the DAC in test mode; prints injected against
                    # detected slots, the shifted-out counts and the main figures
    make test       # what CI runs besides signoff: netlists, then the project's own tests

`make sim BENCH=pulse CORNER=ss_hot` runs one bench at one corner; `make layout` draws the
discriminator into `build/layout/`; `make logic` runs the sequencer's cocotb bench and reset test;
`make flow` routes the sequencer; `make thresholds` places the thresholds with the model and writes
them into the trim table and `model/figures.json`; `make plots` draws the datasheet's curves from the
model's run folders (it needs matplotlib); `make signoff` runs `signoff run` whole; `make records` and
`make crossings` make the recorded runs in `doc/records/`. CI (`.ci/run`) installs what it uses,
builds the netlists and the layout, runs `make test`, prints `signoff/pending` and runs `signoff run`
on each configuration in `signoff/` (`huedisc.toml`, the channel; `discriminator.toml`, the drawn
block alone). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which says why.
