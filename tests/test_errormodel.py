"""The error model's measurements and its channel, on known transfers, spectra and pulses."""

import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import place  # noqa: E402
from huedisc import errormodel as em  # noqa: E402
from huedisc import pattern  # noqa: E402
from huedisc.counting import count  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---------------------------------------------------------------- pulse from a transfer

def test_single_pole_step_answer():
    # a long box of current into R/(1 + j 2 pi f tau): R*I*(1 - exp(-t/tau)) while the box lasts
    r, tau, current, width = 1e5, 2e-9, 1e-6, 50e-9
    freq = 1e6 * np.arange(1, 20001)
    transfer = r / (1 + 2j * np.pi * freq * tau)

    def box(f):
        return em.event_spectrum(f, current=current, width=width, edge=1e-12)

    t, p = em.pulse_from_transfer(freq, transfer, r, spectrum=box)
    for at in (tau, 2 * tau, 5 * tau, 20e-9):
        assert np.interp(at, t, p) == pytest.approx(r * current * (1 - np.exp(-at / tau)), rel=0.01)
    # after the box the output decays from its top with the same tau
    top = r * current * (1 - np.exp(-width / tau))
    assert np.interp(width + tau, t, p) == pytest.approx(top * np.exp(-1), rel=0.01)
    # a negative transfer gives a negative answer
    _, q = em.pulse_from_transfer(freq, -transfer, -r, spectrum=box)
    assert np.interp(tau, t, q) == pytest.approx(-np.interp(tau, t, p))


def test_flat_transfer_gives_the_event_current():
    # H = R at every frequency: the answer is R times the 90 nA x 1.8 ns trapezoid
    freq = 2.5e6 * np.arange(1, 8001)
    t, p = em.pulse_from_transfer(freq, np.full(len(freq), 1e6), 1e6)
    assert np.interp(1.0e-9, t, p) == pytest.approx(0.09, rel=0.02)
    assert abs(np.interp(3e-9, t, p)) < 2e-3
    assert np.sum(p) * (t[1] - t[0]) == pytest.approx(1e6 * 162e-18, rel=1e-3)


@pytest.mark.parametrize("freq", [
    2.5e6 * np.arange(2, 100),                 # starts at 2 df
    np.logspace(6, 9, 100),                    # not linear
    2.5e6 * np.arange(1, 8),                   # too short
])
def test_transfer_on_a_wrong_grid_is_refused(freq):
    with pytest.raises(ValueError):
        em.pulse_from_transfer(freq, np.ones(len(freq)), 1.0)


