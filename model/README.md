# Error model of huedisc

The model predicts how often the channel miscounts events that arrive at random phase, half the
slots occupied, at one corner. It is the `model` command bench of `signoff/huedisc.toml`
(`model/bench.py`), which simulates the front end and the discriminator at that corner through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (decks in `model/decks/`) and then counts, in Python, a long
seeded pattern through the sampled pulse, the noise and the double-threshold register. The shared
code is in `model/huedisc/`: `counting.py` (the counting rule), `errormodel.py` (the model's
equations), `pattern.py` and `wave.py` (readers), `channel.py` (the channel bench's stimulus).

## Equations

The pulse of one event is the inverse transform of the chain's transfer and the event's charge:

    p(t) = F^-1 { Z_TIA(f) A(f) I(f) }

with Z_TIA = (v(out) - v(vref)) / i(in) the TIA's transimpedance, A = (v(outp) - v(outn)) /
(v(out) - v(vref)) the gain stage's gain with its followers and both comparators as load, both from
`.ac` on a 2.5 MHz grid up to 10 GHz (and at 1 kHz for the DC value), and I(f) the spectrum of the
detector's 90 nA x 1.8 ns trapezoid (0.1 ns edges, 162 aC). The deck holds the bias cell fed 10 uA,
the trim table's selects, the 0.5 pF detector, the powered-down DAC and the discriminator with its
clock held low, as the noise bench does. Nothing is fitted to the transient: the model's peak is an
independent prediction of the transistor pulse, which the same deck runs as one event from the
operating point.

The comparators decide on vd as it was t_lag before the rising clock edge. The bench measures t_lag
at the corner (`model/decks/lag.sp`): the same front end with the discriminator clocked as at the clk
pin (5 ns, 100 ps edges), and one event whose start is bisected (10 halvings, 4 ps) until comparator 1,
at the stored VTH1, just decides high at one edge. On the deck's own event with the clock held low, vd
rises through VTH1 + off1 at t_cross after the event's start; t_lag is the edge less (the bisected
start + t_cross), `em.decision_lag`, printed as `lag_ns` and stored in the corner's figures. The
pulse bench's margins and the pileup bench's sampled decisions read vd at the same instant. The
differential output at the sampling instant of slot m is

    vd[m] = b + sum_k p(m T - t_lag - t_k) + n[m],     T = 5 ns,

with b the operating-point level of outp - outn, t_k the start of event k and n a Gaussian series
whose covariance at lag j is the output noise's autocorrelation at j slots,

    R(jT) = integral S(f) cos(2 pi f j T) df,   S from .noise at vd, 10 kHz to 10 GHz.

The comparators decide c1 = vd > VTH1 + off1 and c2 = vd > VTH2 + off2, where off1 and off2 are the
comparators' trip points less their thresholds, bisected on the extracted discriminator at the same
corner (`model/decks/offset.sp`). The register gives hit = prev ? c2 : c1, prev being the hit of the
slot before. The single-threshold figure counts a detection wherever c1 rises.

Hits are counted by `huedisc.counting.count` with L = 1. A detection in slot k matches the oldest
unmatched event of slots k-2 .. k-1. An event whose phase puts its start after the first sampling
instant (phase above T - t_lag) first shows two slots later, and the window covers it. In a run with
injection every unmatched detection is erroneous, and dark counts come only from a run with nothing
injected. The error rate is (missed + erroneous) / events.

## Runs at each corner

| run | pattern | figures |
|---|---|---|
| error rate | 40,000 slots with exactly 20,000 events at random, uniform phase in each slot | `error_rate_pct`, `missed_pct`, `erroneous_pct`, `error_rate_single_pct` |
| dark counts | the same slot count, nothing injected | `dark_counts` |
| phase sweep | the same kind of pattern with every event at one phase, 0 to 6 ns in 0.25 ns steps; past 5 ns the event falls in the next slot | `error_rate_phase_worst_pct` |
| VTH2 sweep | the error-rate run with VTH1 stored and VTH2 stepped by 2 mV | `sweep_vth2.csv` |
| 64-slot pattern | the committed pattern at the channel bench's phase (0.2 ns) | `pattern64_errors` |
| test pass | the error-rate run's size in test mode, every event at the strobe's phase (0.2 ns), with the stored test pair | `error_rate_test_pct` |

