# Design failures

Each failure met while designing, with its cause and its fix. Figures are schematic simulations
through `signoff sim` (bench and corner named); a fix that is still open says so.

## Front end (bias, tia, gain)

- **pfet_01v8_lvt would not simulate at short length.** Cause: the kit has no lvt PMOS model bin
  below L = 0.35 um ('could not find a valid modelname'). Fix: every pfet_01v8_lvt at L >= 0.35 um.
- **TIA open-loop gain A0 only about 130.** Cause: short-channel cascodes with little output
  resistance. Fix: longer cascode and load devices; A0 is now 334-610 over the corners, still short
  of the 1400 the architecture asks (listed in `signoff/pending`).
- **Bias tree diodes in triode.** Cause: stacked diode references left too little drain voltage
  at ss_cold. Fix: separate references for the cascode gates, sized for 1.71 V.
- **Gain stage gave 3.6 instead of 10-12.** Cause: short, low-resistance loads and too little
  gm. Fix: L = 0.5 um input pair, current sinks beside the load resistors, and a cross-coupled pair
  that adds negative conductance at the outputs.
- **Replica current off by a bin.** Cause: the replica used a different finger width than the
  core, so the two fell in different model bins and did not scale. Fix: the same finger width in
  core and replica, scaled by finger count.
- **Gain-stage tail in triode at ss_cold.** Cause: too narrow a tail for 1.71 V. Fix: a wider tail.
- **Bias tree added 28 e- of noise.** Cause: unfiltered load and cascode gates. Fix: kit poly and
  MIM RC filters of about 76 ns on those gates (R1); they make the supply-ramp settle about 0.4 us,
  which sets the channel bench's 400 ns start of compared slots.
- **Undershoot after the peak.** Cause: RF's distributed capacitance to its body terminal.
  Fix: body of the RF segments split between `in`'s and `out`'s side (R2).
- **`alterparam` with two parameters on one line changed only one.** Cause: ngspice takes one
  `alterparam` a line. Fix: one a line, then `reset`.
- **Loop gain read with the wrong sign.** Cause: the Middlebrook probe's two injections were
  combined with swapped signs. Fix: the combination in `benches/loopgain.py` corrected and a test
  in `tests/test_loopgain.py` with a known one-pole loop catches the swap.

## Comparator and discriminator

- **Input isolation by R+C let 11 mV of kickback through.** Cause: an RC isolation is too slow
  against the latch's edge. Fix: a cascoded, resistor-loaded preamp ahead of the StrongARM (R6).
- **Preamp without a cascode still kicked 3.4 mV.** Cause: the Miller path of the preamp's input
  devices. Fix: cascodes on the preamp; kick now 0.07-0.30 mV (decision bench, schematic).
- **The NAND SR latch showed hysteresis.** Cause: the StrongARM's outputs loaded unevenly by the
  latch. Fix: inverter buffers between the StrongARM and the latch.
- **Glitches on `c1`/`c2`.** Cause: the latch's inputs crossing their switching threshold together
  while the StrongARM resets. Fix: skewed inverters between the StrongARM and the latch.
- **First-cut offset sigma 4.9 mV.** Cause: input devices under the 7 um2 the budget asks. Fix:
  larger input devices; 2.78 mV over 30 samples (offset bench, tt, schematic).
- **ngspice control-block syntax slips in the first bench decks.** Fix: the decks rewritten and
  each run at tt until every figure printed.

## Channel assembly

- **The front end took over 1 us to start from the supply ramp, and drew 0.8 mA instead of 2.1 mA
  at 400 ns.** Cause: the bias-gate filters were sized as 190 kOhm x 0.4 pF = 76 ns, but the filtered
  gates also carry the load's and cascodes' gate capacitance (M4 alone 1.9 pF by .op at tt), so the
  real poles were near 0.5 us. Seen in the first pulse run (channel at tt, schematic): a 345 mV
  differential offset at the gain stage before the event. First fix: 28, 77 and 100 kOhm for 70 ns
  poles with the gate capacitance counted. That undid R1: the bias tree then gave 62 e- of ENC at tt
  (143 e- in all, noise bench in CI), as the 76 ns the first cut named had never been its real pole.
  Fix: 120, 330 and 430 kOhm for 300 ns poles, 17 e- from the bias tree (125 e- in all, noise, tt),
  and the benches wait 2.4 us for out - vref to settle within 0.2 mV. The 15 e- budget line is
  still 2 e- away (pending).
- **Every lone event counted twice at tt (14 of 64 slots wrong, channel bench, tt, schematic).**
  Cause: the trim table's first thresholds (VTH1 55 mV, VTH2 100 mV, about 0.4 and 0.75 of the peak)
  assumed a pulse that peaks before the first sample; the transistor pulse peaks 6-7 ns after the
  event's start (TIA rise plus the gain stage's lag), so one slot later it still stood above VTH2,
  and with tau_F at 7 ns a pair's tail stood above VTH1 two slots on. Fix: thresholds placed from the
  sampled pulse of each corner by the double-threshold conditions for a lone event, a pair and a
  triple (written in `spice/trim.spice`), and RF one step lower (tt rf 0, ff rf 1). The slow rise is
  still there and leaves ss_hot with no window (pending).
- **Isolated events missed at ss_cold after the thresholds were placed.** Cause: the windows were
  computed on the pulse above its level, but the die carries a static differential offset at the
  gain stage's output (-19 mV at ss_cold, +13 mV at ff_cold, pulse bench) which shifts them. Fix:
  the offset taken into the thresholds set at test, as a per-die trim does; a systematic offset that
  moves with process is still a design item of the replica and gain stage.

## Channel, second cut

- **The channel's DAC pass at ff_cold saw one event of 26 (channel, CI).** Cause: the bench's 20 ps
  time step. The DAC's switch edges lost charge at that step, and each DAC event reached 65 mV above
  the level against 117 mV at 10 ps, the height the pulse bench shows. Fix: the DAC pass runs at
  10 ps.
- **The slow die's thresholds, placed on the detector pulse, failed the DAC pass at ss_hot** (first
  event of a pair missed, then a triple's tail counted; channel, ss_hot). Cause: the DAC's event
  reaches the first sample later than a detector event. Fix: thresholds placed in the narrowest of
  the four windows (detector and DAC pass at both temperatures); they now sit 8 mV inside the DAC
  pass's windows at ss_hot.

## DAC

- **The mirror loop relaxation-oscillated during the supply ramp.** Cause: the node between mirror
  and cascode floated and was coupled up to 4 V. Fix: 9.5 fF MIMs on that node and its output twin,
  5.6 fF on `ib`.
- **No headroom for the cascodes.** Cause: their gate bias (the `ib` node) put their sources at
  0.66 V, leaving 0.08 V across the mirror. Fix: a wide, short lvt follower (8/0.15) drives the
  mirror gates and lowers that point to 0.55 V.
- **A slow tail after each window.** Cause: with no standing current the cascode into `inj` shut off
  between windows and gave its charge back on a logarithmically slow tail (0.25 fC still missing
  after 35 ns). Fix: a 22 nA keep-alive through both cascodes, returned to `inj` by a PMOS copy
  (0.2 nA left on `in` at tt), off while test_en is low.
