"""The channel bench's stimulus and slot comparison (benches/channel_check.py), on waveforms made here."""

import importlib
import io
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from huedisc import channel, counting, pattern, wave  # noqa: E402
import channel_check  # noqa: E402

bench = importlib.import_module("channel")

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


TEST = channel.TestPass()
TEST_TIMING = TEST.timing()
FRAME = TEST.pattern()


def make_test_pass(hit_bits, level_bits=None, counts=None, test=TEST, vdd=VDD):
    """time, hit, level, sout, done of a test pass: hit as hit_wave, the level high over each slot whose
    bit is 1, done high from t_done, and sout carrying the counts MSB first, one bit a slot after t_done."""
    timing = test.timing()
    times, hit = hit_wave(hit_bits, timing)
    injected = timing.injected(FRAME)
    level_bits = injected if level_bits is None else level_bits
    counts = reference_counts(hit_bits) if counts is None else counts
    chain = "".join(format(counts[name], f"0{test.width}b") for name in test.counters)
    t_end = test.t_stop + 1e-9
    grid = sorted(set(times + [timing.start(k) + d for k in range(len(injected)) for d in (-2.5e-9, 2.5e-9 - 1e-12, 2.5e-9)]
                      + [test.t_done + k * test.slot / 2 for k in range(2 * len(chain) + 4)] + [t_end]))

    def level_at(t):
        k = int((t - timing.t_first + test.slot / 2) / test.slot + 1e-6)
        return vdd * level_bits[k] if 0 <= k < len(level_bits) else 0.0

    def sout_at(t):
        if t < test.t_done:
            return 0.0
        i = int((t - test.t_done) // test.slot)
        return vdd * int(chain[min(i, len(chain) - 1)])

    hits = [wave.value_at(times, hit, min(t, times[-1])) for t in grid]
    return grid, hits, [level_at(t) for t in grid], [sout_at(t) for t in grid], \
        [vdd if t >= test.t_done else 0.0 for t in grid]


def reference_counts(hit_bits, test=TEST):
    first, tail = test.guard_pre, test.frame + test.latency + 1
    injected = TEST_TIMING.injected(FRAME)
    run = counting.count(injected[first:first + tail], hit_bits[first:first + tail], test.latency)
    dark = sum(hit_bits[first + tail:first + tail + test.dark])
    return {"events": run.events, "true": run.true, "missed": run.missed, "erroneous": run.erroneous,
            "dark": dark}


def write_test_pass(path, columns):
    with open(path, "w") as handle:
        handle.write(" time v(hit) v(level) v(sout) v(done)\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{x:.8e}" for x in row) + "\n")


def test_clean_waveform_has_no_mismatch(tmp_path):
    write(tmp_path / "hit_detector.txt", *hit_wave(TIMING.expected(PATTERN)))
    write_test_pass(tmp_path / "test_pass.txt", make_test_pass(TEST_TIMING.expected(FRAME)))
    out = io.StringIO()
    assert channel_check.check(str(tmp_path), VDD, out=out) == 0
    for name in ("mismatches", "level_mismatches", "count_mismatches"):
        assert f"\n{name} = 0" in out.getvalue()


def test_detector_pass_alone(tmp_path):
    # one event missed and one stray hit in an empty slot; no test_pass.txt is needed
    bits = list(TIMING.expected(PATTERN))
    first = bits.index(1)
    bits[first] = 0
    stray = bits.index(0, first + 4)
    bits[stray] = 1
    write(tmp_path / "hit_detector.txt", *hit_wave(bits))
    out = io.StringIO()
    assert channel_check.check_detector_pass(str(tmp_path), VDD, out=out) == 2
    printed = out.getvalue()
    assert printed.endswith("\nmismatches_detector = 2\n")
    assert f"slots that differ: [{first}, {stray}]" in printed
    for name in ("mismatches_dac", "mismatches =", "level_mismatches", "count_mismatches", "test pass"):
        assert name not in printed


def test_detector_pass_alone_needs_its_waveform(tmp_path):
    write_test_pass(tmp_path / "test_pass.txt", make_test_pass(TEST_TIMING.expected(FRAME)))
    with pytest.raises(OSError):
        channel_check.check_detector_pass(str(tmp_path), VDD, out=io.StringIO())