def test_transfer_that_is_not_finite_is_refused():
    freq = 2.5e6 * np.arange(1, 100)
    transfer = np.ones(len(freq), dtype=complex)
    transfer[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        em.pulse_from_transfer(freq, transfer, 1.0)


# ---------------------------------------------------------------- noise

def test_correlation_of_a_single_pole_spectrum():
    # S(f) = S0 / (1 + (f/fc)^2) has R(tau) = S0 * pi * fc / 2 * exp(-2 pi fc tau)
    s0, fc = 1e-12, 30e6
    freq = np.logspace(4, 11, 351)
    density = np.sqrt(s0 / (1 + (freq / fc) ** 2))
    lags = np.arange(4) * 5e-9
    found = em.autocovariance(freq, density, lags)
    expected = s0 * np.pi * fc / 2 * np.exp(-2 * np.pi * fc * lags)
    assert found[0] == pytest.approx(expected[0], rel=0.01)
    assert found / found[0] == pytest.approx(expected / expected[0], abs=0.01)


@pytest.mark.parametrize("freq, density", [
    ([1e4], [1e-9]),
    ([1e4, 1e3], [1e-9, 1e-9]),
    ([1e4, 1e5], [1e-9, np.nan]),
    ([1e4, 1e5], [1e-9, -1e-9]),
])
def test_bad_noise_spectrum_is_refused(freq, density):
    with pytest.raises(ValueError):
        em.autocovariance(freq, density, [0.0])


# A ramp of 100 mV/ns from 0 at the event's start (10 ns) crosses a 100 mV trip point at 11 ns. The
# bisected event that just decides high at the edge of 32.05 ns starts at 30.6 ns, so it crossed at
# 31.6 ns: the comparator read vd 0.45 ns before the edge.
def ramp(t_event=10e-9, slope=1e8):
    t = np.arange(0, 40e-9, 10e-12)
    return t, np.clip((t - t_event) * slope, 0, None)


def test_decision_lag_known_answer():
    t, vd = ramp()
    assert em.decision_lag(t, vd, 0.1, 10e-9, 30.6e-9, 32.05e-9) == pytest.approx(0.45e-9, abs=1e-13)
    # an event that had to start earlier to decide high means a later reading: no lag, or a negative one
    assert em.decision_lag(t, vd, 0.1, 10e-9, 31.05e-9, 32.05e-9) == pytest.approx(0.0, abs=1e-13)
    assert em.decision_lag(t, vd, 0.1, 10e-9, 30.0e-9, 32.05e-9) == pytest.approx(1.05e-9, abs=1e-13)
    # a trip point twice as high crosses 1 ns later on the same ramp
    assert em.decision_lag(t, vd, 0.2, 10e-9, 29.6e-9, 32.05e-9) == pytest.approx(0.45e-9, abs=1e-13)


def test_decision_lag_refuses_a_pulse_that_never_crosses():
    t, vd = ramp()
    with pytest.raises(ValueError, match="never reaches"):
        em.decision_lag(t, np.minimum(vd, 0.05), 0.1, 10e-9, 30.6e-9, 32.05e-9)
    with pytest.raises(ValueError, match="under the trip point"):
        em.decision_lag(t, vd + 0.2, 0.1, 10e-9, 30.6e-9, 32.05e-9)


def test_generated_noise_has_the_covariance():
    rho = 0.6
    covariance = 4.0 * rho ** np.arange(40)
    x = em.correlated_noise(covariance, 200000, np.random.default_rng(1))
    assert np.var(x) == pytest.approx(4.0, rel=0.03)
    lag1 = np.mean(x[1:] * x[:-1]) / np.var(x)
    lag2 = np.mean(x[2:] * x[:-2]) / np.var(x)
    assert lag1 == pytest.approx(rho, abs=0.01) and lag2 == pytest.approx(rho ** 2, abs=0.01)


# ---------------------------------------------------------------- the channel on a known pulse

def synthetic(gain=1.0, rms=10.0, vth1=60.0, vth2=130.0):
    """A pulse of 200 mV x gain peaking 3 ns after the event, (t/tau)^2 exp(2 (1 - t/tau)); without
    noise the thresholds 60 and 130 mV count every event at every phase (searched on a 10 mV grid)."""
    t = np.arange(0, 80.05, 0.1)
    pulse = 200.0 * gain * (t / 3.0) ** 2 * np.exp(2 * (1 - t / 3.0))
    return em.check_figures({
        "slot_ns": 5.0, "lag_ns": 0.25, "latency": 1, "pulse_step_ns": 0.1, "pulse_mv": pulse.tolist(),
        "level_mv": 0.0, "noise_rms_mv": rms, "noise_correlation": [1.0, 0.2, -0.05],
        "offset1_mv": 0.0, "offset2_mv": 0.0, "vth1_mv": vth1, "vth2_mv": vth2,
    })


def quiet(figures):
    return dict(figures, noise_rms_mv=1e-6)


def error_rate(figures, events=4000, seed=3, vth1=None, vth2=None):
    rng = np.random.default_rng(seed)
    busy = em.random_pattern(events, rng)
    clean = em.sample_pulses(figures, busy, em.random_phases(len(busy), rng, 5e-9))
    noise = em.noise_samples(figures, len(busy), rng)
    double, _ = em.run(figures, clean, noise, busy, vth1=vth1, vth2=vth2)
    return em.percent(double)


def test_samples_fall_where_the_comparators_sample():
    figures = synthetic()
    injected = [0, 1, 0, 0, 0, 0, 0]
    phases = np.full(len(injected), 0.2e-9)
    vd = em.sample_pulses(figures, injected, phases)
    t = np.arange(len(figures["pulse_mv"])) * 0.1
    for n in range(1, 5):
        # pulse_margins.py: t_n = tev - phase + n*slot - lag, so the event is n*slot - lag - phase old
        assert vd[1 + n] * 1e3 == pytest.approx(np.interp(n * 5 - 0.25 - 0.2, t, figures["pulse_mv"]))
    assert vd[0] == 0 and vd[1] == 0


def test_noiseless_channel_counts_every_event_at_every_phase():
    figures = quiet(synthetic())
    base = em.random_pattern(2000, np.random.default_rng(5))
    for phase in bench.PHASES_NS:
        injected, phases = em.fixed_phase(base, phase * 1e-9, 5e-9)
        clean = em.sample_pulses(figures, injected, phases)
        double, _ = em.run(figures, clean, np.zeros(len(clean)), injected)
        assert double.missed == 0 and double.erroneous == 0, phase


def test_phase_across_the_slot_edge():
    # 4.9 ns: the first sample comes before the event, so the hit shows two slots later (L+1);
    # 5.1 ns: the event belongs to the next slot and shows one slot after it (L); both count
    figures = quiet(synthetic())
    base = np.array([0, 0, 1, 0, 0, 0, 0, 0, 0])
    hits = {}
    for phase in (4.9e-9, 5.1e-9):
        injected, phases = em.fixed_phase(base, phase, 5e-9)
        _, _, hit = em.decide(em.sample_pulses(figures, injected, phases), *em.trip_points(figures))
        assert count(injected, hit, 1).true == 1 and count(injected, hit, 1).erroneous == 0
        hits[phase] = (int(np.flatnonzero(injected)[0]), int(np.flatnonzero(hit)[0]))
    assert hits[4.9e-9] == (2, 4)
    assert hits[5.1e-9] == (3, 4)


def test_pile_up_pair_and_triple_with_double_threshold():
    figures = quiet(synthetic())
    injected = np.array([0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0])
    phases = np.full(len(injected), 0.2e-9)
    clean = em.sample_pulses(figures, injected, phases)
    double, single = em.run(figures, clean, np.zeros(len(clean)), injected)
    assert (double.true, double.missed, double.erroneous) == (5, 0, 0)
    # one threshold alone sees each run as one event
    assert single.true == 2 and single.missed == 3


def test_threshold_placement_lands_where_missed_equals_erroneous():
    figures = synthetic(rms=15.0)
    vth1, vth2 = em.place(figures, seed=7, events=4000, isolated_events=2000, step_mv=2.0)
    assert 20 < vth1 < 200 and vth1 < vth2 < 400


def test_placement_at_one_phase_takes_the_middle_of_each_window():
    # with hardly any noise both counts stay zero across each window at 0.2 ns, so each threshold
    # lands in the middle of the window that pulse_margins.py would compute from the same samples
    figures = quiet(synthetic())
    t = np.arange(len(figures["pulse_mv"])) * 0.1
    p1, p2, p3, p4, p5, p6 = (float(np.interp(n * 5 - 0.25 - 0.2, t, figures["pulse_mv"])) for n in range(1, 7))
    lo1, hi1 = max(p3, p4, p5, p3 + p4, p4 + p5, p3 + p4 + p5, p4 + p5 + p6), p1
    lo2, hi2 = max(p2, p2 + p3, p2 + p3 + p4), min(p1 + p2, p1 + p2 + p3)
    vth1, vth2 = em.place(figures, seed=7, events=2000, isolated_events=500, step_mv=1.0, phase=0.2e-9)
    assert vth1 == pytest.approx((lo1 + hi1) / 2, abs=1.0)
    assert vth2 == pytest.approx((lo2 + hi2) / 2, abs=1.0)


def test_placement_without_noise_takes_the_middle_of_each_window():
    # the noisy figures placed with noisy=False land where the quiet ones do
    noisy = synthetic()
    quiet_pair = em.place(quiet(noisy), seed=7, events=2000, isolated_events=500, step_mv=1.0, phase=0.2e-9)
    pair = em.place(noisy, seed=7, events=2000, isolated_events=500, step_mv=1.0, phase=0.2e-9, noisy=False)
    assert pair == pytest.approx(quiet_pair, abs=1.0)


def test_vth2_window_is_the_pulse_windows_at_the_phases():
    # the noiseless span of VTH2 at one phase is that phase's window from the samples (lower edge from
    # a pile-up's tail, upper from a pair's second sample); over two phases it is their common part
    figures = synthetic()
    t = np.arange(len(figures["pulse_mv"])) * 0.1

    def window(phase_ns):
        p1, p2, p3, p4 = (float(np.interp(n * 5 - 0.25 - phase_ns, t, figures["pulse_mv"])) for n in range(1, 5))
        return max(p2, p2 + p3, p2 + p3 + p4), min(p1 + p2, p1 + p2 + p3)

    low, high = em.vth2_window(figures, 60.0, [0.2e-9], seed=7, events=1000)
    assert low == pytest.approx(window(0.2)[0], abs=0.6)
    assert high == pytest.approx(window(0.2)[1], abs=0.6)
    # a later phase samples the tail earlier, higher: the lower edge rises, and the common span
    # of both phases takes the later phase's lower edge and the smaller upper edge, in either order
    late = em.vth2_window(figures, 60.0, [1.0e-9], seed=7, events=1000)
    assert late[0] > low + 5
    for phases in ([0.2e-9, 1.0e-9], [1.0e-9, 0.2e-9]):
        both = em.vth2_window(figures, 60.0, phases, seed=7, events=1000)
        assert both == pytest.approx((late[0], min(high, late[1])), abs=0.01)


def test_vth2_window_fails_where_no_threshold_serves():
    # VTH1 above every sample: lone events are lost whatever VTH2 is
    with pytest.raises(ValueError, match="no VTH2"):
        em.vth2_window(synthetic(), 500.0, [0.2e-9], seed=7, events=500)


def test_placed_vth2_moves_the_least_way_into_its_span():
    assert place.held(178.1, 185.83, 281.5) == pytest.approx(185.9)   # below: up to the span, inside it
    assert place.held(290.0, 185.83, 281.57) == pytest.approx(281.5)  # above: down to it
    assert place.held(236.7, 202.0, 366.0) == pytest.approx(236.7)    # inside: kept


def test_stored_thresholds_lose_to_replaced_ones_when_the_gain_drifts():
    room = synthetic(rms=15.0)
    stored = em.place(room, seed=7, events=4000, isolated_events=2000, step_mv=2.0)
    # the gain 1.4 times that of the room-temperature die, as a cold corner could give
    cold = synthetic(gain=1.4, rms=15.0)
    replaced = em.place(cold, seed=7, events=4000, isolated_events=2000, step_mv=2.0)
    with_stored = error_rate(cold, vth1=stored[0], vth2=stored[1])
    with_replaced = error_rate(cold, vth1=replaced[0], vth2=replaced[1])
    assert with_stored > with_replaced + 1.0


def test_crossing():
    assert em.crossing([1, 2, 3, 4], [0, 1, 5, 9], [6, 4, 3, 1]) == pytest.approx(2 + 3 / 5)
    # both zero over 3 .. 4: the middle
    assert em.crossing([1, 2, 3, 4, 5, 6], [0, 0, 0, 0, 1, 2], [3, 1, 0, 0, 0, 0]) == pytest.approx(3.5)
    with pytest.raises(ValueError, match="sign"):
        em.crossing([1, 2, 3], [5, 6, 7], [1, 1, 1])


def test_error_rate_grows_with_noise():
    assert error_rate(synthetic(rms=5.0)) < error_rate(synthetic(rms=25.0))


# ---------------------------------------------------------------- patterns the model reads

def write_pattern(folder, bits, events=None, crc=None, extra=""):
    events = sum(bits) if events is None else events
    crc = pattern.crc32_of(bits) if crc is None else crc
    path = os.path.join(folder, "p.txt")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f"slots = {len(bits)}\nevents = {events}\ncrc32 = {crc:08x}\n"
                     f"bits = {''.join(map(str, bits))}\n{extra}")
    return path