- **The keep-alive ratio came out 32 nA instead of 5.6 nA.** Cause: a 16-finger diode against
  one-finger outputs. Fix: ratios from identical unit instances.
- **The keep-alive took over 1.3 us to start.** Cause: a pull-up to vdd and large gates. Fix: pull-up
  removed, 0.84/4 units.
- **The switch edges turned into extra charge (209-305 aC for a 162 aC window).** Cause: the cascode's
  source passes downward kicks at once and upward kicks slowly, so the edges rectify. Tried: gd as
  NOT gi with a 0.15 um dummy (209-220 aC), a transmission-gate complement (244 aC), no dummies
  (233-305 aC). Fix so far: make-before-break gd = NAND(gi, trig) with a 0.25 um dummy, 160 aC at tt
  (dac bench, schematic); still corner-sensitive, 144-185 aC over the corners (pending).
- **No operating point for nfet_01v8 at W = 0.42, L = 20 at ss and -20 C** (NaN even with all
  terminals at 0 V), which failed the ss runs. Fix: W = 0.5.
- **Mirror sigma 2.2% against the 2% aim.** Cause: the kit's mismatch model gives about 1.6 times the
  4.75 mV um of the budget. Tried: four times the area as two L = 20 devices in series (an internal
  pole made the loop oscillate) and as one 1.68/20 device (no headroom for the lvt cascode, never
  settled). Kept 0.5/20 (pending).
- **`.option klu` in a scratch deck left the bias cell dead** (`ibias` stuck at 0 V). Not used in
  the benches.

## DAC, second cut

- **An L = 40 um mirror device has no kit model.** Fix: two L = 20 um halves in series.
- **The mirror loop overshot and slewed slowly with its compensation capacitor to vss.** Fix: the
  capacitor tied to vdd.
- **The switches leaked 45-59 nA when off.** Cause: a two-diode low rail for the reduced-swing drive
  sat at 1.44-1.69 V, and the body-effected pull-downs left the switch on. Fix: one diode, 0.72 V.
- **The buffer's bias resistor had 0.3 V across it.** Cause: a pfet_01v8 bias diode with |Vt| near
  1 V. Fix: an lvt PMOS diode.
- **NMOS half-size dummies added +-310 aC an edge.** Cause: a dummy that turns on dumps its whole
  channel into `inj`. Fix: PMOS dummies whose gates never turn them on, so they add only overlap.
- **A 1.5 ns fall of the dump switch's gate at ss_cold gave 202 aC.** Cause: weak drivers. Fix: lvt
  pull-downs four times wider (177 aC).
- **A two-stage dump buffer oscillated, then settled slowly on its load mirror's pole.** Abandoned
  for a five-transistor amplifier with a 1.6 pF hold capacitor on `dump`.
- **The time step moved the charge.** 20 ps read 5 aC high and 50 ps 60 aC low against 10 ps. Fix:
  50 ps with a breakpoint every 5 ps across each edge, within 1 aC of 10 ps.
- **The loop probe could not break the buffer's diode-connected feedback device**, as the splice
  moves every pin on a net. Fix: a short poly tap gives the feedback input a net of its own.
- **The charge still spreads with mismatch (19 of 30 samples within the row).** Cause: while both
  switches are briefly on at an edge, `inj` and `dump` are joined, so the buffer's offset drives
  charge between them: 13.2 aC per mV of offset, with a 1.96 mV offset sigma (make record-charge,
  tt, schematic). Not fixed (pending).

## Comparator, second cut

- **Comparator 2 decided high at 179 mV against VTH2 = 218 mV, right after a 283 mV sample
  (channel, detector pass, ss_cold, schematic); comparator 1 missed 107 mV against 95 mV after a
  -25 mV sample.** Cause: once the thresholds were placed on the transistor pulse (VTH2 185-218 mV),
  the first cut's resistor-loaded preamp was far outside its linear range: its gain fell from 6.05 at
  0 to 1.71 at 275 mV (DC sweep, ss_cold) and its output common mode moved 0.14 V, so the signal and
  threshold preamps were both nearly fully steered; and the StrongARM kicked the 22 kOhm preamp loads,
  which recovered slowly and left memory of the last decision. Fix: the threshold is subtracted in a
  differential-difference preamp (inp and thn sum on one load, inn and thp on the other), degenerated
  input devices 14/1.4 with 4 kOhm source resistors (gain 1.2, 1.17 at 275 mV, 1.1 at 400 mV at every
  corner), 9 kOhm loads that settle in 0.45 ns, and one StrongARM pair 12/0.5 that sees a small input
  near balance. No wrong decision over previous samples of -100..400 mV and thresholds of 40..260 mV
  with 10 mV overdrive, at every corner (step inputs, a scratch deck of the whole discriminator).
- **The first version of that preamp decided in 1.61 ns at ss_hot.** Cause: a long-L StrongARM pair
  (6/1) at 0.98 V gate common mode. Fix: 12/0.5 and a smaller load, 1.07 ns.
- **Offset sigma 4.53 mV with the new preamp.** Cause: the kit's poly resistor mismatch (about 2.5 mV
  at the input from 2 x 24 um source resistors, 2.3 mV from the loads), which the budget left out.
  Fix: four times the resistor area and 19.6 um2 input devices: 2.84 mV (offset, tt, 30 samples).
- **The comparator decides on the input as it was about 0.8-0.9 ns before the clock edge** (a
  50 mV/ns ramp, tt and ss_cold): the 4.5 kOhm source into about 160 fF a signal pin. Not fixed; the
  thresholds are placed on the pulse sampled at that earlier instant (spice/trim.spice), and a
  fast ramp of 62 mV/ns across a threshold still gives one wrong decision (pending).

## Recorded runs

- **The res-low, cap-high rerun (R9) first gave the same peak to the last digit as the corner it
  came from.** Cause: `benches/rescap.sh` swapped only the kit's rescap includes, while the devices
  in use take their resistor and capacitor corner from the continuous models' parameter files.
  Fix: the script swaps both, fails if any of the four includes is missing, and its test checks
  that all four are swapped.

## Front end, second cut

- **The PMOS input pair's gain stopped near 5.** Cause: an lvt PMOS's own gm ro is about 14. Fix: a
  cascoded pair.
- **Low A0 made the peak drift.** Cause: with A0 of 130-380, Cin/A0 inflated CF_eff by up to 2x and
  moved with temperature. Fix: gain-boosted cascodes (A0 880-4500, own harness, schematic).
- **The booster gates raised the capacitance on `out` from 310 to 480 fF at 85 C.** Cause: the
  PMOS booster's gate followed `out`. Fix: a capacitor on that gate and a stiffer level shift.
- **A small CF rang (Q above 1).** Cause: once A0 was high, the real CF_eff was small. Fix: CF a
  2 um MIM.
- **A single-device NMOS booster left M2 in triode** (n1 near 0.54 V). Fix: an OTA booster.
- **ENC 247 e- with the first OTA booster.** Cause: its small input pair's noise. Fix: a wide lvt
  pair and an lvt mirror in the OTA.
