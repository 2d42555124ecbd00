"""Waveforms that the benches write with ngspice's wrdata (wr_singlescale and wr_vecnames set)."""

import math


def read_table(path, min_rows=2):
    """(names, {name: [values]}) with the time first; a bad line, a value that is not finite, time
    running back or fewer than min_rows samples is an error."""
    with open(path, encoding="ascii") as handle:
        names = handle.readline().split()
        if len(names) < 2 or len(set(names)) != len(names):
            raise ValueError(f"{path}: expected a header of distinct vector names, got {names}")
        columns = {name: [] for name in names}
        time = columns[names[0]]
        for number, line in enumerate(handle, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise ValueError(f"{path}:{number}: can't read {line.strip()!r}")
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: can't read {line.strip()!r}") from None
            if not all(math.isfinite(x) for x in row):
                raise ValueError(f"{path}:{number}: bad sample {line.strip()!r}")
            if time and row[0] < time[-1]:
                raise ValueError(f"{path}:{number}: time runs back")
            for name, x in zip(names, row):
                columns[name].append(x)
    if len(time) < min_rows:
        raise ValueError(f"{path}: no waveform")
    return names, columns


def value_at(times, values, t):
    """values at t, on straight lines between samples; a time outside the waveform is an error."""
    if not times[0] <= t <= times[-1]:
        raise ValueError(f"no sample at {t:.4g} s: the waveform covers {times[0]:.4g}..{times[-1]:.4g} s")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if times[mid] <= t else (lo, mid)
    if times[hi] == times[lo]:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - times[lo]) / (times[hi] - times[lo])