def test_committed_pattern_is_read_with_guards():
    injected = em.read_injected(os.path.join(CASES, "pattern64.txt"))
    assert len(injected) == 72 and injected.sum() == 21 and not injected[-4:].any()


def test_garbled_patterns_fail(tmp_path):
    bits = (0, 1, 1, 0, 1, 0)
    assert em.read_injected(write_pattern(tmp_path, bits)).sum() == 3
    with pytest.raises(pattern.PatternError, match="CRC"):
        em.read_injected(write_pattern(tmp_path, bits, crc=pattern.crc32_of(bits) ^ 1))
    with pytest.raises(pattern.PatternError, match="can't read"):
        em.read_injected(write_pattern(tmp_path, bits, extra="phase 0.2\n"))
    with pytest.raises(pattern.PatternError, match="no event"):
        em.read_injected(write_pattern(tmp_path, (0, 0, 0)))
    with pytest.raises(OSError):
        em.read_injected(os.path.join(tmp_path, "absent.txt"))


# ---------------------------------------------------------------- figures file and hit stream

def test_hit_stream_and_figures_file(tmp_path):
    figures = quiet(synthetic())
    path = os.path.join(tmp_path, "figures.json")
    with open(path, "w", encoding="ascii") as handle:
        json.dump({"generated": "test", "corners": {"tt": figures}}, handle)
    loaded = em.load_figures(path)["tt"]
    injected = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0]
    hits = em.hit_stream(loaded, injected, seed=1, phases=[0.2] * len(injected))
    assert hits == [0] + injected[:-1]
    # isolated events at random phases: every one counted without noise
    lone = [0, 1, 0, 0, 0, 1, 0, 0, 0, 1, 0, 0, 0]
    found = count(lone, em.hit_stream(loaded, lone, seed=1), 1)
    assert found.missed == 0 and found.erroneous == 0
    noisy = synthetic(rms=30.0)
    assert em.hit_stream(noisy, injected * 50, seed=4) == em.hit_stream(noisy, injected * 50, seed=4)
    with pytest.raises(ValueError):
        em.hit_stream(loaded, [0, 2, 0], seed=1)
    with pytest.raises(ValueError):
        em.hit_stream(loaded, [0, 1, 0], seed=1, phases=[0.2])