- **The first RF step moved tau_F 1.17-1.2x.** Cause: 2 um select switches put junction
  capacitance mid-line. Fix: 1 um switches and a ladder of 10 + 1 + 2 segments.
- **PMOS lvt bypass switches did not conduct at vbp near 0.45 V.** Fix: NMOS switches.
- **Start-up held by `in` charging through RF (0.4-0.7 us).** Fix: the start-up timer also
  shorts RF while it runs.
- **CMFB phase margin 28 degrees with 0.2 pF.** Fix: 1.9 pF.
- **The NMOS booster's margin was 44 degrees at ss_cold.** Fix: its compensation from 40 to 80 fF,
  which cost 0.5 ns of t_peak at ss_hot (5.76 ns, pulse, schematic).
- **The threshold window rule ignored undershoot.** With a tail that goes below its level, VTH1's
  lower bound also needs P4, P5, P4+P5 and P4+P5+P6; `benches/pulse_margins.py` and the trim
  table take them.

## Discriminator layout

- **Resistors read back as generic poly.** Writing two GDS files in one Magic session dropped the
  resistors' implant layer (86/20) from the second, so LVS saw `res_generic_po`. Fix: one GDS, the
  discriminator's, per Magic session.
- **MIM plates could not be extended from the parent cell.** Magic refused the partial overlap
  between subcells. Fix: the MIM is flattened in place and its plates extended on met4.
- **12.7 mV of systematic offset on comparator 1 from trunk order.** The `c2` trunk ran beside
  `inp`, and `inn` beside `vth1p`. Fix: the signal inputs next to the comparators, a `vss` trunk as
  a shield, the logic nets on the other side.
- **3.4 mV on comparator 2 from one channel track.** `sn` ran beside `outa` (4.5 fF). Fix: a track
  order that puts `sp` and `sn` between quiet nets (0.4 mV).
- **The first extraction decided in 2.9 ns at ss_cold (schematic 0.93 ns).** One long routing
  channel with jogs at its far end put 33 fF on `outa`, 24 fF on `ia` and 55 fF on `c1`. Fix: one
  track per net, n-side stubs on met2 and p-side stubs on met4, the SR latch in its own short cell
  and the register between the comparators (1.62 ns).
- **The skewed inverters' 0.42 um pull-ups were too weak for the drawn wire.** Their rise into
  5.5 fF on `ia` took 0.6 ns of the decision. Fix: 0.84 um (1.41 ns at ss_cold, extracted).
- **Systematic offset follows femtofarad differences between the StrongARM's `a` and `b` nodes**,
  because the preamp's gain of about 1.2 hardly divides them down: 1.6 fF more on `outb` gave
  -7 mV. Fix: the core mirrored about its pair array with a symmetric track order (+1.3 mV left,
  offset bench, tt, extracted). Flipping the right halves of the matched arrays (+2.7 mV) and
  sharing tracks between preamp and core nets (-5.3 mV) were tried and not kept.
- **The decision bench's 1 mV steps no longer flip comparator 1 on the extraction.** They lie
  within its +1.3 mV systematic offset. The 10 mV row is unaffected; the 1 mV measures are listed
  as may-fail in the bench, and the 1 mV case is a listed miss.

## Front end, third cut

- **The front end stopped amplifying at ff, 85 C, 1.71 V** (chain gain 4.4, peak 25.6 mV, ENC 269 e-;
  noise bench at that crossing, schematic). Three devices had left saturation there: the TIA load M4
  (vds 0.26 V against a Vdsat of 0.41 V, because the PMOS booster holds p1 only 0.26 V under vdd at
  85 C), the NMOS booster (railed, because Vgs of M2 exceeded what MQA and MQF together can supply),
  and the gain stage's pair and cascode (both lvt PMOS thresholds fall at 85 C while the
  constant-gm tail current peaks). Fix: M4 720/0.5, M2 144/0.35, MQF narrower, the gain pair
  96/0.35 on a 24-unit tail with its body on vdd, RL 74/1, and the fast die at code 3. Two project
  rows hold the case (`peak_fast_hot_low`, `enc_fast_hot_low`).
- Tried and not kept on the way: the gain stage's cascode level alone (RVC 45-50, gain stayed
  4.4-4.8); MAP 6/1, 16/1 (M3 in triode everywhere) and 15/0.5 (rise 5.2 ns at the crossing); MQF as
  a standard-threshold device (the booster railed low when cold); followers with the body on vdd
  or narrower (the sinks went into triode at ss_cold, gain 3-8); an NMOS-input gain stage with NMOS
  followers (no room for a load at 1.71 V, gain 3.1 at ss); booster mirror 12/1 (ENC +17-25 e-);
  40/1 sinks (chain tau 1.45 ns); a 30-unit tail (gain 10.3 at the crossing); code 7 at ff with RL
  70/1 (peak 92 mV at the crossing); code 1 at ss (closed the DAC pass's VTH1 window at ss_hot).
- **The fix slowed the pulse.** t_peak rose to 4.7-6.2 ns over the corners and the chain's output tau
  to 0.78-1.22 ns (pulse and noise benches, schematic), because the gain stage's larger load and
  followers at lower current add to the chain's pole. The peak now meets its 115 mV aim at every
  corner and the ss_hot peak is within 8% of ss_cold's.

## Front end, fourth cut

- **ENC 204.4 e- at ss, 85 C with res and cap low** (noise, benches/rescap.sh, schematic). The NMOS
  booster's noise reached out as a voltage on n1 through the gds of M1 (1.3 mS there): of the 151 e-
  load share the mirror MQM2 gave 92 e-, then M4 74, MQA 56, MQB 51 and MQM1 34 e-, peaking at
  30-100 MHz where the TIA's pole pair peaks (tia_q 1.28). MQB sat in triode above the 4/1 mirror at
  tt, ss_hot and ff, 85 C, 1.71 V, which held n1 30-70 mV above vcasnf. Fix: the booster pair's body
  on vdd (qt 0.1 V higher, MQB saturated at the four corners), the mirror degenerated by 3.4 kOhm,
  and RVN 54, so M1 keeps about 0.35 V at ss, 85 C. ENC 183.8 e- at that crossing and 147.6 / 169.8 /
  139.1 / 135.3 e- at tt / ss_hot / ss_cold / ff_cold; no signal-path device moved, so the peaks
  changed by 0.5% or less. The booster's phase margin fell by about 3 degrees (51.1 deg at ff_cold,
  stability). Tried and not kept (noise rerun at the crossing, peak at ff, 85 C, 1.71 V): body on vdd
  alone, 215.0 e- (n1 fell 28 mV and M1's gds rose to 1.57 mS); RVN 52, 60, 64 and 72 with or
  without the body change, 184.4-198.7 e- but 94.4-106.8 mV there, because M2 is squeezed; a 4/2
  mirror, 189.4 e-; degeneration of 5 and 7 um, 177.6 and 178.2 e- but 99.2 and 81.1 mV (MQB and M2
  in triode at ff, 85 C).
- **At ff, 85 C, 1.71 V the detector pass's level was still rising when the event came** (about
  3.5 mV per 100 ns, 26.0 mV against 10.7 mV in the DAC pass; pulse, schematic; the same on the design
  before this cut), so the fast die's windows there were read on a moving level. With the DAC's inj
  held off `in` the level stood still at 12.3 mV (pulse deck rerun by hand). In normal mode the
  DAC's low rail vl floated, and leakage lifted it from 0.20 to 0.29 V between 0.3 and 0.8 us, and gi
  with it, so the subthreshold current of MSI from `in` kept growing. Fix: MVLOFF holds vl at vss while
  test_en is low (level 11.6-12.5 mV from 0.5 to 0.8 us in the same rerun).
