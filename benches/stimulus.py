"""Writes the channel bench's sources: python3 benches/stimulus.py PATTERN OUT.inc [GUARD_POST], or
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
    if len(argv) not in (3, 4):
        sys.exit("usage: stimulus.py PATTERN OUT.inc [GUARD_POST_SLOTS] | stimulus.py --test-pass OUT.inc")
    found = pattern.read(argv[1])
    timing = channel.Timing() if len(argv) == 3 else channel.Timing(guard_post=int(argv[3]))
    text = channel.stimulus(found, timing, argv[1])
    with open(argv[2], "w", encoding="ascii") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