def test_figures_file_without_a_key_fails(tmp_path):
    figures = synthetic()
    del figures["noise_correlation"]
    path = os.path.join(tmp_path, "figures.json")
    with open(path, "w", encoding="ascii") as handle:
        json.dump({"corners": {"tt": figures}}, handle)
    with pytest.raises(ValueError, match="noise_correlation"):
        em.load_figures(path)


def test_committed_figures_file():
    figures = em.load_figures(os.path.join(os.path.dirname(__file__), "..", "model", "figures.json"))
    assert set(figures) == {"tt", "ss_hot", "ss_cold", "ff_cold"}
    with open(os.path.join(os.path.dirname(__file__), "..", "model", "figures.json"), encoding="ascii") as handle:
        assert "model/place.py" in json.load(handle)["generated"]


# ---------------------------------------------------------------- the bench's readers

def test_log_checks():
    good = "op_done\nnoise_done\n"
    assert bench.check_log(good, "front", 0, ["op_done", "noise_done"]) == good
    with pytest.raises(bench.ModelError, match="exited"):
        bench.check_log(good, "front", 1, ["op_done"])
    with pytest.raises(bench.ModelError, match="did not reach"):
        bench.check_log("op_done\n", "front", 0, ["op_done", "noise_done"])
    with pytest.raises(bench.ModelError, match="aborted"):
        bench.check_log("op_done\nnoise simulation(s) aborted\nnoise_done\n", "front", 0, ["op_done"])
    with pytest.raises(bench.ModelError, match="Error"):
        bench.check_log("Error: no such vector sv\nop_done\n", "front", 0, ["op_done"])


def test_values_from_a_log():
    assert bench.value("offset1 = -0.293\n", "offset1", "offset") == pytest.approx(-0.293)
    for text in ("", "offset1 = -0.29\noffset1 = 0.1\n", "offset1 = nan\n", "offset1 = x\n"):
        with pytest.raises(bench.ModelError):
            bench.value(text, "offset1", "offset")


def test_missing_or_garbled_wrdata_fails(tmp_path):
    with pytest.raises(bench.ModelError, match="wrote no"):
        bench.read_columns(os.path.join(tmp_path, "front_ac.txt"), ["frequency"])
    path = os.path.join(tmp_path, "front_noise.txt")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("frequency sv\n1e4 1e-9\n2e4 oops\n")
    with pytest.raises(bench.ModelError, match="can't read"):
        bench.read_columns(path, ["frequency", "sv"])
    with open(path, "w", encoding="ascii") as handle:
        handle.write("frequency other\n1e4 1e-9\n2e4 1e-9\n")
    with pytest.raises(bench.ModelError, match="no column sv"):
        bench.read_columns(path, ["frequency", "sv"])
