# huedisc

huedisc is one readout channel for a single-electron p-i-n detector pixel, in SKY130 at 1.8 V
(1.71-1.89 V, -20 to 85 C). It counts 160 aC (1000 e-) charge portions that arrive at most one per
5 ns slot, at random phase, with the double-threshold technique: a narrowband charge amplifier for
low noise, and a second, higher threshold that recovers events piling up on the tail of the one
before. A charge-injection DAC with an on-chip detector model lets a tester run the channel without
a detector. It is analog IP: transistor-level leaf cells in xschem, the levels above in SPICE, benches
as plain ngspice decks.

```
 detector (90 nA x 1.8 ns ∥ 0.5 pF)                        vth1p/n    vth2p/n
     │                                                          │          │
     in ──┬── tia ─────── out ──┐                      ┌── comparator 1 ──┐
          │   RF 8-14 poly segs  ├── gain ── outp/outn ─┤                   ├─ mux ─ DFF ─┬── hit
          │   CF MIM, cascoded   │   lvt pair, CMFB     └── comparator 2 ──┘  ^  (falling │
          │   CS core, replica ──┘   to vcm                 (StrongARM,      │   clk)     │
          │           vref                                   preamp, SR)     └─ prev ─────┘
          │
          └── dac: 90 nA cascoded mirror, steering pair (dump = vref), 0.5 pF detector model on test_en
              trig = inj_level AND strobe (kit and2): 1.8 ns windows from the tester's strobe
 bias: mirror tree from the 10 uA ibias -> vbp, vcasp, vcasn, vbtail
```

Sources: `xschem/` (leaf cells `bias tia gain comparator dac`), `spice/` (`discriminator`, the
channel `huedisc`, the trim table), `benches/` (ngspice decks and their scripts), `model/` (the
pattern reader and the channel bench's stimulus and slot check; the error model is still to come),
`tests/` (the project's own tests and its test pattern), `docs/` (review table, design failures).

## Results

RESULTS_TABLE

## Set up and use

On a fresh machine with the tools of this project's image (make, xschem, ngspice, the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command this project needs):

    make channel    # the whole channel at tt: the 64-slot pattern from the detector model, then from
                    # the DAC in test mode; prints injected against detected slots and the main figures
    make test       # what CI runs besides signoff: netlists, then the project's own tests

`make sim BENCH=pulse CORNER=ss_hot` runs one bench at one corner; `make signoff` runs `signoff run`
whole. CI (`.ci/run`) installs what it uses, builds the netlists, runs `make test`, prints
`signoff/pending` and runs `signoff run` on each configuration in `signoff/`. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which says why.