- **At ss_hot with res and cap low the channel miscounted** (3 detector and 6 DAC-pass slots with the
  slow die's thresholds; 6 and 11 before this cut; channel rerun by benches/rescap.sh, schematic).
  The pulse there undershoots by 17%, and the slow die's VTH2 lies 16 mV above that die's DAC-pass
  window; the VTH2 window common to it and the nominal slow die is only 10 mV wide. Fix: the trim
  table takes the die's resistor corner (trim_rc) as well, since the test program places each die's
  pair from its own DAC pass, and a slow die with low passives gets 45.8 and 108.6 mV: 0 slots in
  both passes (make record-channel-passives).

## DAC, third cut

- **Charge followed the dump buffer's offset at 13 aC per mV.** The gate drive made before it broke,
  so inj and dump were joined through the pair for about 80 ps at each edge. Fix: break-before-make
  (MGIE, MGDE in series with the pull-ups), half-size NMOS dummies, a lower off level vl and the
  NAND pull-downs at L = 0.32. The sensitivity fell to 2.5-3.1 aC per mV and the 30 mismatch samples
  at tt to 153.2-178.0 aC (30 of 30 in the row).
- Tried and not kept: break-before-make with the old PMOS dummies (edges of 380 aC, because the
  switch's channel charge stays on the floating common node); weaker pull-ups with make-before-break
  (charge fell to 138 and 77 aC); a doubled buffer tail (edges moved 4 aC); the buffer pair at L = 1
  (offset sigma 2.5 mV); loads at 4/8 (3.7 mV systematic offset); a 160 kOhm poly resistor into the
  buffer's gate (edges of 31-57 aC at ss_hot and ff_cold, and three times RF's noise on in).
- **The running DAC put its buffer's noise on in.** With the DAC on in, as in the channel, the
  noise bench read 318 e- at ss_hot against 185 e- without it: the buffer's tail and input devices
  (MPT, MP1, MP2, MPB) reached in through the gate of MP1. The bench had not held the DAC before.
  Fix: test_en low powers the DAC down (MIBOFF sinks the mirror's reference, MRBS and MPBOFF stop the
  buffer and vl bias) and MGS opens the buffer's gate from in. The DAC then puts 6.7 fF on in in
  normal mode (83 fF powered down without MGS). The noise bench now holds the DAC and Cw_in.
- **The stability bench then found no crossover** on the DAC's loops in normal mode, where the
  powered-down DAC's loops are open (CI's spec check ended in an error). Fix: the bench takes the
  DAC's loops in test mode only. The startup bench likewise stopped watching the DAC's mirror gate,
  which now drifts down slowly in normal mode.
- **The first test-entry bench read 65 to 416 aC for a settled DAC that injects 162 aC.** Each
  window edge moves a few hundred aC through the meter between `cdet` and the TIA, which cancel to a
  few aC, and the coarse steps of a 7 us run left tens to hundreds of aC of that in the sum; at a
  0.5 ns step the trapezoidal rule also rang on the meter's current. A grid of PULSE sources with a
  pulse count was meant to force 5 ps steps at the edges, but ngspice set no time points at its
  repeats. Fix: a PWL grid written by `benches/entry_stim.py` (5 ps from 0.3 ns before to 1 ns after
  each edge, as in the dac bench), steps of at most 0.2 ns elsewhere, and the charge read from an
  integrator on the meter (dac_entry, tt: 162.62 aC settled against 162.63 aC at a 50 ps step and
  162.4 aC in the dac bench). The DAC then settles within 2-3 us of `test_en` (dac_entry, every
  corner, schematic), where the self-test sequencer waits 5.12 us.
- **Open: at ss_cold the settled charge depends on how long the self-test level has been high.**
  The dac_entry bench reads 173.7 aC at ss_cold (162.6 / 153.8 / 169.6 aC at tt / ss_hot / ff_cold)
  where the dac bench reads 165.4 aC (162.4 / 153.4 / 168.9 aC). With test_en high from the supply
  ramp the same deck reads 165.8 aC 150 ns after the level rises and 173.5-174.9 aC from 400 ns on;
  the dac bench raises the level 2.7 ns before its window, and reads 165.5 aC with its window moved
  from 2.4 to 5 us. A 50 ps step gives the same 173.7 aC, and trig's width at half swing matches the
  dac bench's within 3.5 ps, so neither the bench's step nor the window at trig explains it; the
  cause is not traced. Both figures are inside the 136-184 aC row, but 173.7 aC is above the
  150-170 aC aim that the dac bench meets.

## Discriminator layout, second cut

- **Comparator 2's 3.53 mV offset sigma was sampling, not wiring.** Both comparators are one cell
  and their extracted wiring matches within 0.01 fF; a 30-sample sigma scatters by about 13%, and
  each layout change renumbers the extracted devices, so the fixed seeds draw afresh (the schematic
  gave the reverse split, 2.87 and 2.56 mV). The offset's sensitivity to each device group put the
  true sigma near 3.1 mV, 2.0 mV of it from the StrongARM pair. Fix: the pair 24/0.5 in place of
  12/0.5 (2.95 and 1.85 mV, offset, tt, 30 samples, extracted).
- **No single wire set the +1.3 mV systematic offset.** The load resistor strings were linked at
  1-3-1 against 3-1-3 pitches (about 1 mV), and the x nodes move the offset by 1.8 mV per 0.4 fF.
  Fix: mirror-image resistor chains (B A A B A B B A), equal sp/sn spans and the track order vcb sp
  sn; the offset is now under 1 mV at every corner and the decision bench's 1 mV case decides.
  Tried: interleaved loads (-0.5 mV), outputs in the centre (-0.59 mV), xa on the second track
  (-3.85 mV), equal xa/xb spans (-5.9 mV), other track orders (-1.3 and +3.0 mV), trimmed sp/sn
  lengths (not monotonic).
- **The x nodes carried 14 fF on the upper tracks, and the 1 um SR latch drove 20 fF of c1 wire**
  (0.37 ns of the 1.56 ns decision at ss_hot). Fix: the x nodes and tail on the preamp's source
  tracks, the NAND latch and the second inverters' NMOS at 2 um (1.45 ns at ss_hot). The slow 1 mV
  case at ss_hot had put the SR latch into its forbidden state (both outputs near 0.70 V).
