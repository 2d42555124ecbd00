# huedisc datasheet

huedisc is one readout channel for a single-electron p-i-n detector pixel in SKY130, supplied at
1.71-1.89 V and specified from -20 to 85 C. It counts 160 aC (1000 e-) charge portions that arrive at
most one per 5 ns slot, at random phase within the slot, at up to 1x10^8 events/s. The channel uses the
double-threshold technique: the charge amplifier is kept narrowband for low noise, and a second, higher
threshold recovers an event that piles up on the tail of the one before. A charge-injection DAC with
an on-chip detector model and a self-test sequencer let a tester count the channel's errors without a
detector.

The IP holds the analog channel (`spice/huedisc.spice`, leaf cells in `xschem/`, the discriminator
drawn in `layout/`) and the self-test sequencer (`rtl/selftest.sv`), which is routed separately through
the kit's stock OpenROAD flow on sky130hd.

## Pins

| pin | direction | function |
|---|---|---|
| in | in | TIA input, to the detector's pad; the DAC injects here too |
| ibias | in | 10 uA bias reference current |
| ib_dac | in | 90 nA DAC reference current, from a source with no capacitance on the pin beyond the cell's own (Production test) |
| clk | in | 200 MHz slot clock; the comparators sample on the rising edge, hit changes on the falling edge |
| inj_level | in | self-test level from the sequencer, high over the slot of each injected event |
| strobe | in | tester's 1.8 ns window in every slot; the DAC injects while inj_level AND strobe |
| test_en | in | production test mode: powers the DAC and connects its 0.5 pF detector model to `in` |
| rf_sel0, rf_sel1, cf_sel | in | RF and CF trim, from the trim table |
| vcm | in | common mode of the gain stage's output and of the thresholds (0.9 V) |
| vth1p, vth1n | in | threshold 1, vcm +- VTH1/2 |
| vth2p, vth2n | in | threshold 2, vcm +- VTH2/2 |
| hit | out | one slot high for each counted event |
| c1, c2 | out | the two comparators' latched decisions (test pads) |
| vdd, vss | supply | 1.71-1.89 V |

## Operation

A detector event pulls 90 nA out of `in` for 1.8 ns. The TIA (a cascoded common-source core with a
13-segment poly RF and a MIM CF) turns the charge into a step of about Q/CF at `out` that decays with
tau_F = RF x CF. The gain stage amplifies `out - vref` 15.7-17.9 times at the four corners (noise, schematic), and source followers drive the
two comparators. Each comparator is a differential-difference preamp ahead of a StrongARM latch and an
SR latch, and decides whether `outp - outn` exceeds its threshold at the rising clock edge.

The double-threshold register picks one decision each slot:

    d = prev ? c2 : c1,   hit <= d on the falling edge,   prev = hit

so after a counted event, the next slot counts only if the pulse stands above the higher threshold
VTH2, which a pile-up reaches and a lone event's tail does not. An event starting in slot k shows as
`hit` high over slot k+1 (latency L = 1 at the bench's phase, 0.2 ns after the `clk` pin's rising
edge), or over slot k+2 for an event late in its slot. The counting rule therefore takes a window of L
and L+1 slots: a detection in slot k matches the oldest unmatched event of slots k-L-1 .. k-L.

RF, CF and the thresholds are set per die at test, at room temperature, and held over supply and
temperature. The trim table (`spice/trim.spice`) holds one setting per process, and one of its own
for a die whose poly resistors lie at the far end from its process's corner, which the test program
tells from the die's measured resistor class:

| die | rf_sel1:rf_sel0, cf_sel | tau_F at 27 C | VTH1 | VTH2 | VTH1, test mode | VTH2, test mode |
|---|---|---|---|---|---|---|
| ss | 00, 0 | 5.77 ns | 91.8 mV | 187.0 mV | 99.5 mV | 213.5 mV |
| ss, low passives | 00, 0 | | 45.8 mV | 108.6 mV | 45.8 mV | 108.6 mV |
| tt | 11, 0 | 5.76 ns | 128.4 mV | 235.2 mV | 137.5 mV | 273.0 mV |
| ff | 11, 0 | 4.12 ns | 128.7 mV | 188.7 mV | 132.0 mV | 248.0 mV |
| ff, high passives | 00, 0 | 6.26 ns | 118.4 mV | 222.0 mV | 143.6 mV | 275.0 mV |

tau_F is that of the TIA with the bias cell (schematic) at 27 C, with the process's own passives (ss
high, ff low) or as named.

