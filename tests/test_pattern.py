"""The pattern reader: the committed pattern, known answers, and garbled files that must fail."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from huedisc import pattern  # noqa: E402

GOOD = "slots = 8\nevents = 3\ncrc32 = {crc}\nbits = 1100 0100\n"


def good(bits="11000100"):
    return GOOD.format(crc=f"{pattern.crc32_of(int(b) for b in bits):08x}")


def test_committed_pattern_has_pairs_a_triple_and_empty_runs():
    found = pattern.read(os.path.join(os.path.dirname(__file__), "cases", "pattern64.txt"))
    text = "".join(map(str, found.bits))
    runs = [len(run) for run in text.split("0") if run]
    gaps = [len(gap) for gap in text.split("1") if gap]
    assert len(found.bits) == 64 and found.events == 21
    assert runs.count(3) == 1 and max(runs) == 3 and runs.count(2) >= 2 and runs.count(1) >= 2
    assert max(gaps) >= 8


def test_known_crc():
    # CRC-32 of the ASCII string "123456789" is the standard check value cbf43926.
    assert pattern.zlib.crc32(b"123456789") == 0xCBF43926
    assert pattern.parse(good()).bits == (1, 1, 0, 0, 0, 1, 0, 0)


@pytest.mark.parametrize("text, says", [
    (good().replace("events = 3", "events = 4"), "events"),
    (good().replace("slots = 8", "slots = 9"), "slots"),
    (good().replace("1100 0100", "1100 0010"), "CRC"),
    (good().replace("1100 0100", "1100 01x0"), "0 and 1"),
    (good() + "bits = 1\n", "twice"),
    (good() + "speed = 5\n", "can't read"),
    (good() + "garbage line\n", "can't read"),
    (good().replace("crc32 = ", "crc32 = zz"), "invalid"),
    ("slots = 8\nevents = 3\nbits = 1100 0100\n", "no crc32"),
    ("", "no slots"),
    ("slots = 4\nevents = 0\ncrc32 = %08x\nbits = 0000\n" % pattern.crc32_of((0, 0, 0, 0)), "no event"),
])
def test_garbled_patterns_fail(text, says):
    with pytest.raises(pattern.PatternError, match=says):
        pattern.parse(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        pattern.read(tmp_path / "absent.txt")