- **Kick from the track order.** inp lay between csn and csp (8.5 fF) while inn had only csp beside
  it (4.3 fF), so the cascode nodes' common swing became a differential kick. Fix: thp csn inp inn
  csp thn (0.71 mV at ff_cold, decision bench, extracted).

## Error model, self-test logic and flow

- **The model's `.noise` saved nothing** ("no data saved for Noise analysis") while its deck had a
  `.save` line. Fix: no `.save` in `model/decks/front.sp`.
- **`wrdata drift_ac_$tc.txt` failed** ("tc.txt: no such variable"): ngspice reads `.txt` as part of the
  variable's name. Fix: file names without an extension there.
- **`reset` after `alterparam` put the temperature back to the deck's**, so the drift loop ran three
  times at one temperature. Fix: the loop sets `option temp` and never resets.
- **Placement took the lower edge of a flat stretch.** With little noise, missed = erroneous = 0 over
  a range of VTH2, and the crossing search returned its first point. Fix: `crossing()` takes the middle
  of the stretch.
- **The slow die's model-placed VTH2 left the DAC pass's window at ss_hot.** Placed on the detector's
  event at 27 C, VTH2 came to 134.6 mV, 11.8 mV below the DAC pass's window at ss_hot (146.4-198.4 mV,
  pulse, schematic), and the channel there miscounted 6 slots of the DAC pass, one after each pair and
  the triple. The DAC's event reaches the first sample later than the detector's, so a pair's tail
  stays above that VTH2. First fix: the test pass got its own pair, placed by the same rule on the
  DAC's transistor event at the strobe's fixed phase with the test mode's noise; its ss VTH2 came to
  144.2 mV, still 2.2 mV below that window, and the test pass miscounted 3 slots at ss_hot (channel,
  signoff sim). Cause: the DAC's dump buffer doubles the noise in test mode, which pulls the
  missed = erroneous point to the pile-up side. Fix: the test pair is placed without noise and takes
  each fixed-phase window's middle (ss 68.0 and 161.5 mV, 15.1 mV inside at ss_hot, pulse, CI).
- **d_cosim hangs on a second transient.** After `reset` (or a second `tran`) the Icarus run behind
  d_cosim does not restart: with `reset` ngspice waited forever, without it the outputs stayed frozen.
  Fix: the channel bench runs its detector pass and its test pass as two ngspice processes
  (`benches/channel.py`).
- **An adc_bridge with a dead band gives Icarus two rising edges a clock edge.** With in_low 0.6 V
  and in_high 1.2 V, the bridge passes through X, and 0 -> X -> 1 is two posedges in Verilog. Fix:
  in_low = in_high = vdd/2. d_cosim's own output delay defaults to 1 ns; it is set to 10 ps.
- **Bit order of d_cosim's vectors.** The instance lists each vector's bits MSB first, so the clock
  landed on the wrong input at first. Fix: the wrapper's vectors and the instance's lists are written
  in that order (`rtl/selftest_cosim.sv`).
- **Cocotb's runner drops a PYTHONPATH passed in extra_env.** Fix: `benches/logic.py` puts the model's
  path on `sys.path`.
- **The cocotb bench released `hit` one slot early** when the last read repeated the one before (dark
  3 instead of 4 in a zero-length frame). Fix: the driver holds `hit` to the end of the last read.
- **The falling-edge check of inj_level drifted between tests**, because each cocotb test starts its
  own clock. Fix: it measures from each run's start edge.
- **Ripple adders.** The platform's adder map built half-adder chains that left a 16-bit count 1.2 ns
  short at the slow Liberty view. Fix: an empty ADDER_MAP_FILE, so ABC builds the adders.
- **Setup at the slow Liberty view (ss, 1.60 V, 100 C, 5% derate) failed by 1.244 ns** on the first
  sequencer. Cause: the 16-bit zero test of the slot counter fed the next state, which cleared and
  enabled every counter; the decremented count fed the LFSR's step; hit reached the saturating counters
  through a half-cycle path; a latency mux4 took 1.5 ns. Fix: registered phase-end flags, the run's
  start decoded from the state, hit stored on the edge that ends its slot and counted one edge later,
  latency held one-hot, and the level formed a slot ahead so the falling-edge flop takes it from a
  register (+0.262 ns, flow, routed). A first restructure reached only +0.050 ns, limited by the LFSR's
  feedback into the falling-edge flop. The worst path left is that flop to its port (clock tree 0.73 ns,
  the kit's falling-edge reset flop 0.87 ns, the output buffer 0.24 ns).
- **The logic bench stopped importing on main** once `benches/channel.py` existed: it shadowed
  `benches/logic/channel.py` on the bench's path. Fix: the logic bench's module is
  `benches/logic/channel_hits.py`.
- **The fast die misses the error rate at every trim code.** Cause: its peak halves from -20 to
  85 C (241 to 121 mV at 1.89 V, model), so a pair placed at 27 C misses about a fifth of the events
  hot, and the tall, short pulse cold double-counts events whose first two samples both stand above
  their thresholds. Attempts, each code with both pairs placed again at ff 27 C, error rate at
  ff_cold / ff 85 C 1.71 V / ff 27 C (model): code 0 15.93 / 24.20 / 14.66%, code 1 14.89 / 22.91 /
  13.19%, code 2 13.66 / 22.88 / 11.83%, code 3 12.31 / 22.49 / 10.37% (kept), code 4 13.89 / 20.77 /
  12.32%, code 5 12.71 / 20.59 / 10.85%, code 6 11.61 / 20.96 / 9.64%, code 7 10.55 / 22.88 / 8.57%;
  and thresholds alone on a 10 mV grid, no better than 11.7% at ff_cold. Fix: open; the gain of the
  fast die must hold over temperature.

## Front end, fifth cut

- **At ff, 85 C, 1.71 V the channel missed 7 of the 21 events of the 64-slot pattern** (channel
  detector pass, `signoff/crossings.toml`, front end schematic, discriminator extracted), and with
  res and cap high it missed 7 and counted one slot twice, with a 95.7 mV peak (noise). The fast die's
  peak fell from 210.8 to 111.0 mV between -20 and 85 C at 1.71 V (noise), so VTH1, placed at 27 C,
  stood 9.7 mV under a lone event's first sample, and the undershoot of an event three to six slots
  before pulled the next one under it. The benches had run the channel at the four locked corners
  only. Two causes:
  - The TIA's boosted cascodes looked like a capacitor on `out`. Beyond its booster's crossover a
    boosted cascode's output admittance is about that of 1/(Rout x 2 pi f_u), with Rout the cascode's
    own output resistance, and that collapsed hot: n1 followed vcasn = Iref x RVN up to 0.43 V and left
    M2 27 mV over Vdsat, MQB sat in triode above its mirror, p1 stood only MAP's bare Vsg (0.30 V) under
    vdd, so M4 had 46 mV, and M3 ran at a 0.51 V Vdsat. The core's output capacitance at 30 MHz grew
    from 0.40 to 0.90 pF, the TIA loop's crossover fell from 88 to 44 MHz, tia_q rose from 0.84 to 1.08
    and the TIA's own peak fell 25%. Fix: vcasn half of a Vgs replica of M1 (0.36-0.38 V at every
    corner), a native booster mirror with a Vgs multiplier (MQB 150 mV over Vdsat there), a
    differential PMOS booster that holds p1 at vdd - (10 uA + Iref) x RVP, and M3 192/0.35. Every TIA
    core and booster device keeps 100 mV or more over Vdsat at the four corners and at that crossing.
    The TIA's A0 is 3295-4919 at the four corners and 1557 at the crossing (1009 before; |v(out)/v(in)|
    at 100 kHz in the noise deck, schematic).
  - The gain stage's pair and cascode lost their intrinsic gain hot. The constant-gm tail holds gm, but
    the current rises 50% from -20 to 85 C while the room between the tail node and dn shrinks, so the
    cascode sat 33-45 mV over Vdsat with gm/gds near 4, and the cascoded pair's output resistance fell
    to about RL. Fix: the cascode 144/0.35, RVC 70, followers 36/0.35, sinks in four fingers and the
    pair in 4 um fingers: chain gain 13.26 against 17.41 at -20 C (was 11.5 against 16.9), every device
    100 mV or more over Vdsat there.
