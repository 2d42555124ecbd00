"""The channel bench's stimulus and slot comparison (benches/channel_check.py), on waveforms made here."""

import io
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from huedisc import channel, pattern  # noqa: E402
import channel_check  # noqa: E402

TIMING = channel.Timing()
PATTERN = pattern.read(os.path.join(ROOT, "tests", "cases", "pattern64.txt"))
VDD = 1.8


def hit_wave(bits, timing=TIMING, vdd=VDD, delay=0.3e-9):
    """A hit waveform that takes each slot's bit on the falling edge (slot/2) plus a clock-to-q delay."""
    times, values = [0.0], [0.0]
    for k, bit in enumerate(bits):
        t = timing.start(k) + timing.slot / 2 + delay
        level = {1: vdd, 0: 0.0, None: vdd / 2}[bit]
        times += [t, t + 50e-12]
        values += [values[-1], level]
    times.append(timing.start(len(bits)) + timing.slot)
    values.append(values[-1])
    return times, values


def write(path, times, values):
    with open(path, "w") as handle:
        handle.write(" time v(hit)\n")
        for t, v in zip(times, values):
            handle.write(f" {t:.8e} {v:.8e}\n")


def test_expected_is_injected_delayed_by_latency():
    injected, expected = TIMING.injected(PATTERN), TIMING.expected(PATTERN)
    assert len(injected) == TIMING.compared(PATTERN) == 8 + 64 + 6
    assert expected[TIMING.latency:] == injected[:-TIMING.latency] and expected[0] == 0
    assert sum(expected) == 21  # the guard slots after the pattern hold the last event's hit


def test_detector_charge_is_162_ac_per_event():
    points = detector_points = channel.detector_points(PATTERN, TIMING)
    charge = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        a = 90e-9 if isinstance(v0, str) else float(v0)
        b = 90e-9 if isinstance(v1, str) else float(v1)
        charge += (a + b) / 2 * (t1 - t0)
    assert charge / 21 == pytest.approx(162e-18, rel=1e-6)
    # The first event is the first pattern bit (slot 8), `phase` after its slot's edge.
    assert detector_points[1][0] == pytest.approx(TIMING.start(8) + TIMING.phase)


def test_level_covers_each_event_from_falling_edge_to_falling_edge():
    points = channel.level_points(PATTERN, TIMING)
    rises = [t for (t, v0), (_, v1) in zip(points, points[1:]) if v0 == 0 and v1 != 0]
    # slots 8 (alone), 12-13 (a pair: one long level), so the first two rises are half a slot before slots 8 and 12
    assert rises[0] == pytest.approx(TIMING.start(8) - TIMING.slot / 2)
    assert rises[1] == pytest.approx(TIMING.start(12) - TIMING.slot / 2)
    assert len(rises) == 14  # 14 runs of events in the pattern


def test_clean_waveform_has_no_mismatch(tmp_path):
    expected = TIMING.expected(PATTERN)
    for name in ("detector", "dac"):
        write(tmp_path / f"hit_{name}.txt", *hit_wave(expected))
    out = io.StringIO()
    assert channel_check.check(str(tmp_path), VDD, out=out) == 0
    assert "mismatches = 0" in out.getvalue()


def test_hit_one_slot_late_or_inverted_is_caught(tmp_path):
    expected = TIMING.expected(PATTERN)
    late = [0] + expected[:-1]
    write(tmp_path / "hit_detector.txt", *hit_wave(late))
    write(tmp_path / "hit_dac.txt", *hit_wave([1 - b for b in expected]))
    out = io.StringIO()
    total = channel_check.check(str(tmp_path), VDD, out=out)
    # one slot late: every isolated event and each run's ends differ; inverted: every slot differs
    assert "mismatches_dac = 78" in out.getvalue()
    assert total > 78 + 20


def test_undecided_and_missing_bits_count(tmp_path):
    expected = TIMING.expected(PATTERN)
    bits = list(expected)
    bits[20] = None
    first = expected.index(1)
    bits[first] = 0
    write(tmp_path / "hit_detector.txt", *hit_wave(bits))
    write(tmp_path / "hit_dac.txt", *hit_wave(expected))
    out = io.StringIO()
    assert channel_check.check(str(tmp_path), VDD, out=out) == 2


def test_reading_point_follows_the_falling_edge():
    # hit changes at the falling edge (slot/2) plus clock-to-q; it is read at read_at = 4.5 ns, so a
    # change up to 2.0 ns after the falling edge is read in its own slot, and a later one is not.
    expected = TIMING.expected(PATTERN)
    times, values = hit_wave(expected, delay=1.8e-9)
    assert channel.detected(times, values, PATTERN, TIMING, VDD) == expected
    times, values = hit_wave(expected, delay=2.2e-9)
    assert channel.detected(times, values, PATTERN, TIMING, VDD) != expected


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "header"])
def test_bad_waveform_files_fail(tmp_path, damage):
    expected = TIMING.expected(PATTERN)
    times, values = hit_wave(expected)
    write(tmp_path / "hit_detector.txt", times, values)
    if damage == "short":
        cut = len(times) // 2
        write(tmp_path / "hit_dac.txt", times[:cut], values[:cut])
    elif damage == "garbled":
        write(tmp_path / "hit_dac.txt", times, values)
        with open(tmp_path / "hit_dac.txt", "a") as handle:
            handle.write(" 1.0e-6 nan\n")
    elif damage == "header":
        with open(tmp_path / "hit_dac.txt", "w") as handle:
            handle.write("1e-9 0\n2e-9 0\n")
    with pytest.raises((OSError, ValueError)):
        channel_check.check(str(tmp_path), VDD, out=io.StringIO())


def test_bad_pattern_fails(tmp_path):
    bad = tmp_path / "p.txt"
    bad.write_text("slots = 4\nevents = 1\ncrc32 = 00000000\nbits = 1000\n")
    with pytest.raises(pattern.PatternError):
        channel_check.check(str(tmp_path), VDD, pattern_path=str(bad))


def test_stimulus_gives_the_decks_their_timing():
    # the pulse deck (single.txt with 14 slots of tail, as the Makefile writes it) reads tev1, tslot
    # and tphase for its margins; its event sits in slot 8
    single = pattern.read(os.path.join(ROOT, "tests", "cases", "single.txt"))
    text = channel.stimulus(single, channel.Timing(guard_post=14))
    assert ".param t_stop=920.0000n t_first=800.0000n t_slot=5n" in text
    assert ".param t_phase=0.2n" in text
    assert "t_event1=840.2000n" in text
    for name in ("tev1={t_event1}", "tslot={t_slot}", "tphase={t_phase}", "tfirst={t_first}"):
        assert ".csparam " + name in text