The pairs are differential thresholds about vcm for the process's nominal die, and a die gets them
about its own measured level of `outp - outn`: mismatch moves that level from die to die by more than
the pairs' margins. The test program measures it at 27 C and 1.80 V with `test_en` low and no charge
on `in`: it steps each threshold pair through zero and reads that comparator's decision on its test
pad (`c1`, `c2`) over many slots. The threshold at which the pad reads high in half the slots is the
die's level as that comparator sees it, offset included; the nominal die's is -15.7 mV (ss), +0.4 mV
(tt) and +16.0 mV (ff) for both comparators to within 0.1 mV (model bench, 27 C, 1.80 V, schematic
front end, the extracted discriminator's systematic offsets). Each threshold of the table moves by
the die's difference from that figure.

The error model (`model/`) places VTH1 on isolated events and VTH2 on a random, half-occupied pattern,
each where missed and erroneous counts are equal, at 27 C and 1.80 V for each process. It then holds
each VTH2 inside the span in which the noiseless model counts that pattern right with its events up to
0.5 ns after the clock edge at every corner of the process; the slow die's VTH2 takes the foot of its
span (187.0 .. 272.5 mV; model at ss_hot and ss_cold, schematic front end, extracted discriminator),
because at 85 C its pulse is slowest and a pile-up's tail highest. In test mode
every event comes at the strobe's fixed phase, and the DAC's event reaches its first sample later and
lower than a detector's, so the tester applies a pair of its own. It is placed on the DAC's event at
27 C, each threshold in the middle of the window in which every pattern is counted right. A die of
the slow process with low passives takes one pair in both modes, because its pulse is shorter and
undershoots, and its DAC pass's windows met the nominal slow die's over 12 mV only (fifth cut). A die of the fast
process with high passives has a pulse twice as long (tau_F 8.45 ns at code 3), for which no pair
serves both -20 and 85 C; it takes the shortest code and a pair that the channel's detector pass
counts right at -20 C, 1.89 V and at 85 C, 1.71 V (benches/channel.py --detector, front end
schematic).

## Production test

The tester raises `start` of the self-test sequencer. The sequencer raises `test_en`, which powers the
DAC and switches its 0.5 pF detector model onto `in`, and waits 1024 cycles (5.12 us) while the DAC and
the TIA settle (the `dac_entry` bench shows the charge within 2% after 3 us at every corner). That
holds for a 90 nA source with no capacitance on `ib_dac` beyond the cell's own, as in the bench. While
`test_en` is low the DAC holds `ib_dac` at 0 V, so after `test_en` rises the 90 nA must first charge
whatever else hangs on the pin (a pad's capacitance, say); that lengthens the entry, and the
sequencer's parameter `ENTRY_CYCLES` (`rtl/selftest.sv`) must then be raised to cover it. It then runs
an injection frame of N slots. A 16-bit LFSR (x^16 + x^15 + x^13 + x^4 + 1, seed 0xACE1) occupies
about half of them, and the sequencer raises `inj_level` on the falling edge before each occupied slot.
The channel ANDs it with the tester's strobe, so each event is 90 nA for 1.8 ns, 0.2 ns after the
rising edge. After L+1 tail slots a dark frame of D slots follows with injection off. The sequencer
counts by the rule above and then holds the counts for read-out.

| sequencer port | direction | bits | function |
|---|---|---|---|
| clk | in | 1 | the channel's clock; rising edge for the sequence and the counts, falling edge for inj_level |
| rst_n | in | 1 | asserted asynchronously, released on the second rising edge |
| start | in | 1 | a rising level starts a run |
| n_slots | in | 16 | N, injection frame length, taken at start |
| d_slots | in | 16 | D, dark frame length, taken at start |
| latency | in | 2 | L, taken at start |
| hit | in | 1 | the channel's hit, read on the rising edge that ends each slot |
| shift | in | 1 | while done is high, each rising edge rotates the count chain by one bit |
| test_en | out | 1 | high from the start edge to the end of the dark frame |
| inj_level | out | 1 | injection level, changes only on falling edges |
| sout | out | 1 | read-out: events, true, missed, erroneous, dark, 16 bits each, MSB first |
| done | out | 1 | high once the counts are ready |

The counters saturate at 65535. The error rate of the run is (missed + erroneous) / events, and dark
counts come only from the dark frame.

## Results

Each figure below names its bench and corner; they come from `signoff sim signoff/huedisc.toml BENCH`
at each corner on the sources of this release, the same runs that `signoff run signoff/huedisc.toml`
makes in CI. The front end, the bias cell and the DAC are simulated from their xschem schematics with
estimated wire loads, and the discriminator from its extracted layout. Model figures come from the
error model (`make thresholds`), which takes its pulse, noise and offsets from simulations of the same
netlists at the same corner.

| figure | bench, netlist | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| miscounted slots, detector pass and test pass | channel, schematic and extracted | 0 | 0 | 0 | 0 | 0 |
| sequencer's counts against the slot check | channel, schematic and extracted, RTL in d_cosim | 0 | 0 | 0 | 0 | 0 |
| miscounted slots, detector pass, events 0.5 ns after the `clk` edge | channel_late, schematic and extracted | 0 | 0 | 0 | 0 | 0 |
| ENC, e- rms | noise, schematic | 200 | 140.3 | 160.5 | 131.0 | 128.0 |
| peak for 160 aC, mV | pulse, schematic and extracted | >= 100 | 240.2 | 197.7 | 187.6 | 279.2 |
| peak after the event's start, ns | pulse, schematic and extracted | | 4.95 | 5.57 | 4.97 | 4.35 |
| injected charge, aC | dac, schematic | 136-184 | 162.7 | 154.1 | 166.0 | 168.8 |
| DAC settled after test_en, us | dac_entry, schematic | 5.12 | 3.0 | 3.0 | 3.0 | 2.0 |
| power, mW | channel, schematic and extracted | 8 (tt) | 7.18 | 5.94 | 4.59 | 8.93 |
| worst loop phase margin, deg | stability, schematic and extracted | >= 45 | 54.5 | 56.9 | 55.8 | 53.1 |
| bias start-up after a 20 ns supply ramp, us | startup, schematic | 10 | 0.43 | 0.64 | 0.55 | 0.27 |
| error rate, half the slots occupied, random phase, % | model | 8 | 6.40 | 6.00 | 7.50 | **11.41** |
| error rate with a single threshold, % | model | | 66.0 | 68.7 | 64.4 | 61.1 |
| model's peak against the transistors, % | model | 10 | 2.66 | 1.32 | 2.48 | 4.52 |
| error rate on transistors, pile-ups at random phase, % | pileup, schematic and extracted | 8 (tt, ss_hot, ss_cold) | 6.59 | 4.88 | 7.80 | |
| model's error rate against the transistors' on those patterns, points | pileup, model | 2 (tt, ss_hot, ss_cold) | 0.00 | 0.73 | 1.95 | |

The start-up row holds for the benches' 20 ns supply ramp; after a 10 us ramp the bias nets settle
0.10 / 0.24 / 0.20 / 0 us after its end at tt / ss_hot / ss_cold / ff_cold (startup, schematic). The
comparators' offset sigma is 2.72 mV (comparator 1) and 3.39 mV (comparator 2) over 30 fixed-seed
mismatch samples at tt, and the decision time with 10 mV overdrive is 1.27 ns at ss_cold (offset and
decision, extracted). At fast transistors, 85 C and 1.71 V, the peak is 190.8 mV and the ENC 157.4 e-
(noise, schematic), and the channel's detector pass counts every slot of the 64-slot pattern with low
and with high passives, where that die's peak is 152.0 mV (channel and noise, `signoff/crossings.toml`).
The sequencer, routed by the stock OpenROAD flow on sky130hd at 5 ns, has 0.262 ns
setup slack at the slow Liberty view and 0.153 ns hold slack with a 5% derate, with no routing
violation; its cocotb bench and the Icarus reset test pass.

The `pileup` bench runs the whole channel on five random half-occupied patterns of 160 slots at
random phase and reads `outp - outn` where the comparators sample, with the model's noise and
offsets. It meets the error-rate limit at tt, ss_hot and ss_cold, at ss_cold with no event to spare
(32 miscounts of 410 events), and the model's figure on the same events lies within 1.95 points of
it. The comparators read `outp - outn` 0.40 / 0.46 / 0.44 / 0.30 ns before the clock edge at tt /
ss_hot / ss_cold / ff_cold, as the model bench measures on the channel's own pulse; the model, the
pulse margins and this bench sample there.

The fast die misses the error-rate limit. Its model peak moves 37.2% over -20 to 85 C at 1.89 V
(model, `gain_drift_pct`), so one threshold pair placed at room temperature can't serve both ends (9.38-13.28% at ff_cold over the trim codes
tried on the fifth cut, model). The ENC stretch aim (150 e-) is missed at ss_hot, and the error rate's stretch aim (4%)
at every corner. `signoff/pending` lists these and the design aims not met, each with its reason.

## Curves

The pulse and error curves come from the model bench at each corner in `signoff run` (`make plots`), with the
stored pairs (front end schematic, discriminator extracted).

![pulse at every corner](pulse_corners.png)

![error rate against VTH2](error_vth2.png)

![error rate against the sampling phase](error_phase.png)

![discriminator layout](discriminator_layout.png)

![self-test sequencer, routed](selftest_layout.png)
