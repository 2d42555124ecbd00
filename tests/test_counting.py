"""The counting rule on patterns with known counts, and input it must refuse."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from huedisc import pattern  # noqa: E402
from huedisc.counting import Counts, count  # noqa: E402


def shifted(bits, delay):
    """The detections of a channel that shows every event exactly delay slots later."""
    return [bits[k - delay] if k >= delay else 0 for k in range(len(bits))]


def bits(text):
    return [int(c) for c in text.replace(" ", "")]


# isolated events, pairs and a triple, each seen at the channel's latency
@pytest.mark.parametrize("text, events", [
    ("0100 0000", 1),
    ("0100 0100 0000", 2),
    ("0110 0000", 2),
    ("0111 0000", 3),
    ("1000 1100 0100 1110 0000 0000 1010 1100 0011 0001 0000 0100 1101 0011 0010 0000", 21),
])
@pytest.mark.parametrize("latency", [0, 1, 2, 3])
def test_perfect_channel_counts_every_event_once(text, events, latency):
    injected = bits(text) + [0] * latency
    for delay in (latency, latency + 1):
        assert count(injected, shifted(injected, delay), latency) == Counts(events, events, 0, 0, 0)


def test_every_window_position():
    # one event in slot 3, one detection in slot k: only k = 3+L and 3+L+1 match it
    latency = 1
    injected = [0, 0, 0, 1, 0, 0, 0, 0, 0]
    for k in range(len(injected)):
        detected = [0] * len(injected)
        detected[k] = 1
        found = count(injected, detected, latency)
        if k in (3 + latency, 3 + latency + 1):
            assert found == Counts(1, 1, 0, 0, 0), k
        else:
            assert found == Counts(1, 0, 1, 1, 0), k


def test_missed_and_erroneous():
    injected = bits("0110 0001 0000")
    assert count(injected, [0] * 12, 1) == Counts(3, 0, 3, 0, 0)
    # a pair seen once: the older event matches, the younger is missed
    assert count(injected, bits("0010 0000 1000"), 1) == Counts(3, 2, 1, 0, 0)
    # a tail that stays above threshold one slot too long gives one erroneous count
    assert count(injected, bits("0011 1000 1100"), 1) == Counts(3, 3, 0, 2, 0)
    assert count(injected, bits("0011 1000 1100"), 1).error_rate == pytest.approx(2 / 3)


def test_oldest_event_matches_first():
    # a pair with detections in slots 3 and 4: slot 3 takes the event of slot 1 (oldest in 1..2),
    # slot 4 takes the event of slot 2
    injected = bits("0110 0000")
    assert count(injected, bits("0001 1000"), 1) == Counts(2, 2, 0, 0, 0)
    # one detection in slot 3 only: the event of slot 1 matches, the event of slot 2 is missed
    assert count(injected, bits("0001 0000"), 1) == Counts(2, 1, 1, 0, 0)


def test_runs_at_the_ends():
    latency = 1
    # an event in the first slot, and one in the last slot that can still be counted
    injected = bits("1000 0001 00")
    assert count(injected, shifted(injected, 2), latency) == Counts(2, 2, 0, 0, 0)
    assert count(injected, shifted(injected, 1), latency) == Counts(2, 2, 0, 0, 0)
    # a detection before any event can be due is erroneous
    assert count(injected, bits("1100 0000 11"), latency) == Counts(2, 2, 0, 2, 0)
    # runs of events at the start and just before the tail
    injected = bits("1110 0111 00")
    assert count(injected, shifted(injected, 1), latency) == Counts(6, 6, 0, 0, 0)


def test_last_slots_are_counted():
    # the event of slot 7 is due in slots 8 and 9, which are the run's last slots
    injected = bits("0000 0001 00")
    assert count(injected, bits("0000 0000 01"), 1) == Counts(1, 1, 0, 0, 0)
    assert count(injected, bits("0000 0000 00"), 1) == Counts(1, 0, 1, 0, 0)


def test_dark_counts_only_with_injection_off():
    detected = bits("0100 0010 00")
    assert count([0] * 10, detected, 1, injection=False) == Counts(0, 0, 0, 0, 2)
    found = count(bits("0000 1000 00"), detected, 1)
    assert found.dark == 0 and found.erroneous == 1 and found.missed == 0


@pytest.mark.parametrize("injected, detected, latency, injection, says", [
    ([0, 1, 0, 0, 0], [0, 0, 1, 0], 1, True, "against"),
    ([0, 1, 0, 0, 0], [0, 0, 1, 0, 2], 1, True, "not 0 or 1"),
    ([0, 1, 0, 0, 0], [0, 0, 1, 0, None], 1, True, "not 0 or 1"),
    ([0, 1, 0, 0, 0], [0, 0, 1.0, 0, 0], 1, True, "not 0 or 1"),
    ([0, 1, 0, 0, 0], [0, 0, "1", 0, 0], 1, True, "not 0 or 1"),
    ([0, 1, 0, 0, -1], [0, 0, 1, 0, 0], 1, True, "not 0 or 1"),
    (None, [0, 0, 1, 0, 0], 1, True, "must both"),
    ([0, 1, 0, 0, 0], None, 1, True, "must both"),
    ([0, 0, 0, 1, 0], [0, 0, 0, 0, 1], 1, True, "last 2 slots"),
    ([0, 0, 1, 0, 0], [0, 0, 0, 0, 1], 2, True, "last 3 slots"),
    ([1, 0], [0, 1], 1, True, "needs more"),
    ([0, 0, 0, 0, 0], [0, 0, 1, 0, 0], 1, True, "no event"),
    ([0, 1, 0, 0, 0], [0, 0, 1, 0, 0], -1, True, "negative"),
    ([0, 1, 0, 0, 0], [0, 0, 1, 0, 0], 1.5, True, "whole number"),
    ([0, 1, 0, 0, 0], [0, 0, 1, 0, 0], 1, False, "injection off"),
])
def test_bad_input_is_refused(injected, detected, latency, injection, says):
    with pytest.raises(ValueError, match=says):
        count(injected, detected, latency, injection)


def test_counts_are_frozen():
    found = count([0, 1, 0, 0, 0], [0, 0, 1, 0, 0], 1)
    with pytest.raises(Exception):
        found.missed = 3


def test_committed_pattern_through_the_rule():
    found = pattern.read(os.path.join(os.path.dirname(__file__), "cases", "pattern64.txt"))
    injected = list(found.bits) + [0, 0]
    assert count(injected, shifted(injected, 1), 1) == Counts(21, 21, 0, 0, 0)
    # every detection lost: all missed
    assert count(injected, [0] * len(injected), 1) == Counts(21, 0, 21, 0, 0)
