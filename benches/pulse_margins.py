"""Post script of the pulse bench: how far the stored thresholds sit inside their double-threshold windows.

The deck writes pulse_vd.txt and pulse_vd_dac.txt (wrdata of vd = outp - outn in the detector pass and
in the DAC pass, with wr_singlescale and wr_vecnames) and pulse_meta.txt (one line of name=value pairs:
tev1, vth1, vth2, vth1_test, vth2_test, slot, phase) into $SIGNOFF_DIR. The comparators' lag is the
model's, measured at the same corner ($SIGNOFF_CORNER's lag_ns in model/figures.json, or in the file
given as the one argument). Sample n of an event lies n slots after its slot's clock edge, less that
lag: t_n = tev1 - phase + n*slot - lag. With P_n the pulse above its level at t_n and the level b taken as
the mean of vd over the 20 ns before the event, a lone event, a pair and a triple are each counted once
(latency 1, prev = hit of the slot before) when
    VTH1 < b + P1,  VTH2 < b + min(P1+P2, P1+P2+P3),
    VTH1 > b + every sum that a comparator 1 decision sees after the last event's hit
           (lone: P3, P4, P5; pair: P3+P4, P4+P5; triple: P3+P4+P5, P4+P5+P6),
    VTH2 > b + every sum that a comparator 2 decision sees right after a hit
           (lone: P2; pair: P2+P3; triple: P2+P3+P4).
Prints the window edges, the samples and vth1_margin_mv, vth2_margin_mv: the smaller distance of each
stored threshold to its window's edges, negative when it lies outside; the same with _dac for the DAC
pass, whose event comes at the same time and which is judged against the test pair (vth1_test, vth2_test).
"""

import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from huedisc import wave  # noqa: E402

META_KEYS = ("tev1", "vth1", "vth2", "vth1_test", "vth2_test", "slot", "phase")
FIGURES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "figures.json")
SAMPLES = 6


def read_wave(path):
    """(times, values) of one vector."""
    names, columns = wave.read_table(path, min_rows=10)
    if len(names) != 2:
        raise ValueError(f"{path}: expected a header of time and one vector, got {names}")
    return columns[names[0]], columns[names[1]]


def read_meta(path):
    with open(path, encoding="ascii") as handle:
        text = handle.read()
    meta = {}
    for word in text.split():
        if "=" not in word:
            raise ValueError(f"{path}: can't read {word!r}")
        name, value = word.split("=", 1)
        meta[name.lower()] = float(value)
    missing = [k for k in META_KEYS if k not in meta]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if meta["slot"] <= 0:
        raise ValueError(f"{path}: slot must be positive")
    return meta


def corner_lag(path, corner):
    """The comparators' lag (s) at a corner: lag_ns of its figures in model/place.py's file."""
    with open(path, encoding="ascii") as handle:
        data = json.load(handle)
    figures = data.get("corners", {}).get(corner) if isinstance(data, dict) else None
    if not isinstance(figures, dict) or "lag_ns" not in figures:
        raise ValueError(f"{path}: no lag_ns for the corner {corner!r}")
    lag = float(figures["lag_ns"]) * 1e-9
    if not 0 < lag < 2.5e-9:
        raise ValueError(f"{path}: lag_ns {figures['lag_ns']} of {corner!r} is not within half a slot")
    return lag


value_at = wave.value_at


def mean_between(times, values, start, end):
    picked = [v for t, v in zip(times, values) if start <= t <= end]
    if len(picked) < 2:
        raise ValueError(f"no waveform between {start:.4g} and {end:.4g} s for the level")
    return sum(picked) / len(picked)


def samples(times, values, meta, lag):
    """(b, [P1..P6]): the level and the pulse above it at the comparators' sampling instants, lag (s)
    before the clock edges."""
    tev = meta["tev1"]
    base = mean_between(times, values, tev - 20e-9, tev)
    start = tev - meta["phase"] - lag
    pulse = [value_at(times, values, start + n * meta["slot"]) - base for n in range(1, SAMPLES + 1)]
    return base, pulse


def windows(base, p):
    """((lo1, hi1), (lo2, hi2)): the VTH1 and VTH2 windows for a lone event, a pair and a triple."""
    p1, p2, p3, p4, p5, p6 = p
    lo1 = base + max(p3, p4, p5, p3 + p4, p4 + p5, p3 + p4 + p5, p4 + p5 + p6)
    hi1 = base + p1
    lo2 = base + max(p2, p2 + p3, p2 + p3 + p4)
    hi2 = base + min(p1 + p2, p1 + p2 + p3)
    return (lo1, hi1), (lo2, hi2)


def margin(threshold, window):
    """Distance of a threshold inside a window, the nearer edge counting; negative outside."""
    lo, hi = window
    return min(threshold - lo, hi - threshold)


def measure_pass(times, values, meta, lag, suffix, out, pair=("vth1", "vth2")):
    base, p = samples(times, values, meta, lag)
    w1, w2 = windows(base, p)
    m1, m2 = margin(meta[pair[0]], w1), margin(meta[pair[1]], w2)
    print(f"# samples above the level{suffix} (mV): " + " ".join(f"{1000 * x:.1f}" for x in p), file=out)
    print(f"level{suffix}_mv = {1000 * base:.3f}", file=out)
    print(f"vth1_lo{suffix}_mv = {1000 * w1[0]:.3f}", file=out)
    print(f"vth1_hi{suffix}_mv = {1000 * w1[1]:.3f}", file=out)
    print(f"vth2_lo{suffix}_mv = {1000 * w2[0]:.3f}", file=out)
    print(f"vth2_hi{suffix}_mv = {1000 * w2[1]:.3f}", file=out)
    print(f"vth1_margin{suffix}_mv = {1000 * m1:.3f}", file=out)
    print(f"vth2_margin{suffix}_mv = {1000 * m2:.3f}", file=out)
    return m1, m2


def measure(folder, lag, out=sys.stdout):
    """Margins of the detector pass against the normal pair (returned) and of the DAC pass against the
    test pair (printed with _dac), the comparators reading vd lag (s) before each edge."""
    meta = read_meta(os.path.join(folder, "pulse_meta.txt"))
    detector = read_wave(os.path.join(folder, "pulse_vd.txt"))
    dac = read_wave(os.path.join(folder, "pulse_vd_dac.txt"))
    print(f"lag_ns = {1e9 * lag:.4f}", file=out)
    margins = measure_pass(*detector, meta, lag, "", out)
    measure_pass(*dac, meta, lag, "_dac", out, pair=("vth1_test", "vth2_test"))
    return margins


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        sys.exit("pulse_margins.py: SIGNOFF_DIR and SIGNOFF_CORNER must be set (it runs as the pulse bench's post)")
    try:
        measure(folder, corner_lag(sys.argv[1] if len(sys.argv) > 1 else FIGURES, corner))
    except (OSError, ValueError) as error:
        sys.exit(f"pulse_margins.py: {error}")


if __name__ == "__main__":
    main()
