"""The counting rule shared by the model, the logic bench and the channel check."""

import collections
import dataclasses
import operator


@dataclasses.dataclass(frozen=True)
class Counts:
    events: int
    true: int
    missed: int
    erroneous: int
    dark: int

    @property
    def error_rate(self):
        """(missed + erroneous) / events."""
        return (self.missed + self.erroneous) / self.events


def _bits(name, values):
    bits = []
    for k, value in enumerate(values):
        try:
            bit = operator.index(value)
        except TypeError:
            raise ValueError(f"{name}[{k}] is {value!r}, not 0 or 1") from None
        if bit not in (0, 1):
            raise ValueError(f"{name}[{k}] is {value!r}, not 0 or 1")
        bits.append(bit)
    return bits


def count(injected, detected, latency, injection=True):
    """Counts of one run; injected[k] and detected[k] are the bits of slot k."""
    if injected is None or detected is None:
        raise ValueError("injected and detected must both be given")
    injected = _bits("injected", injected)
    detected = _bits("detected", detected)
    try:
        latency = operator.index(latency)
    except TypeError:
        raise ValueError(f"latency {latency!r} is not a whole number of slots") from None
    if latency < 0:
        raise ValueError(f"latency {latency} is negative")
    if len(injected) != len(detected):
        raise ValueError(f"{len(injected)} injected slots against {len(detected)} detected")
    tail = latency + 1
    if len(injected) < tail + 1:
        raise ValueError(f"{len(injected)} slots: a run needs more than latency + 1 = {tail}")
    events = sum(injected)

    if not injection:
        if events:
            raise ValueError(f"{events} events injected in a run with injection off")
        return Counts(events=0, true=0, missed=0, erroneous=0, dark=sum(detected))

    if events == 0:
        raise ValueError("no event injected, so the run would pass on nothing")
    if any(injected[-tail:]):
        raise ValueError(f"an event in the last {tail} slots can't be counted at latency {latency}")

    # open: events whose window is still open, oldest first
    open_events = collections.deque()
    true = missed = erroneous = 0
    for k, hit in enumerate(detected):
        newest = k - latency
        if newest >= 0 and injected[newest]:
            open_events.append(newest)
        while open_events and open_events[0] < newest - 1:
            open_events.popleft()
            missed += 1
        if hit:
            if open_events:
                open_events.popleft()
                true += 1
            else:
                erroneous += 1
    missed += len(open_events)
    return Counts(events=events, true=true, missed=missed, erroneous=erroneous, dark=0)
