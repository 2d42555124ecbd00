"""The pile-up bench's stimulus, sampler and readers (benches/pileup.py), on inputs made here."""

import importlib
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from huedisc import channel  # noqa: E402
from huedisc import errormodel as em  # noqa: E402
from huedisc.pattern import Pattern  # noqa: E402

pileup = importlib.import_module("pileup")

CASES = os.path.join(ROOT, "tests", "cases", "pileup")
TIMING = channel.Timing()
NS = 1e-9


def currents(lines, det=1.0):
    """(name, times, amps) of each detector source in the stimulus lines."""
    sources = []
    for line in "\n".join(lines).replace("\n+", " ").splitlines():
        found = re.match(r"(Idet_\w+) det_in 0 (.*)$", line)
        if not found:
            continue
        body = found.group(2)
        if body.strip() == "0":
            sources.append((found.group(1), np.array([0.0]), np.array([0.0])))
            continue
        words = re.sub(r"\{([0-9.e+-]+)\*det\}", lambda m: repr(float(m.group(1)) * det),
                       body.removeprefix("PWL(").removesuffix(")")).split()
        times = np.array([float(word.removesuffix("n")) * NS for word in words[0::2]])
        amps = np.array([float(word) for word in words[1::2]])
        assert np.all(np.diff(times) > 0), f"{found.group(1)}: time must rise"
        sources.append((found.group(1), times, amps))
    return sources


def total(sources, t):
    return sum(np.interp(t, times, amps, right=0.0) for _, times, amps in sources)


def pair_stimulus(first, second):
    """Two events in adjacent pattern slots 2 and 3 at the given phases; the rest empty."""
    bits = (0, 0, 1, 1, 0, 0)
    phases = [1 * NS, 1 * NS, first, second, 1 * NS, 1 * NS]
    return channel.phased_sources(Pattern(bits), phases, TIMING)


def test_overlapping_events_add():
    sources = currents(pair_stimulus(4.5 * NS, 0.2 * NS))
    assert [name for name, _, _ in sources] == ["Idet_even", "Idet_odd"]
    t2, t3 = TIMING.start(TIMING.guard_pre + 2), TIMING.start(TIMING.guard_pre + 3)
    # the first event runs from 4.5 to 6.4 ns after t2, the second from 0.2 to 2.1 ns after t3
    assert total(sources, t2 + 4.0 * NS) == pytest.approx(0)
    assert total(sources, t2 + 5.0 * NS) == pytest.approx(90e-9)
    assert total(sources, t3 + 1.0 * NS) == pytest.approx(180e-9)
    assert total(sources, t3 + 1.5 * NS) == pytest.approx(90e-9)
    assert total(sources, t3 + 2.5 * NS) == pytest.approx(0)


def test_each_event_carries_162_ac():
    sources = currents(pair_stimulus(4.5 * NS, 0.2 * NS))
    t2 = TIMING.start(TIMING.guard_pre + 2)
    grid = np.arange(t2 - 2 * NS, t2 + 15 * NS, 1e-12)
    assert np.trapezoid(total(sources, grid), grid) == pytest.approx(2 * 162e-18, rel=0.01)
    for _, times, amps in sources:
        assert np.trapezoid(amps, times) == pytest.approx(162e-18, rel=0.01)


def test_events_start_at_their_own_phase():
    sources = currents(pair_stimulus(3.0 * NS, 0.7 * NS))
    even, odd = sources[0][1], sources[1][1]
    assert even[1] == pytest.approx(TIMING.start(TIMING.guard_pre + 2) + 3.0 * NS)
    assert odd[1] == pytest.approx(TIMING.start(TIMING.guard_pre + 3) + 0.7 * NS)


def test_a_parity_without_events_is_quiet():
    lines = channel.phased_sources(Pattern((0, 1, 0, 0)), [0.0] * 4, TIMING)
    assert lines[0] == "Idet_even det_in 0 0"
    assert lines[1].startswith("Idet_odd det_in 0 PWL(")


@pytest.mark.parametrize("phase", [5.0 * NS, 5.2 * NS, -0.1 * NS])
def test_a_phase_outside_the_slot_fails(phase):
    with pytest.raises(ValueError, match="outside the slot"):
        pair_stimulus(phase, 0.2 * NS)


def test_phases_must_cover_the_pattern():
    with pytest.raises(ValueError, match="phases for"):
        channel.phased_sources(Pattern((1, 0, 1)), [0.0, 0.0], TIMING)


def test_overlapping_events_on_one_source_fail():
    with pytest.raises(ValueError, match="before the one before"):
        channel.event_points([10 * NS, 11 * NS], TIMING)


def test_fixed_phase_stimulus_is_unchanged():
    # every event 0.2 ns after its edge, as the channel bench has it
    bits = (1, 1, 0, 1)
    points = channel.detector_points(Pattern(bits), TIMING)
    starts = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w != 0]
    assert starts == pytest.approx([TIMING.start(TIMING.guard_pre + k) + 0.2 * NS for k in (0, 1, 3)])


def test_patterns_are_fixed_and_half_occupied():
    first, again = pileup.patterns(), pileup.patterns()
    assert len(first) == 5
    for (pattern, phases), (same, same_phases) in zip(first, again):
        assert len(pattern.bits) == 160 and pattern.bits == same.bits
        assert np.array_equal(phases, same_phases)
        assert np.all((phases >= 0) & (phases < 5 * NS))
    events = sum(pattern.events for pattern, _ in first)
    assert 340 < events < 460
    phases = np.concatenate([phases for _, phases in first])
    assert np.mean(phases) == pytest.approx(2.5 * NS, rel=0.1)


# the sampler