def test_bench_runs_both_passes_unless_told():
    assert [name for name, _, _ in bench.passes([])] == ["detector", "test"]
    assert bench.passes(["--detector"]) == (("detector", "benches/channel.sp", "power_mw"),)
    assert bench.passes(["--late"]) == (("detector", "benches/channel.sp", "power_mw"),)
    for arguments in (["--test"], ["--detector", "--detector"], ["detector"], ["--late", "--detector"]):
        with pytest.raises(bench.BenchError):
            bench.passes(arguments)


def test_late_pass_takes_the_late_pattern(tmp_path):
    assert bench.stimulus_of([]) == bench.stimulus_of(["--detector"]) == "build/stim/pattern64.inc"
    assert bench.stimulus_of(["--late"]) == "build/stim/pattern64_late.inc"
    stim = tmp_path / "build" / "stim"
    stim.mkdir(parents=True)
    for name in ("pattern64.inc", "pattern64_late.inc"):
        (stim / name).write_text("* sources\n")
    root = bench.ROOT
    try:
        bench.ROOT = str(tmp_path)
        (tmp_path / "benches").mkdir()
        (tmp_path / "benches" / "deck.sp").write_text("title\n.include build/stim/pattern64.inc\n.end\n")
        late = bench.compose("benches/deck.sp", "h.spice", "n.spice", "c.spice", bench.stimulus_of(["--late"]))
        normal = bench.compose("benches/deck.sp", "h.spice", "n.spice", "c.spice")
    finally:
        bench.ROOT = root
    assert f".include {stim / 'pattern64_late.inc'}" in late and "pattern64.inc" not in late
    assert f".include {stim / 'pattern64.inc'}" in normal and "pattern64_late" not in normal


def test_stimulus_takes_a_phase(tmp_path):
    stimulus = importlib.import_module("stimulus")
    source = os.path.join(ROOT, "tests", "cases", "pattern64.txt")
    first = TIMING.start(TIMING.injected(PATTERN).index(1))
    for argv, phase in (([source, "a.inc"], 0.2e-9), ([source, "a.inc", "--phase", "0.5"], 0.5e-9),
                        ([source, "a.inc", "--phase", "0.5", "6"], 0.5e-9)):
        out = tmp_path / "a.inc"
        stimulus.main(["stimulus.py"] + [str(out) if a == "a.inc" else a for a in argv])
        text = out.read_text()
        assert f"t_event1={(first + phase) * 1e9:.4f}n" in text
        assert f"Events start {phase * 1e9:g} ns after" in text
    for argv in ([source, "a.inc", "--phase"], [source, "a.inc", "--phase", "5"], [source, "a.inc", "--phase", "-0.1"]):
        with pytest.raises(SystemExit):
            stimulus.main(["stimulus.py"] + [str(tmp_path / a) if a == "a.inc" else a for a in argv])


def test_test_pass_timing():
    # start taken by the 105 ns edge, slot 0 1024 slots later, done after 64 + 2 + 16 more slots
    assert TEST.t_edge == pytest.approx(105e-9)
    assert TEST.t_frame == pytest.approx(5225e-9)
    assert TEST.t_done == pytest.approx(5635e-9)
    assert TEST_TIMING.t_first == pytest.approx(5185e-9)
    assert TEST_TIMING.compared(FRAME) == 8 + 64 + 18
    assert FRAME.bits[:16] == (1, 0, 0, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1, 1, 0)
    text = channel.test_pass_stimulus(TEST)
    assert ".param t_done=5635.0000n" in text
    assert "Vstart_src start_src 0 PWL(0 0 102.5n 0 102.6n {vdd}" in text


def test_hit_one_slot_late_or_inverted_is_caught(tmp_path):
    expected = TIMING.expected(PATTERN)
    late = [0] + expected[:-1]
    write(tmp_path / "hit_detector.txt", *hit_wave(late))
    inverted = [1 - b for b in TEST_TIMING.expected(FRAME)]
    write_test_pass(tmp_path / "test_pass.txt", make_test_pass(inverted))
    out = io.StringIO()
    total = channel_check.check(str(tmp_path), VDD, out=out)
    # one slot late: every isolated event and each run's ends differ; inverted: every slot differs
    assert "mismatches_dac = 90" in out.getvalue()
    assert total > 90 + 20


