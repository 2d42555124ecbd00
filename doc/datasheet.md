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
| ib_dac | in | 90 nA DAC reference current |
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
tau_F = RF x CF. The gain stage amplifies `out - vref` about 15 times, and source followers drive the
two comparators. Each comparator is a differential-difference preamp ahead of a StrongARM latch and an
SR latch, and decides whether `outp - outn` exceeds its threshold at the rising clock edge.

The double-threshold register picks one decision each slot:

    d = prev ? c2 : c1,   hit <= d on the falling edge,   prev = hit

so after a counted event, the next slot counts only if the pulse stands above the higher threshold
VTH2, which a pile-up reaches and a lone event's tail does not. An event starting in slot k shows as
`hit` high over slot k+1 (latency L = 1 at the bench's phase of 0.2 ns), or over slot k+2 for an event
late in its slot. The counting rule therefore takes a window of L and L+1 slots: a detection in slot k
matches the oldest unmatched event of slots k-L-1 .. k-L.

RF, CF and the thresholds are set per die at test, at room temperature, and held over supply and
temperature. The trim table (`spice/trim.spice`) holds one setting per process:

| process | rf_sel1:rf_sel0, cf_sel | tau_F at 27 C | VTH1 | VTH2 | VTH1, test mode | VTH2, test mode |
|---|---|---|---|---|---|---|
| ss | 00, 0 | 4.55 ns | 72.2 mV | 134.6 mV | 68.0 mV | 161.5 mV |
| tt | 11, 0 | 4.69 ns | 104.6 mV | 180.8 mV | 99.5 mV | 213.5 mV |
| ff | 11, 0 | 3.91 ns | 104.8 mV | 148.2 mV | 94.0 mV | 194.0 mV |

The error model (`model/`) places VTH1 on isolated events and VTH2 on a random, half-occupied pattern,
each where missed and erroneous counts are equal, at 27 C and 1.80 V for each process. In test mode
every event comes at the strobe's fixed phase, and the DAC's event reaches its first sample later and
lower than a detector's, so the tester applies a pair of its own. It is placed on the DAC's event at
27 C, each threshold in the middle of the window in which every pattern is counted right. A die of
the slow process with low passives takes 45.8 and 108.6 mV in both modes, because its pulse
undershoots by 17%.

## Production test

The tester raises `start` of the self-test sequencer. The sequencer raises `test_en`, which powers the
DAC and switches its 0.5 pF detector model onto `in`, and waits 1024 cycles (5.12 us) while the DAC and
the TIA settle (the `dac_entry` bench shows the charge within 2% after 3 us at every corner). It then
runs an injection frame of N slots. A 16-bit LFSR (x^16 + x^15 + x^13 + x^4 + 1, seed 0xACE1) occupies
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

Each figure below names its bench and comes from the CI run on commit fabfca5 (`signoff run
signoff/huedisc.toml`). The front end, the bias cell and the DAC are simulated from their xschem
schematics with estimated wire loads, and the discriminator from its extracted layout. Model figures
come from the error model, which takes its pulse, noise and offsets from simulations of the same
netlists at the same corner.

| figure | bench, netlist | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| miscounted slots, detector pass and test pass | channel, schematic and extracted | 0 | 0 | 0 | 0 | 0 |
| sequencer's counts against the slot check | channel, schematic and extracted, RTL in d_cosim | 0 | 0 | 0 | 0 | 0 |
| ENC, e- rms | noise, schematic | 200 | 147.6 | 169.8 | 139.1 | 135.3 |
| peak for 160 aC, mV | pulse, schematic and extracted | >= 100 | 195.5 | 157.6 | 146.8 | 227.0 |
| peak after the event's start, ns | pulse, schematic and extracted | | 5.11 | 5.81 | 5.30 | 4.45 |
| injected charge, aC | dac, schematic | 136-184 | 162.4 | 153.4 | 165.5 | 168.9 |
| DAC settled after test_en, us | dac_entry, schematic | 5.12 | 3.0 | 3.0 | 3.0 | 2.0 |
| power, mW | channel, schematic and extracted | 8 (tt) | 6.80 | 5.61 | 4.41 | 8.49 |
| worst loop phase margin, deg | stability, schematic and extracted | >= 45 | 53.7 | 58.3 | 55.7 | 51.1 |
| bias start-up, us | startup, schematic | 10 | 0.26 | 0.41 | 0.68 | 0.13 |
| error rate, half the slots occupied, random phase, % | model | 8 | 6.99 | 7.84 | 6.14 | **12.31** |
| error rate with a single threshold, % | model | | 64.2 | 67.3 | 63.9 | 59.4 |
| model's peak against the transistors, % | model | 10 | 3.95 | 2.06 | 3.15 | 6.10 |

The comparators' offset sigma is 2.94 mV (comparator 1) and 1.86 mV (comparator 2) over 30 fixed-seed
mismatch samples at tt, and the decision time with 10 mV overdrive is 1.27 ns at ss_cold (offset and
decision, extracted). At fast transistors, 85 C and 1.71 V, the peak is 111.0 mV and the ENC 166.6 e-
(noise, schematic). The sequencer, routed by the stock OpenROAD flow on sky130hd at 5 ns, has 0.262 ns
setup slack at the slow Liberty view and 0.153 ns hold slack with a 5% derate, with no routing
violation; its cocotb bench and the Icarus reset test pass.

The fast die misses the error-rate limit. Its peak halves from -20 to 85 C, so one threshold pair
placed at room temperature can't serve both ends (8.57-14.66% at ff 27 C over the eight trim codes,
model). The ENC stretch aim (150 e-) is missed at ss_hot, and the error rate's stretch aim (4%) at
every corner. `signoff/pending` lists these and the design aims not met, each with its reason.

## Curves

![pulse at every corner](pulse_corners.png)

![error rate against VTH2](error_vth2.png)

![error rate against the sampling phase](error_phase.png)

![discriminator layout](discriminator_layout.png)

![self-test sequencer, routed](selftest_layout.png)
