"""The self-test sequencer's LFSR (rtl/selftest.sv), bit for bit."""

SEED = 0xACE1
PERIOD = 65535


# x^16 + x^15 + x^13 + x^4 + 1, Fibonacci, shifting left: the new bit 0 is bit 15 ^ 14 ^ 12 ^ 3. The
# register steps at the start of every injection slot, which is occupied when the new bit 0 is 1.
def step(state):
    feedback = ((state >> 15) ^ (state >> 14) ^ (state >> 12) ^ (state >> 3)) & 1
    return ((state << 1) & 0xFFFF) | feedback


def injected_slots(count, seed=SEED):
    """Occupancy (0 or 1) of the first `count` injection slots after a start with `seed`."""
    if not 0 < seed <= 0xFFFF:
        raise ValueError(f"seed {seed:#x} must be a nonzero 16-bit value")
    bits, state = [], seed
    for _ in range(count):
        state = step(state)
        bits.append(state & 1)
    return bits
