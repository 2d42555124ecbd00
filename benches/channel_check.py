"""Post script of the channel bench: compares `hit` with the pattern, slot by slot, at the stated latency.

Reads, in $SIGNOFF_DIR, hit_detector.txt and hit_dac.txt (wrdata of v(hit), pass 1 with the detector
model, pass 2 from the DAC with the bench detector removed) and prints mismatches_detector,
mismatches_dac and mismatches (their sum). Any missing or unreadable file, an unreadable pattern or a
waveform that ends before the last compared slot exits non-zero, so the check fails.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from huedisc import channel, pattern  # noqa: E402

PATTERN = "tests/cases/pattern64.txt"


def check(folder, vdd, pattern_path=PATTERN, timing=channel.Timing(), out=sys.stdout):
    found_pattern = pattern.read(pattern_path)
    expected = timing.expected(found_pattern)
    total = 0
    for name in ("detector", "dac"):
        times, values = channel.read_wrdata(os.path.join(folder, f"hit_{name}.txt"))
        bits = channel.detected(times, values, found_pattern, timing, vdd)
        wrong = channel.mismatches(bits, expected)
        total += len(wrong)
        show = lambda seq: "".join("x" if b is None else str(b) for b in seq)
        print(f"{name} pass, injected slots: {show(timing.injected(found_pattern))}", file=out)
        print(f"{name} pass, expected hit:   {show(expected)}", file=out)
        print(f"{name} pass, detected hit:   {show(bits)}", file=out)
        print(f"{name} pass, slots that differ: {wrong or 'none'}", file=out)
        print(f"mismatches_{name} = {len(wrong)}", file=out)
    print(f"mismatches = {total}", file=out)
    return total


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("channel_check.py: SIGNOFF_DIR and SIGNOFF_VDD must be set (it runs as the channel bench's post)")
    try:
        check(folder, float(vdd))
    except (OSError, ValueError) as error:
        sys.exit(f"channel_check.py: {error}")


if __name__ == "__main__":
    main()