- **The higher A0 shortened the pulse.** With A0 in the thousands, Cin/A0 no longer added to CF_eff,
  so tau_F fell and the pulse decayed faster than the trim table's windows had assumed. Fix: RF
  segments 53 um long (41 before), which lengthens every code (tt code 3 5.76 ns, trim table ladder).
  With both, the peak at ff, 1.71 V is 258.8 / 182.3 mV at -20 / 85 C, tia_q 0.51-0.61 at the four
  corners and 0.69 at the crossing, and the ENC 140.5 / 159.2 / 129.9 / 129.8 e- at tt / ss_hot /
  ss_cold / ff_cold, 5-11 e- under the fourth cut's (noise, schematic). The model placed every pair
  again (`make thresholds`), and at ff, 85 C, 1.71 V the channel counts every slot of the pattern.
- **The fast die with high passives counted the slot after a pair's and a triple's last event
  again** at 85 C, 1.71 V (2 slots; channel detector pass, `ff_hot_low_passives_high`). Its tau_F at
  code 3 is 8.45 ns against 4.12 ns with low passives (27 C), and its VTH2 windows at -20 C, 1.89 V and
  at 85 C, 1.71 V did not meet (291.8 .. 414.3 against 217.3 .. 266.0 mV; pulse, schematic), so no
  pair could serve it. Fix: the trim table reads the die's resistor class (`trim_rc`, which the test
  program measures; in the decks the kit's sheet resistance of res_high_po) and gives that die code 0
  and a pair of its own. The centre of its pulse windows' overlap, VTH2 229.8 mV, lost a pair's second
  count at 85 C, 1.71 V (6 slots), since a pair's second sample there is 9.5 mV under the sum of two
  pulses; 215.0 mV counted the slot after a triple again at -20 C, 1.89 V (1 slot); 222.0 mV counts every
  slot at both ends (channel detector pass). `benches/rescap.sh` no longer sets `trim_rc`: the
  swapped resistor include carries it.
- **The bias tree's share of the ENC rose over its 15 e- budget line** (18.2 / 19.1 / 15.8 / 16.0 e-
  at tt / ss_hot / ss_cold / ff_cold against 10.2-14.1 e- on the fourth cut; noise, enc_bias_e,
  schematic). Cause: the fifth cut's booster references copy the constant-gm reference's current
  (vcasp = vdd - (10 uA + Iref) x RVP), so that reference's noise, mostly MRNA's (.noise, tt), reaches
  the TIA by one more path. No fix in this cut; it adds about 1 e- to the total (pending `bias_noise`).
- **The planted fault `gain_load_doubled` stopped applying** (CI: patch exited with 1) once the gain
  stage's load became 73/1: its patch still changed a 74/1 line. The patch now doubles the 73/1 load.
- Tried and not kept on the way (noise bench, schematic): RVN 44 with a 12/1 booster mirror (peak
  115.7 mV at the crossing, ENC +9 e- at tt); RVN 44 with a 20 um booster pair, M3 192 and a 15 um MAP
  (MQB 115 mV into triode, M3 at 56 mV at ss_cold); a regular-threshold booster pair to lift qt (ENC
  163-173 e- at tt); the native mirror as a plain diode (its Vds - Vdsat equals its threshold, 11-68
  mV); vcasp from ibias alone (M4 73 mV at the crossing); PMOS booster compensation of 6, 10 and 14 um
  (25-31 deg, 48 deg, and tia_q 0.78 at the crossing); the PMOS booster with 4 um devices (ENC 154.6
  e- at tt); in the gain stage a 96/0.5 cascode (pair at 13 mV), the cascode's body on vdd and 48/2
  sinks (chain tau 1.18 and 1.49 ns at tt), 16-unit follower bias (ENC +2-3%), 20/0.35 followers (sinks
  in triode, gain 11 at every corner); for the fast die, codes 1, 5, 6 and 7 (model error rate 13.28,
  11.09, 9.99 and 9.38% at ff_cold against 10.93% at code 3; not carried through the pulse and
  channel benches).
- **The gain stage still falls 24% from -20 to 85 C at ff, 1.71 V.** Its output resistance (sinks
  about 40 kOhm, the cascoded pair about 35 kOhm) falls to about twice RL hot; holding it within 10%
  would take devices longer than the chain's tau and the TIA's load allow. With res and cap high at
  that crossing the cascodes keep only 65-79 mV, because the lower Iref lowers the tail node.
- **ss_hot: the slot after a pile-up counted again for events a little later in their slot, and the
  channel bench had timed its events from ahead of its clock buffer.** As filed, on the fourth cut's
  slow-die pair (VTH2 134.6 mV), the 64-slot pattern with its events 0.2 ns after the clk pin's edge
  gave 2 erroneous counts at ss_hot, while the channel bench, whose events were timed from its clock
  source ahead of a kit clkbuf_4 (0.17 ns at ss_hot), started them 0.03 ns after the pin's edge and
  counted right. Cause: that timing, and a slow-die VTH2 placed where missed = erroneous at 27 C that
  sits at the foot of its window at ss_hot, where the pulse is slowest (t_peak 5.87 ns) and a pile-up's
  tail highest; an event later in its slot is sampled earlier on that tail. On this cut (VTH2 178.1 mV)
  the mended bench, with clock and strobe at the pins, still counted the 64-slot pattern right at
  ss_hot, but a pattern of runs of one to five events counted the tails of the runs of three and four
  again with the events 0.5 ns after the edge, and at 0.2 ns with VTH2 170.0 mV (not with 174.0 mV;
  channel detector pass, front end schematic, extracted discriminator). Fix: `model/place.py` holds
  each VTH2 inside the span in which the noiseless model counts the random pattern right for events 0
  to 0.5 ns after the edge at every corner of its process. The slow die takes 185.5 mV (span 185.5 ..
  261.0 mV); its model error rate is 6.07% at ss_hot (7.09% before) and 7.11% at ss_cold (6.18%).
  With 186 mV the runs of one to five count right with the events at 0.2, 0.5 and 0.6 ns, and a
  triple's tail counts again at 0.7 ns. The new row `function_early` runs the 64-slot pattern with its events at 0.5 ns;
  with 178.1 mV it counted the slot after the triple again at ss_hot. The model's DAC deck now drives
  the strobe at its pin as the bench does, and the test pairs were placed again (ss 91.5 / 197.5, tt
  132.5 / 264.5, ff 127.5 / 244.0 mV). Not tried: a shorter tail for the slow die, which has the
  shortest code already and whose pulse speed is out of reach in this gain stage (pending
  `pulse_speed`).
