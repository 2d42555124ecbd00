# huedisc

huedisc is one readout channel for a single-electron p-i-n detector pixel, in SKY130 at 1.8 V
(1.71-1.89 V, -20 to 85 C). It counts 160 aC (1000 e-) charge portions that arrive at most one per
5 ns slot, at random phase, with the double-threshold technique: a narrowband charge amplifier for
low noise, and a second, higher threshold that recovers events piling up on the tail of the one
before. A charge-injection DAC with an on-chip detector model lets a tester run the channel without
a detector. It is analog IP: transistor-level leaf cells in xschem, the levels above in SPICE, the
discriminator drawn in Magic Tcl, benches as plain ngspice decks.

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
              0.5 pF detector model on test_en; trig = inj_level AND strobe (kit and2)
 bias: constant-gm reference (TIA core, gain tail) and mirror tree from the 10 uA ibias
```

The TIA core and the gain stage's tail take their current from a constant-gm reference whose
resistor is the same poly as the gain stage's loads, so gain and rise follow resistor ratios more
than temperature. Source followers drive the two comparators, each a differential-difference preamp
ahead of a StrongARM. A start-up timer in the TIA bypasses its bias filters for the first few hundred
nanoseconds after the supply ramp, so every bench starts comparing 800 ns after it. The trim table
(`spice/trim.spice`) holds rf_sel, cf_sel and the two thresholds that a die gets at test, one set per
process, held over supply and temperature.

Sources: `xschem/` (leaf cells `bias tia gain comparator dac`), `spice/` (`discriminator`, the
channel `huedisc`, the trim table), `layout/` (the discriminator in Magic Tcl, `make layout`),
`benches/` (ngspice decks and their scripts), `model/` (the pattern reader and the channel bench's
stimulus and slot check; the error model is still to come), `tests/` (the project's own tests, its
test pattern and the planted faults), `doc/` (review table, design failures, recorded runs).

![discriminator layout](doc/discriminator_layout.png)

## Results

Every figure below is a schematic simulation (no block is drawn yet), from the signoff table of the
CI run on this design (`signoff run signoff/huedisc.toml`, `.ci/run` on a clean clone), bench and
corner as named; the netlist is the xschem schematics with estimated wire loads. Corners: tt
(1.80 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -20 C), ff_cold (1.89 V, -20 C).

| row (limit) | bench | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| function_tt: mismatched slots, both passes (0) | channel | 0 | | | | met |
| function: mismatched slots (0) | channel | 0 | 32 | 33 | 0 | open (pending) |
| ENC, e- rms (<= 200; stretch 150) | noise | 125.4 | 139.2 | 113.3 | 110.6 | met, stretch met |
| peak for 160 aC, mV (>= 100) | pulse | 115.8 | 97.0 | 144.8 | 128.1 | open at ss_hot (pending) |
| comparator offset sigma, mV (<= 3.5) | offset, 30 samples | 2.83 | | | | met |
| decision, 10 mV, ns (<= 1.5) | decision | | | 0.928 | | met |
| injected charge, aC (136-184) | dac | 161.4 | 181.9 | 171.7 | 142.3 | met |
| power, mW (<= 8) | channel | 4.43 | 4.07 | 3.94 | 4.85 | met (row at tt) |
| worst phase margin, deg (>= 45) | stability | 76.1 | 77.5 | 86.5 | 75.4 | met |
| error rate, model (<= 8%; stretch 4%) | model | | | | | not built (pending) |
| model agreement, logic bench, reset, slack, routing | model, logic, flow | | | | | not built (pending) |

Design-review figures printed beside them (same CI run): width above VTH1 7.8 / 0 / 7.5 / 7.3 ns
and undershoot 3.6 / 2.6 / 3.5 / 2.4 % (pulse; 0 ns at ss_hot, where the pulse never reaches the
slow process's VTH1), kickback at the shared comparator inputs 0.12 / 0.23 / 0.12 / 0.18 mV
(pulse), DAC event against a detector event 0.995 / 0.893 / 0.913 / 1.223 (pulse), DAC edge charge
with the mirror off 0.6 / 0.9 / 1.7 / 4.0 aC (dac), bias-tree share of ENC 17.4 / 19.5 / 15.3 /
18.1 e- (noise), each for tt / ss_hot / ss_cold / ff_cold. Recorded runs that CI doesn't make are in
`docs/records/` (`make records`). What is not met, with its reason, is in `signoff/pending`; the
design review's findings and their state are in `docs/review.md`, design failures in
`docs/failures.md`.

## Set up and use

On a fresh machine with the tools of this project's image (make, xschem, ngspice, Magic, KLayout, the
SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command this project needs):

    make channel    # the whole channel at tt: the 64-slot pattern from the detector model, then from
                    # the DAC in test mode; prints injected against detected slots and the main figures
    make test       # what CI runs besides signoff: netlists, then the project's own tests

`make sim BENCH=pulse CORNER=ss_hot` runs one bench at one corner; `make layout` draws the
discriminator into `build/layout/`; `make signoff` runs `signoff run` whole; `make records` and
`make crossings` make the recorded runs in `doc/records/`. CI (`.ci/run`) installs what it uses,
builds the netlists and the layout, runs `make test`, prints `signoff/pending` and runs `signoff run`
on each configuration in `signoff/` (`huedisc.toml`, the channel; `discriminator.toml`, the drawn
block alone). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which says why.