def sawtooth(slots, timing=TIMING):
    """outp - outn rising from 0 at each rising edge to 1 V at the next, on a 20 ps grid."""
    t = np.arange(0, timing.start(slots) + timing.slot, 20e-12)
    vd = ((t - timing.t_first) % timing.slot) / timing.slot
    return t, vd


def write_run(path, t, vd, hit, vcm=0.9):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" time v(xdut.outp) v(xdut.outn) v(hit)\n")
        for row in zip(t, vcm + vd / 2, vcm - vd / 2, hit):
            handle.write(" " + " ".join(f"{x:.8e}" for x in row) + "\n")


def test_sampler_reads_before_the_rising_edge(tmp_path):
    t, vd = sawtooth(20)
    path = tmp_path / "pileup.txt"
    write_run(path, t, vd, np.zeros(len(t)))
    times, outp, outn, _ = pileup.read_run(str(path))
    samples = pileup.sampled(times, outp - outn, TIMING, 20, 0.45e-9)
    # 0.45 ns before each edge the sawtooth stands at (5 - 0.45) / 5 V; after the edge it would be 0.09 V,
    # before the falling edge 0.41 V, with outp and outn swapped -0.91 V, and 0.25 ns before the edge 0.95 V
    assert samples == pytest.approx(np.full(20, 0.91), abs=1e-4)


def test_sampler_and_register_count_a_known_run():
    # events in slots 3, 4 (a pile-up) and 9; the pulse sampled one slot later, the tail on the next
    injected = [0] * 14
    for k in (3, 4, 9):
        injected[k] = 1
    vd = np.zeros(14)
    vd[[4, 5, 6, 10, 11]] = [0.20, 0.30, 0.04, 0.20, 0.10]
    _, _, hit = em.decide(vd, 0.127, 0.237)
    assert hit.tolist() == [0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 0, 0]
    totals = {}
    found = pileup.tally(totals, "run", injected, hit)
    assert (found.events, found.missed, found.erroneous) == (3, 0, 0)
    # VTH2 above the pile-up's second sample loses the later event
    _, _, hit = em.decide(vd, 0.127, 0.35)
    assert pileup.tally(totals, "run", injected, hit).missed == 1
    assert pileup.percent(totals, "run") == pytest.approx(100 / 6)


def test_sampler_fails_outside_the_waveform():
    t, vd = sawtooth(4)
    with pytest.raises(pileup.BenchError, match="no sample"):
        pileup.sampled(t, vd, TIMING, 10, 0.45e-9)


def test_channel_hits_fail_when_undecided():
    pattern = Pattern((1, 0))
    slots = TIMING.compared(pattern)
    t = np.array([0.0, TIMING.start(slots) + TIMING.slot])
    with pytest.raises(pileup.BenchError, match="undecided"):
        pileup.channel_hits(t, np.array([0.9, 0.9]), pattern, TIMING, 1.8)


# readers

def test_missing_wave_fails(tmp_path):
    with pytest.raises(pileup.BenchError, match="wrote no"):
        pileup.read_run(str(tmp_path / "pileup.txt"))


def test_garbled_wave_fails():
    with pytest.raises(pileup.BenchError, match="can't read"):
        pileup.read_run(os.path.join(CASES, "garbled.txt"))


def test_wave_without_its_columns_fails():
    with pytest.raises(pileup.BenchError, match="expected time, outp, outn and hit"):
        pileup.read_run(os.path.join(CASES, "hit_only.txt"))


def test_short_wave_fails(tmp_path):
    t, vd = sawtooth(1)
    path = tmp_path / "pileup.txt"
    write_run(path, t[:50], vd[:50], np.zeros(50))
    with pytest.raises(pileup.BenchError, match="too few"):
        pileup.read_run(str(path))


def test_applied_pair_in_mv():
    log = "stuff\napplied_vth1 = 0.1272\napplied_vth2 = 2.367000e-01\n"
    assert pileup.applied_pair(log) == pytest.approx((127.2, 236.7))


@pytest.mark.parametrize("log", [
    "applied_vth1 = 0.1272\n",
    "applied_vth1 = 0.1272\napplied_vth2 = 0.2367\napplied_vth2 = 0.2367\n",
    "applied_vth1 = 0.1272\napplied_vth2 = vth2_cs\n",
    "applied_vth1 = 0\napplied_vth2 = 0.2367\n",
])
def test_applied_pair_fails_when_not_read(log):
    with pytest.raises(pileup.BenchError):
        pileup.applied_pair(log)


@pytest.mark.parametrize("text, code", [
    ("applied_vth1 = 0.1\npileup_done\n", 1),
    ("Error: no such vector xdut.outp\npileup_done\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\npileup_done\n", 0),
    ("applied_vth1 = 0.1\n", 0),
])
def test_a_failed_run_fails(text, code):
    with pytest.raises(pileup.BenchError):
        pileup.check_log(text, code, "pattern1")


def test_a_good_log_passes():
    pileup.check_log("applied_vth1 = 0.1\npileup_done\n", 0, "pattern1")


def test_corner_without_figures_fails():
    assert pileup.corner_figures("tt")["noise_rms_mv"] > 0
    with pytest.raises(pileup.BenchError, match="no figures for the corner"):
        pileup.corner_figures("ff_hot")


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(pileup.BenchError, match="can't read"):
        pileup.corner_figures("tt", str(tmp_path / "figures.json"))


def test_model_gap_either_way():
    assert pileup.model_gap(6.1, 4.1) == pytest.approx(2.0)
    assert pileup.model_gap(4.1, 6.1) == pytest.approx(2.0)
    assert pileup.model_gap(5.0, 5.0) == 0
