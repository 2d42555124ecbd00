"""Stand-in for huedisc.counting until it is in this branch: the window rule, slot by slot."""

import collections

Counts = collections.namedtuple("Counts", "events true missed erroneous dark")


def count(injected, detected, latency, injection=True):
    if not injection:
        return Counts(0, 0, 0, 0, sum(detected))
    pending = [k for k, bit in enumerate(injected) if bit]
    unmatched = set(pending)
    true = erroneous = 0
    for k, bit in enumerate(detected):
        if not bit:
            continue
        window = [slot for slot in (k - latency - 1, k - latency) if slot in unmatched]
        if window:
            unmatched.remove(window[0])
            true += 1
        else:
            erroneous += 1
    return Counts(len(pending), true, len(unmatched), erroneous, 0)