- **Pile-ups at random phase: the transistor channel loses the later events of a pile-up.** As filed,
  five random half-occupied patterns of 160 slots at random phase through the whole channel gave
  11.7% at tt and 13.4% at ss_cold with the model's noise and offsets added to the transistor
  waveforms, where the model reported 6.18 and 7.11%. The new `pileup` bench (seed 51, 410 events)
  gives 10.73% at tt and 11.95% at ss_cold, against 6.10 and 4.63% from the model on the same events
  and noise. Cause: the gain stage's sinks (24/1, Vdsat 0.17 V) sit under dn, which rests at vcm less
  the follower's Vgs (0.27 V at ss, -20 C), so the static transfer falls 10% short at a 248 mV output
  at tt and 208 mV at ss_cold, at VTH2 (front end DC sweep, schematic). Two events less than 2 ns
  apart drive the dn sink into triode; the common-mode loop then moves both sinks, and the two sides,
  at different operating points, turn that into a differential loss. 10 ns after the last of three
  events 1.5 ns apart the output is 67 mV (tt) under the sum of single pulses (front end alone). The
  model superposes the small-signal pulse, so it places VTH2 in a linear world.
  Tried, and not kept: sinks 48/0.5 (Vdsat about 0.1 V), followers 48/0.35 (dn 35-40 mV higher) and
  RVC 75/1, with the error model passing its summed pulses through the chain's static transfer (a DC
  sweep of the front end) and the pairs placed again (ss 86.0 / 180.5, tt 117.7 / 218.1, ff 114.0 /
  173.8 mV). The static transfer then fell 10% short at 422 mV (tt) and 333 mV (ss_cold), and
  `pileup` gave 6.10 / 4.39 / 7.80% at tt / ss_hot / ss_cold with the model within 0.0 / 0.2 / 1.5
  points. But the chain slowed (output tau 1.09 ns at tt and 1.39 ns at ss_hot, against 0.98 and
  1.22; t_peak 6.11 ns at ss_hot), and the slow die lost its VTH2: with the events 0.5 ns after the
  edge the channel counted a triple's tail again at ss_hot with VTH2 at 180.5, 181.5 and 183.0 mV
  (channel_late), while the model's error rate at ss_cold passes 8% above 182 mV. The test pass at
  ss_hot miscounted 3 slots after a run of seven events with the test VTH2 at 193.5 mV. The fast die
  with high passives had dn at 0.56 V at 85 C, 1.71 V, the cascode 67 mV and the pair 77 mV over
  Vdsat, and its VTH2 no longer served both ends (channel detector pass: 222.0 mV, 15 slots at 85 C;
  196.8 mV, 11 there and 1 at -20 C, 1.89 V; 188.0 mV, none and 5). With the static transfer in the
  model the planted `gain_load_doubled` was no longer caught (2.0% peak agreement at ff_cold). The
  circuit and pairs stay as they were, and the rows `error_rate_pileup` and `model_pileup` are
  pending. On the front end alone (the shortfall 10 ns after the last of three events 1.5 ns apart,
  as a fraction of the peak, tt; 0.295 as built) the sizes tried gave: sinks 48/1, 0.242; sinks
  96/1, 0.191, with the peak 8% lower at ss_cold; followers 72/0.35, 0.075, with the cascode 3 mV
  over Vdsat at ff, 85 C, 1.71 V; sinks 48/1 with followers 54/0.35, 0.099 (cascode 54 mV there);
  sinks 48/0.5, 0.114; with RL 55/1 as well, 0.114 and the peak 14% lower at ss_cold; the cut above,
  0.065. The conflict is dn's level, set by the follower's Vgs, which spans 0.27 V (ss, -20 C) to
  0.56 V (ff, 85 C, 1.71 V, high passives): the sinks need it high at the slow corners and the pair
  and cascode need it low at the fast hot one.

## Gain stage, sixth cut (pile-ups), not kept

- **Pile-ups at random phase, second attempt: bleeders at the cascodes' sources.** The sinks'
  headroom under dn could not be bought from dn's level (the cut above), so the current through them
  was cut instead. Two NMOS bleeders 14/2 (7 fingers of a 2/2 diode fed by one reference unit) at xn
  and xp took 0.51-0.54 of each pair half, and the cascode (96/0.35), the sink and RL carried the
  rest: the sinks 26-90 uA over the corners against 68-208 uA. With sinks 8/0.35 and RL 72/1 (below)
  the front end's static transfer fell 10% short at 380 mV at tt and 311 mV at ss_cold, against 248
  and 214 mV, and 10 ns after the last of three events 1.5 ns apart the output was 0.077 (tt) and
  0.050 (ss_cold) of a single peak under the sum of single pulses, against 0.296 and 0.197 (DC sweep
  and transients of the noise bench's circuit, schematic, scratch decks). With the pairs placed
  again by `make thresholds` (ss 93.3 / 182.4, tt 128.5 / 232.8, ff 130.1 / 187.8 mV), `signoff run`
  gave `pileup` 7.32 / 6.34 / 7.56% at tt / ss_hot / ss_cold with the model within 0.98 / 0.24 /
  1.22 points, the model's error rate 6.87 / 6.90 / 7.38% (11.55% at ff_cold), ENC 128.0-160.5 e-,
  chain output tau 0.64-1.01 ns (0.79-1.22 before), t_peak 4.95 / 5.57 / 4.97 / 4.35 ns, every loop
  53 deg or more, and the crossings' detector pass 0 slots (`signoff sim`). But `function_early`
  counted the slot after a triple again at ss_hot (1 slot), with VTH2 at 182.4, 184.0 and 186.0 mV
  alike, so the circuit and pairs went back to the fifth cut. Cause: the model samples `outp - outn`
  0.25 ns before the clock edge (`errormodel.LAG`), but the channel's comparators decide on it as it
  was about 0.4-0.5 ns before the edge at the slow corners: read at lags of 0.25, 0.4, 0.5 and 0.6
  ns, the `pileup` waveforms' noiseless decisions differ from the channel's own hit in 18 / 10 / 12
  / 18 slots at ss_hot and 31 / 15 / 11 / 11 at ss_cold (15 / 15 / 16 / 24 at tt). With events 0.5
  ns after the edge, b + P2 + P3 + P4 after a triple at ss_hot is 177.7 mV on the model's pulse with
  a 0.25 ns lag and 187.2 mV with 0.5 ns. The fifth cut's compression had lowered such tails (10 ns
  after three events 1.5 ns apart, 0.183 of a peak under the sum at ss_hot), which hid the
  difference; a linear gain stage shows it. With a 0.5 ns lag the model's early span for ss starts
  at 188.5 mV (179.0 with 0.25 ns), and its error rate at ss_cold is 7.39% at VTH2 188 mV and 7.92%
  at 192 mV (8.29 and 8.96% with 0.25 ns; model figures of this cut, not run through the benches).
  So a model that samples at the comparators' measured lag may find a slow-die VTH2 that serves
  both; that was not carried through on this cut.