def test_undecided_and_missing_bits_count(tmp_path):
    expected = TIMING.expected(PATTERN)
    bits = list(expected)
    bits[20] = None
    first = expected.index(1)
    bits[first] = 0
    write(tmp_path / "hit_detector.txt", *hit_wave(bits))
    test_bits = list(TEST_TIMING.expected(FRAME))
    counts = reference_counts(test_bits)
    test_bits[30] = None
    write_test_pass(tmp_path / "test_pass.txt", make_test_pass(test_bits, counts=counts))
    out = io.StringIO()
    assert channel_check.check(str(tmp_path), VDD, out=out) == 3
    # an undecided hit leaves no slot-check count to compare with
    assert "count_mismatches = 5" in out.getvalue()


@pytest.mark.parametrize("change, wrong", [({"missed": 1}, 1), ({"true": -1, "missed": 1}, 2), ({"dark": 1}, 1)])
def test_shifted_out_counts_are_compared(tmp_path, change, wrong):
    write(tmp_path / "hit_detector.txt", *hit_wave(TIMING.expected(PATTERN)))
    bits = TEST_TIMING.expected(FRAME)
    counts = reference_counts(bits)
    for name, step in change.items():
        counts[name] += step
    write_test_pass(tmp_path / "test_pass.txt", make_test_pass(bits, counts=counts))
    out = io.StringIO()
    assert channel_check.check(str(tmp_path), VDD, out=out) == 0
    assert f"count_mismatches = {wrong}" in out.getvalue()


def test_counts_follow_the_hits():
    # a frame event missed and one stray hit in the frame and one in the dark frame
    bits = list(TEST_TIMING.expected(FRAME))
    first = bits.index(1)
    bits[first] = 0
    injected = TEST_TIMING.injected(FRAME)
    stray = next(k for k in range(first + 3, len(bits)) if not (bits[k] or injected[k - 1] or injected[k - 2]))
    bits[stray] = 1
    bits[-3] = 1
    counts = reference_counts(bits)
    assert counts["events"] == sum(FRAME.bits)
    assert (counts["missed"], counts["erroneous"], counts["dark"]) == (1, 1, 1)
    assert counts["true"] == counts["events"] - 1


def test_wrong_level_is_caught(tmp_path):
    write(tmp_path / "hit_detector.txt", *hit_wave(TIMING.expected(PATTERN)))
    levels = list(TEST_TIMING.injected(FRAME))
    levels[10] = 1 - levels[10]
    write_test_pass(tmp_path / "test_pass.txt", make_test_pass(TEST_TIMING.expected(FRAME), levels))
    out = io.StringIO()
    channel_check.check(str(tmp_path), VDD, out=out)
    assert "level_mismatches = 1" in out.getvalue()


def test_reading_point_follows_the_falling_edge():
    # hit changes at the falling edge (slot/2) plus clock-to-q; it is read at read_at = 4.5 ns, so a
    # change up to 2.0 ns after the falling edge is read in its own slot, and a later one is not.
    expected = TIMING.expected(PATTERN)
    times, values = hit_wave(expected, delay=1.8e-9)
    assert channel.detected(times, values, PATTERN, TIMING, VDD) == expected
    times, values = hit_wave(expected, delay=2.2e-9)
    assert channel.detected(times, values, PATTERN, TIMING, VDD) != expected


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "header", "columns", "no_done"])
def test_bad_waveform_files_fail(tmp_path, damage):
    write(tmp_path / "hit_detector.txt", *hit_wave(TIMING.expected(PATTERN)))
    columns = make_test_pass(TEST_TIMING.expected(FRAME))
    path = tmp_path / "test_pass.txt"
    if damage == "short":
        cut = len(columns[0]) // 2
        write_test_pass(path, [c[:cut] for c in columns])
    elif damage == "garbled":
        write_test_pass(path, columns)
        with open(path, "a") as handle:
            handle.write(" 1.0e-5 0 0 nan 0\n")
    elif damage == "header":
        with open(path, "w") as handle:
            handle.write("1e-9 0 0 0 0\n2e-9 0 0 0 0\n")
    elif damage == "columns":
        write(path, columns[0], columns[1])
    elif damage == "no_done":
        write_test_pass(path, list(columns[:4]) + [[0.0] * len(columns[0])])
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
