"""Slot check of the channel bench: `hit` against the injected slots, at the stated latency.

The detector pass reads hit_detector.txt (wrdata of v(hit)) against tests/cases/pattern64.txt. The test
pass reads test_pass.txt (wrdata of v(hit), v(level), v(sout), v(done)) against the sequencer's LFSR
frame (model/huedisc/channel.py, TestPass), checks that the self-test level was high in exactly the
frame's occupied slots, and compares the counts that the sequencer shifted out with the counts of the
same hits by the counting rule (model/huedisc/counting.py). Prints mismatches_detector, mismatches_dac,
mismatches (their sum), level_mismatches and count_mismatches (counters whose shifted-out value differs
from the slot check's, every counter when a bit is undecided); the detector pass checked alone
(channel.py --detector) prints mismatches_detector only. A missing or unreadable file, an unreadable
pattern or a waveform that ends too early raises, so the bench fails.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from huedisc import channel, counting, pattern, wave  # noqa: E402

PATTERN = "tests/cases/pattern64.txt"


def show(bits):
    return "".join("x" if b is None else str(b) for b in bits)


def compare(name, injected, expected, bits, out):
    wrong = channel.mismatches(bits, expected)
    print(f"{name} pass, injected slots: {show(injected)}", file=out)
    print(f"{name} pass, expected hit:   {show(expected)}", file=out)
    print(f"{name} pass, detected hit:   {show(bits)}", file=out)
    print(f"{name} pass, slots that differ: {wrong or 'none'}", file=out)
    return len(wrong)


def check_detector(folder, vdd, pattern_path=PATTERN, timing=channel.Timing(), out=sys.stdout):
    found = pattern.read(pattern_path)
    times, values = channel.read_wrdata(os.path.join(folder, "hit_detector.txt"))
    bits = channel.detected(times, values, found, timing, vdd)
    return compare("detector", timing.injected(found), timing.expected(found), bits, out)


def read_test_pass(path):
    names, columns = wave.read_table(path)
    if len(names) != 5:
        raise ValueError(f"{path}: expected time, hit, level, sout and done, got {names}")
    times = columns[names[0]]
    return times, [columns[name] for name in names[1:]]


def shifted_counts(times, sout, done, vdd, test):
    """The counters read off sout, or None for a counter with an undecided bit."""
    if channel.logic_level(wave.value_at(times, done, test.read_times()[0]), vdd) != 1:
        raise ValueError(f"done is not high at {test.read_times()[0] * 1e9:.1f} ns, where the read-out starts")
    bits = [channel.logic_level(wave.value_at(times, sout, t), vdd) for t in test.read_times()]
    counts = {}
    for n, name in enumerate(test.counters):
        word = bits[n * test.width:(n + 1) * test.width]
        counts[name] = None if None in word else int("".join(map(str, word)), 2)
    return counts


def check_test(folder, vdd, test=channel.TestPass(), out=sys.stdout):
    """(slot mismatches, level mismatches, counter mismatches) of the test pass."""
    timing, frame = test.timing(), test.pattern()
    times, (hit, lvl, sout, done) = read_test_pass(os.path.join(folder, "test_pass.txt"))
    injected = timing.injected(frame)
    bits = channel.detected(times, hit, frame, timing, vdd)
    slots = compare("test", injected, timing.expected(frame), bits, out)

    # the level, in the middle of each compared slot's strobe
    middle = timing.phase + timing.width / 2
    levels = [channel.logic_level(wave.value_at(times, lvl, timing.start(k) + middle), vdd)
              for k in range(len(injected))]
    wrong_levels = channel.mismatches(levels, injected)
    print(f"test pass, self-test level:  {show(levels)}", file=out)

    shifted = shifted_counts(times, sout, done, vdd, test)
    first, tail = timing.guard_pre, test.frame + test.latency + 1
    run = bits[first:first + tail]
    dark = bits[first + tail:first + tail + test.dark]
    if None in run or None in dark:
        reference = dict.fromkeys(test.counters)
    else:
        counted = counting.count(injected[first:first + tail], run, test.latency)
        dark_count = counting.count([0] * test.dark, dark, test.latency, injection=False).dark
        reference = {"events": counted.events, "true": counted.true, "missed": counted.missed,
                     "erroneous": counted.erroneous, "dark": dark_count}
    wrong_counts = [name for name in test.counters
                    if shifted[name] is None or reference[name] is None or shifted[name] != reference[name]]
    for name in test.counters:
        print(f"test pass, {name}: shifted out {shifted[name]}, slot check {reference[name]}", file=out)
    return slots, len(wrong_levels), len(wrong_counts)


def check_detector_pass(folder, vdd, pattern_path=PATTERN, out=sys.stdout):
    detector = check_detector(folder, vdd, pattern_path, out=out)
    print(f"mismatches_detector = {detector}", file=out)
    return detector


def check(folder, vdd, pattern_path=PATTERN, out=sys.stdout):
    detector = check_detector(folder, vdd, pattern_path, out=out)
    test, levels, counts = check_test(folder, vdd, out=out)
    print(f"mismatches_detector = {detector}", file=out)
    print(f"mismatches_dac = {test}", file=out)
    print(f"mismatches = {detector + test}", file=out)
    print(f"level_mismatches = {levels}", file=out)
    print(f"count_mismatches = {counts}", file=out)
    return detector + test
