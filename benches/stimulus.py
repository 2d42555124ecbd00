"""Writes the channel bench's sources: python3 benches/stimulus.py PATTERN OUT.inc [GUARD_POST]
[--phase NS] (NS: every event's start after its slot's rising clock edge, 0.2 unless given), or
python3 benches/stimulus.py --test-pass OUT.inc for the sequencer's test pass.

The timing is model/huedisc/channel.py's Timing and TestPass; channel_check.py reads the result with the
same ones.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from huedisc import channel, pattern  # noqa: E402


def main(argv):
    if len(argv) == 3 and argv[1] == "--test-pass":
        with open(argv[2], "w", encoding="ascii") as handle:
            handle.write(channel.test_pass_stimulus(channel.TestPass()))
        return
    usage = "usage: stimulus.py PATTERN OUT.inc [GUARD_POST_SLOTS] [--phase NS] | stimulus.py --test-pass OUT.inc"
    argv, options = list(argv), {}
    if "--phase" in argv:
        at = argv.index("--phase")
        if at + 1 >= len(argv):
            sys.exit(usage)
        phase_ns = float(argv[at + 1])
        if not 0 <= phase_ns < channel.Timing.slot * 1e9:
            sys.exit(f"stimulus.py: the phase must lie within the slot, not {phase_ns} ns")
        options["phase"] = phase_ns * 1e-9
        del argv[at:at + 2]
    if len(argv) not in (3, 4):
        sys.exit(usage)
    found = pattern.read(argv[1])
    if len(argv) == 4:
        options["guard_post"] = int(argv[3])
    timing = channel.Timing(**options)
    text = channel.stimulus(found, timing, argv[1])
    with open(argv[2], "w", encoding="ascii") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
