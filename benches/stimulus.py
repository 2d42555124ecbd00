"""Writes the channel bench's pattern sources: python3 benches/stimulus.py PATTERN OUT.inc

The timing is model/huedisc/channel.py's Timing; channel_check.py reads the result with the same one.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from huedisc import channel, pattern  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: stimulus.py PATTERN OUT.inc")
    found = pattern.read(argv[1])
    text = channel.stimulus(found, channel.Timing(), argv[1])
    with open(argv[2], "w", encoding="ascii") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
