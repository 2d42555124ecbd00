"""The self-test LFSR's Python mirror (model/huedisc/lfsr.py)."""

import pytest

from huedisc import lfsr


def test_first_slots():
    assert lfsr.injected_slots(16) == [1, 0, 0, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1, 1, 0]
    assert lfsr.step(0xACE1) == 0x59C3


def test_period_is_maximal():
    state, steps = lfsr.SEED, 0
    while True:
        state = lfsr.step(state)
        steps += 1
        if state == lfsr.SEED or steps > lfsr.PERIOD:
            break
    assert steps == lfsr.PERIOD == 65535


def test_half_occupied():
    bits = lfsr.injected_slots(lfsr.PERIOD)
    assert sum(bits) == 32768
    assert lfsr.injected_slots(2 * lfsr.PERIOD)[lfsr.PERIOD:] == bits
    assert abs(sum(lfsr.injected_slots(1000)) / 1000 - 0.5) < 0.05


def test_seed_must_be_nonzero():
    with pytest.raises(ValueError):
        lfsr.injected_slots(4, seed=0)