Every run uses fixed seeds, so a corner gives the same figures each time.

The bench also prints `peak_model_mv`, `peak_spice_mv` and `peak_error_pct` (absolute, against the
transistor pulse), the stored thresholds `vth1_mv` and `vth2_mv` it used, `level_mv`,
`noise_rms_mv`, `noise_rho1`, `noise_rho2` (correlation one and two slots apart), `offset1_mv`,
`offset2_mv` and `gain_drift_pct`. The drift figure is the spread of the model's peak over
temperature within the corner's process and supply: the transimpedance is simulated again at -20,
27 and 85 C, and `gain_drift_pct` = 100 (max/min - 1) of the three peaks. The budget is 15% ("the
peak moves at most 15% over temperature in a process"). Both ss corners print the same figure,
because they share process and supply.

Every run writes into its folder `pulse.csv` (`t_ns,model_mv,spice_mv`, the pulse above its level
from the event's start, 0-40 ns), `sweep_vth2.csv` (`vth2_mv,missed_pct,erroneous_pct,error_pct`),
`sweep_phase.csv` (`phase_ns,error_pct,error_single_pct`), `summary.json` (the corner and every
printed figure) and `figures.json` (the corner's figures for the logic bench, below).

## Thresholds are placed once, at room temperature, and held

VTH1 and VTH2 are set per die at test at room temperature and held over supply and temperature, like
rf_sel and cf_sel. `make thresholds` (`model/place.py`) runs the model bench with `MODEL_PLACE=1` at
27 C and 1.80 V on the corner of each process (ss_hot for ss, tt, ff_cold for ff, so with that
process's passives). In that mode the bench also prints `vth1_placed_mv` and `vth2_placed_mv`:

1. VTH1 is swept in 1 mV steps on 5,000 isolated events (one every eight slots) at random phase,
   with VTH2 out of reach, so that only VTH1 decides, to where missed = erroneous;
2. VTH2 is then swept on the random half-occupied pattern with that VTH1, to where missed = erroneous.

Where missed and erroneous stay equal over a stretch of the sweep (both zero, say), the middle of the
stretch is taken. This is the rule of Zaki and Nihtianov, "Characterization Challenges of a Low Noise
Charge Detection ROIC" (sections III-B and IV). The generator writes the pairs into `spice/trim.spice`
between its marker lines, keeping the pairs of the dies whose passives lie at the far end from their
process's corner, and then runs the model at the four signoff corners with the stored pairs, never
placing them again at a corner. A gain that moves with temperature therefore shows as missed counts
on one side of room temperature and erroneous counts on the other.

One more bound holds each VTH2 (`errormodel.vth2_window`): the span in which the noiseless model,
with the placed VTH1, counts 2,000 events of the half-occupied pattern right with every event at one
phase, taken at each phase from 0 to 0.5 ns after the clock edge (the channel bench's 0.2 ns and
0.3 ns more) and at every corner of the process, their common part. Below it a pile-up's tail counts
again, above it a pile-up's later events are lost. A VTH2 outside its span is moved to its nearer
edge, and that process's corners are run again. The slow die's balance at 27 C, 185.2 mV, lies under
its span (187.0 .. 272.5 mV), because at ss_hot the pulse is slowest and its tail highest, so it
takes 187.0 mV; tt (201.0 .. 375.0 mV) and ff (126.0 .. 388.0 mV) keep theirs. The spans go into
`model/figures.json` as `early_vth2_span_mv`.

## The test pair

In production test the DAC injects through the channel's strobe gate, test_en connects the DAC's
own 0.5 pF and turns its dump buffer on, and the tester applies a threshold pair of its own. A third
deck (`model/decks/front_test.sp`) holds the channel in that mode: the operating point, `.noise` at
vd with the strobe low, and one DAC event through the AND gate, the strobe at its pin and the level
through a kit buffer, as `benches/rig.inc` drives them. The kit cells are cut from the PDK's library into the run folder, because a command bench
gets none from signoff. The test pulse is that transistor event above its level. We take it rather
than an inverse transform because the DAC's current is not the detector's trapezoid. At tt its samples
at the 0.2 ns phase are 188.5, 135.4, 56.2 and 17.9 mV, against 188.4, 136.2, 56.6 and 17.9 mV in the
pulse bench's DAC pass. The offsets are the normal pair's, since the trip points move by a fraction
of a millivolt with the threshold.

The test pair is placed in the same run as the normal pair (`MODEL_PLACE=1`, 27 C and 1.80 V on each
process), with every event at the strobe's phase and without noise:

1. VTH1 on isolated events with VTH2 out of reach;
2. VTH2 on the half-occupied pattern with that VTH1, swept from the bottom, because at one phase the
   VTH2 window can begin below VTH1;
3. VTH1 again on the half-occupied pattern with VTH2 placed, so that pairs and triples bound it too.

At one phase both counts stay zero across a noiseless window, and the rule then gives its middle,
which leaves the most room for noise and for the window's drift over temperature. With the test
mode's noise the same rule put the slow die's VTH2 at 144.2 mV, on the pile-up side, 2.2 mV below the
DAC pass's window at ss_hot, and the channel's test pass there miscounted 3 slots.
The bench prints `vth1_test_placed_mv` and `vth2_test_placed_mv`, and `model/place.py` writes them as
`trim_vth1_test` and `trim_vth2_test`. At every corner it prints the stored test pair
(`vth1_test_mv`, `vth2_test_mv`), `error_rate_test_pct`, `level_test_mv`, `peak_test_mv` and
`noise_rms_test_mv`, and writes `figures_test.json` beside `figures.json`.

Note that the test mode is about twice as noisy as normal operation (60.9 against 28.9 mV rms at
tt), mostly between 10 and 100 MHz. The dump buffer's input pair (XMP1, 32/2) hangs on `in` through
XMGS, and the pair, its tail (XMPT, XMPB) and the test_en switch XMSWC in series with CDET each give
about 20 mV rms at the output (`.noise` contributions at tt). The test pass therefore miscounts
11-21% of random noisy events at the four corners (`error_rate_test_pct`, model), although its
noiseless samples sit inside both windows.

## Figures for the logic bench

`model/figures.json` is generated by `model/place.py` and holds, for tt, ss_hot, ss_cold and ff_cold,
the model pulse (`pulse_mv` every `pulse_step_ns`), `level_mv`, `noise_rms_mv`,
`noise_correlation` (lags 0 to 32 slots), `offset1_mv`, `offset2_mv`, the stored `vth1_mv` and
`vth2_mv`, `latency`, `lag_ns` and `slot_ns`.

    from huedisc.errormodel import load_figures, hit_stream
    figures = load_figures()["tt"]                 # corner -> figures
    hits = hit_stream(figures, injected, seed=1)   # detected bit per slot, as counting.count takes it

`hit_stream` draws the phases (uniform within each slot) and the noise from the seed, unless
`phases` (ns after each slot's clock edge, one a slot) are given.

## What is estimated

The noise is an estimate. ngspice's devices are silent in transient and it has no periodic noise
analysis, so the spectrum is taken by `.noise` at the operating point with the clock held low, and
its correlation between samples comes from that spectrum. The comparators' own noise, the kick of
their decisions on the shared inputs and the noise below 10 kHz are left out. The offsets are the
nominal die's systematic ones (mismatch off); a die's random offset (sigma 2.95 and 1.85 mV on the
extraction) adds to the trip point. The pulse is the small-signal answer at the operating point, so
it carries none of the chain's compression on a large pulse: `peak_error_pct` measures that for one
event, and the `pileup` bench for pile-ups. That bench runs the whole channel on random
half-occupied patterns at random phase and prints the model's count on the same events and noise
beside the transistors' (`model_error_rate_pct`, `error_rate_pct`, `model_gap_pct`).