- **Bleeders copied straight from one reference unit took nearly all the pair current at ss, -20 C**
  (75 of the 78 uA of each half with 8 units, where 52 were meant; scratch .op of the noise bench's
  circuit). Cause: the unit, with its drain on the NMOS diode (0.83 V from its source), ran 20-44%
  above a tail unit, whose drain sits 0.35-0.55 V from its source, by channel-length modulation at L
  = 0.35. Fix: an lvt diode in series, which brings the unit to about the tail's Vsd: the bleeders
  took 0.51-0.54 of each half at every corner and at ff, 85 C, 1.71 V.
- **With the bleeders, 24/1 sinks and RL 58/1 the model's error rate at ss_cold rose to 8.39%**
  (7.11% on the fifth cut; model, pairs placed again, ss 90.6 / 182.6 mV), though `pileup` gave
  5.85% at tt with the model within 0.24 points (with the fifth cut's pairs and model figures).
  Cause: the small-signal chain gain fell 4.2% at ss_cold and 1.8% at ss_hot against the fifth cut
  (14.81 against 15.45, 16.60 against 16.90; noise), so the slow die's VTH2, placed at 27 C, sat
  higher on the cold pulse. The devices' output resistance in the load falls as their current rises
  hot and holds the hot gain down; at a third of the current the sinks' share of the load fell. Fix:
  sinks 8/0.35 in two fingers, the W/L of 24/1, with RL 72/1: their output resistance falls more as
  the current rises hot, so the cold gain was 0.920 of the hot against 0.892 (0.914 on the fifth
  cut), and a third of the drain junction on dn made the chain faster (output tau 0.81 ns at tt
  against 0.98; noise). Tried on the way (scratch .op and .ac): RL 65/1, 0.898; a 144 um cascode,
  0.891; 5 bleeder units, 0.896; sinks 48/2, 0.890; 12/0.5 with RL 64/1 and 70/1, 0.907 and 0.912.
- **`benches/rescap.sh` can't rerun a command bench whose deck runs in its own folder** (channel,
  high passives at ff_cold): it passes relative paths as SIGNOFF_DIR, and `benches/channel.py` runs
  ngspice with that folder as its working directory, so ngspice found no deck. Not fixed here.

## Gain stage and error model, seventh cut (pile-ups, the comparators' lag)

- **The model read `outp - outn` 0.25 ns before the clock edge; the comparators read it 0.30-0.46 ns
  before it.** The 0.25 ns came from a 50 mV/ns ramp into the discriminator through 0.7 kOhm (an
  earlier cut's note in `benches/pulse.sp`), not from the channel's own pulse at the pins that the
  model's pulse describes. Fix: the model bench measures the
  lag at each corner (`model/decks/lag.sp`). It clocks the discriminator on the model's own front end
  and bisects the start of one event until comparator 1, at the stored VTH1, just decides high at
  one edge. It then reads when the deck's own event, with the clock held low, rises through VTH1
  plus the comparator's offset. The edge less that instant is the lag: 0.401 / 0.455 / 0.439 /
  0.298 ns at tt / ss_hot / ss_cold / ff_cold, and 0.363 ns at ff, 85 C, 1.71 V (model, seventh
  cut). The model, the pulse bench's margins and the pileup bench's sampled decisions all read vd
  at that instant, and `make thresholds` placed every pair again.
- **On a falling tail the comparators read vd later still, which one lag does not carry.** The same
  bisection on the tail of a lone event, with comparator 1 deciding low after a high, gave 0.55 /
  0.65 / 0.61 / 0.43 ns at tt / ss_hot / ss_cold / ff_cold. On the rising edge it gave 0.40 / 0.45 /
  0.43 / 0.30 ns. These are scratch decks on the model bench's circuit, with the fifth cut's pairs;
  the fifth cut's circuit gave 0.54 / 0.64 / 0.58 / 0.42 on the tail and 0.41 / 0.48 / 0.48 / 0.30
  on the rise. The tail is 3-4 times slower than the rise. So at ss_hot either the comparator keeps
  its last decision by about 5 mV, with a lag near 0.37 ns, or it trips about 3 mV above its static
  trip point while the input moves, with a lag near 0.49 ns; these two runs can't tell which. The model takes the rising-edge lag and
  carries neither; its agreement with the transistors on pile-ups (below) is the check. Not fixed.
- **Pile-ups at random phase, third attempt: the second attempt's gain stage with the measured lag,
  kept.** The circuit is the second attempt's: bleeders 14/2 at the cascodes' sources, cascode
  96/0.35, sinks 8/0.35, RL 72/1. `make thresholds` placed the pairs at ss 91.8 / 187.0 mV, tt
  128.4 / 235.2 and ff 128.7 / 188.7. The slow die's balance, 185.2 mV, lies under its early-event
  span (187.0 .. 272.5 mV), so it takes the span's foot. `signoff run signoff/huedisc.toml` then gave:
  - `pileup` 6.59 / 4.88 / 7.80% at tt / ss_hot / ss_cold, with the model 0.00 / 0.73 / 1.95 points
    away. Both rows are met; they stood at 10.73 / 5.61 / 11.95% and 4.63 / 0.73 / 7.32 points;
  - `function_early` 0 slots at every corner, where the second attempt counted a triple's tail
    again at ss_hot with VTH2 182.4-186.0 mV;
  - the 64-slot pattern in both passes and the sequencer's counts: 0 at every corner;
  - the model's error rate 6.40 / 6.00 / 7.50%, and 11.41% at ff_cold, which stays pending (10.95%
    before). At ff, 85 C, 1.71 V it is 8.72% (9.06% before);
  - every other row held.
  The crossings' detector pass counted every slot with low and with high passives, and the peak with
  high passives is 152.0 mV (`signoff sim signoff/crossings.toml`). The special dies' pairs, kept from
  the fifth cut, still count every slot: the slow die with low passives in both passes at ss_hot,
  and the fast die with high passives in the detector pass at -20 C, 1.89 V (channel, by hand on
  swapped headers; `doc/records/`). `make crossings` met every block's rows. At ss_cold the row holds
  with no event to spare: 32 miscounts of 410 events (7.80%), where 33 would miss it.
- **`make record-peak` failed once the pulse bench's post took the corner's lag.**
  `benches/rescap.sh` ran `benches/pulse_margins.py` without `SIGNOFF_CORNER`, and the script
  refuses to run without it. Fix: `benches/rescap.sh` and `benches/samples.sh` pass the corner to
  the post and the command, as signoff does.
