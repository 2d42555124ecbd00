"""The error model: sampled pulses, correlated noise and the double-threshold register."""

import json

import numpy as np

from . import pattern
from .counting import count

SLOT = 5e-9
LATENCY = 1            # an event of slot k is first sampled at the edge that opens slot k+1
CURRENT = 90e-9
WIDTH = 1.8e-9
EDGE = 0.1e-9
PULSE_SLOTS = 16       # slots after an event over which its pulse is summed


# ---------------------------------------------------------------- pulse

def event_spectrum(freq, current=CURRENT, width=WIDTH, edge=EDGE):
    """Spectrum of the detector's current: a trapezoid from t = 0 with ramps of `edge` and area
    current*width (a box of `width` smoothed by a box of `edge`)."""
    freq = np.asarray(freq, dtype=float)
    return (current * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-1j * np.pi * freq * (width + edge)))


def pulse_from_transfer(freq, transfer, transfer_dc, step=10e-12, spectrum=event_spectrum):
    """(t, p): the answer of a transfer H(f) (V/A) to the event, by inverse transform.

    freq must be the grid k*df, k = 1 .. K; transfer_dc is H at a frequency far below df. The
    period of the transform is 1/df, and H is taken as zero above freq[-1]."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or len(freq) < 16 or len(transfer) != len(freq):
        raise ValueError("the transfer needs one value on each of at least 16 frequencies")
    df = freq[0]
    if not np.allclose(freq, df * np.arange(1, len(freq) + 1), rtol=1e-6, atol=0):
        raise ValueError("the transfer's frequencies must be the linear grid k*df from df")
    if not (np.all(np.isfinite(transfer)) and np.isfinite(transfer_dc)):
        raise ValueError("the transfer is not finite")
    n = int(round(1 / (df * step)))
    if n // 2 < len(freq):
        raise ValueError(f"a time step of {step:g} s can't hold frequencies up to {freq[-1]:g} Hz")
    answer = np.zeros(n // 2 + 1, dtype=complex)
    answer[0] = np.real(transfer_dc) * spectrum(np.zeros(1))[0].real
    answer[1:len(freq) + 1] = transfer * spectrum(freq)
    # the sum over the two-sided grid times df is the inverse transform: irfft's 1/n times 1/step
    p = np.fft.irfft(answer, n=n) / step
    return np.arange(n) * step, p


# ---------------------------------------------------------------- noise

def decision_lag(times, vd, trip, t_event, t_flip, t_edge):
    """The comparators' lag: how long before the clock edge they read vd.

    An event starting at t_flip is the earliest that comparator 1 decides high at the edge t_edge
    (bisected with the clock running); (times, vd) is the same event starting at t_event with the
    clock held low, which rises through the trip point (VTH1 plus the comparator's offset) at
    t_cross. The comparator decided on vd as it was at t_flip + (t_cross - t_event), so the lag is
    t_edge less that instant."""
    times = np.asarray(times, dtype=float)
    vd = np.asarray(vd, dtype=float)
    after = np.flatnonzero(times >= t_event)
    if len(after) < 2 or vd[after[0]] >= trip:
        raise ValueError("vd must start under the trip point at the event")
    above = after[vd[after] >= trip]
    if not len(above):
        raise ValueError("vd never reaches the trip point after the event")
    k = above[0]
    t_cross = times[k - 1] + (trip - vd[k - 1]) * (times[k] - times[k - 1]) / (vd[k] - vd[k - 1])
    return t_edge - (t_flip + t_cross - t_event)


def autocovariance(freq, density, lags):
    """R(tau) = integral of S(f) cos(2 pi f tau) df over the band of freq, with S = density**2 the
    one-sided output noise (density in V/sqrt(Hz), as ngspice's onoise_spectrum). S is taken as
    straight between the points on log axes and zero outside the band."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    lags = np.atleast_1d(np.asarray(lags, dtype=float))
    if len(freq) < 2 or len(density) != len(freq):
        raise ValueError("the noise spectrum needs a density on each of at least two frequencies")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("the noise spectrum's frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("the noise density must be positive and finite")
    longest = max(float(np.max(np.abs(lags))), 1e-12)
    # 40 points a period of the longest lag, and every point of the simulated spectrum
    grid = np.union1d(freq, np.arange(freq[0], freq[-1], 1 / (40 * longest)))
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density ** 2)))
    return np.array([np.trapezoid(power * np.cos(2 * np.pi * grid * tau), grid) for tau in lags])


def correlated_noise(covariance, count_, rng):
    """count_ samples of a stationary Gaussian series whose covariance at lag m is covariance[m]
    (zero beyond), by circulant embedding; eigenvalues a truncated covariance leaves below zero are
    set to zero."""
    covariance = np.asarray(covariance, dtype=float)
    if covariance.ndim != 1 or len(covariance) < 1 or covariance[0] <= 0:
        raise ValueError("the noise covariance must start with a positive variance")
    size = 1 << int(np.ceil(np.log2(2 * max(count_, len(covariance)))))
    row = np.zeros(size)
    row[:len(covariance)] = covariance
    row[size - len(covariance) + 1:] = covariance[:0:-1]
    eigen = np.clip(np.fft.rfft(row).real, 0, None)
    white = rng.standard_normal(size)
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(eigen), n=size)[:count_]


# ---------------------------------------------------------------- channel

def sample_pulses(figures, injected, phases):
    """level + pulses at each slot's sampling instant, without noise."""
    injected = np.asarray(injected, dtype=int)
    slot, lag = figures["slot_ns"] * 1e-9, figures["lag_ns"] * 1e-9
    step = figures["pulse_step_ns"] * 1e-9
    pulse = np.asarray(figures["pulse_mv"], dtype=float) * 1e-3
    times = np.arange(len(pulse)) * step
    vd = np.full(len(injected), figures["level_mv"] * 1e-3)
    events = np.flatnonzero(injected)
    phases = np.asarray(phases, dtype=float)[events]
    for delay in range(PULSE_SLOTS + 1):
        where = events + delay
        tau = delay * slot - lag - phases
        keep = (where < len(vd)) & (tau >= 0)
        vd[where[keep]] += np.interp(tau[keep], times, pulse, right=0.0)
    return vd


def noise_samples(figures, count_, rng):
    rms = figures["noise_rms_mv"] * 1e-3
    covariance = rms ** 2 * np.asarray(figures["noise_correlation"], dtype=float)
    return correlated_noise(covariance, count_, rng)


def decide(vd, vth1, vth2):
    """(c1, c2, hit): the comparators against their trip points and the double-threshold register."""
    c1 = np.asarray(vd > vth1)
    c2 = np.asarray(vd > vth2)
    hit = np.zeros(len(c1), dtype=int)
    prev = False
    for m, (one, two) in enumerate(zip(c1.tolist(), c2.tolist())):
        prev = two if prev else one
        hit[m] = prev
    return c1, c2, hit


def rising(c1):
    """Single threshold: a detection where c1 rises."""
    c1 = np.asarray(c1, dtype=bool)
    return (c1 & ~np.concatenate(([False], c1[:-1]))).astype(int)


def trip_points(figures, vth1=None, vth2=None):
    """The comparators' trip points: the thresholds (stored, unless given) plus their offsets."""
    vth1 = figures["vth1_mv"] if vth1 is None else vth1
    vth2 = figures["vth2_mv"] if vth2 is None else vth2
    return (vth1 + figures["offset1_mv"]) * 1e-3, (vth2 + figures["offset2_mv"]) * 1e-3


def random_phases(count_, rng, slot):
    return rng.uniform(0, slot, count_)


def hit_stream(figures, injected, seed, phases=None):
    """Detected bits, slot by slot, for the injected bits (the convention of counting.count): the
    model's channel at the figures' corner with its stored thresholds. Noise and phases are drawn
    from the seed, unless phases are given (ns after each slot's clock edge, one a slot)."""
    injected = [int(bit) for bit in injected]
    if any(bit not in (0, 1) for bit in injected):
        raise ValueError("injected bits must be 0 or 1")
    rng = np.random.default_rng(seed)
    slot = figures["slot_ns"] * 1e-9
    if phases is None:
        phases = random_phases(len(injected), rng, slot)
    elif len(phases) != len(injected):
        raise ValueError(f"{len(phases)} phases for {len(injected)} slots")
    else:
        phases = np.asarray(phases, dtype=float) * 1e-9
    vd = sample_pulses(figures, injected, phases) + noise_samples(figures, len(injected), rng)
    _, _, hit = decide(vd, *trip_points(figures))
    return hit.tolist()


# ---------------------------------------------------------------- patterns and runs

def random_pattern(events, rng, guard=4):
    """Half the slots occupied at random: 2*events slots with exactly `events` set, and `guard` empty
    slots before and after (the last L+1 slots must be empty)."""
    bits = np.zeros(2 * events, dtype=int)
    bits[rng.choice(2 * events, events, replace=False)] = 1
    return np.concatenate([np.zeros(guard, int), bits, np.zeros(guard, int)])


def isolated_pattern(events, spacing=8, guard=4):
    bits = np.zeros(guard + events * spacing + guard, dtype=int)
    bits[guard:guard + events * spacing:spacing] = 1
    return bits


def read_injected(path, guard=4):
    """A committed pattern file (huedisc.pattern: counts and checksum checked) with empty guard slots."""
    found = pattern.read(path)
    return np.concatenate([np.zeros(guard, int), np.array(found.bits, dtype=int), np.zeros(guard, int)])


def fixed_phase(injected, phase, slot):
    """Every event at one phase after its slot's clock edge; a phase past the slot moves the event
    into a later slot (a whole slot later for each slot of phase), where it keeps the remainder."""
    shift = int(np.floor(phase / slot))
    inner = phase - shift * slot
    injected = np.asarray(injected, dtype=int)
    moved = np.zeros(len(injected) + max(shift, 0), dtype=int)
    moved[shift:shift + len(injected)] = injected
    return moved, np.full(len(moved), inner)


def run(figures, vd_clean, noise, injected, vth1=None, vth2=None, latency=LATENCY):
    """Counts of the double threshold and of the single threshold (c1's rising edge)."""
    trip1, trip2 = trip_points(figures, vth1, vth2)
    c1, _, hit = decide(vd_clean + noise, trip1, trip2)
    return count(injected, hit, latency), count(injected, rising(c1), latency)


def percent(counts):
    return 100 * counts.error_rate


def crossing(values, missed, erroneous):
    """The threshold where missed = erroneous, on straight lines between the grid's points. Where
    both stay equal over a stretch of the grid (both zero, say), its middle is taken."""
    values = np.asarray(values, dtype=float)
    diff = np.asarray(missed, dtype=float) - np.asarray(erroneous, dtype=float)
    if len(values) < 2 or np.any(np.diff(values) <= 0):
        raise ValueError("the sweep must rise over at least two thresholds")
    if diff[0] >= 0 or diff[-1] <= 0:
        raise ValueError(f"missed - erroneous does not change sign over {values[0]:g} .. {values[-1]:g}")
    first = int(np.argmax(diff >= 0))
    last = int(np.argmax(diff > 0)) - 1

    def between(k):
        a, b = diff[k], diff[k + 1]
        return values[k] + (values[k + 1] - values[k]) * (-a) / (b - a)

    low = between(first - 1) if diff[first] > 0 else values[first]
    high = between(last) if diff[last] < 0 else values[last]
    return (low + high) / 2


def sweep(figures, vd_clean, noise, injected, thresholds, which):
    """Counts with one threshold swept: VTH1 with VTH2 out of reach (which = 1), or VTH2 with VTH1
    at its stored value (which = 2)."""
    rows = []
    for value in thresholds:
        if which == 1:
            found, _ = run(figures, vd_clean, noise, injected, vth1=value, vth2=1e6)
        else:
            found, _ = run(figures, vd_clean, noise, injected, vth2=value)
        rows.append(found)
    return rows


def place(figures, seed, events=20000, isolated_events=5000, step_mv=1.0, phase=None, noisy=True):
    """(VTH1, VTH2) in mV where missed = erroneous: VTH1 on isolated events at random phase with the
    second threshold out of reach (so only VTH1 decides), then VTH2 on the random half-occupied
    pattern with that VTH1.

    With a phase (s after the clock edge) every event comes at that phase, as the DAC's events do in
    production test, and VTH1 is swept once more on the half-occupied pattern with VTH2 placed: at
    one phase both counts stay zero across a whole window, and only that pattern's pairs and triples
    bound VTH1 from below. Without noise (noisy=False) both counts stay zero across each window, and
    each threshold takes its window's middle."""
    rng = np.random.default_rng(seed)
    slot = figures["slot_ns"] * 1e-9
    peak = max(figures["pulse_mv"])

    def phases(count_):
        return random_phases(count_, rng, slot) if phase is None else np.full(count_, phase)

    def noise_of(count_):
        return noise_samples(figures, count_, rng) if noisy else np.zeros(count_)

    lone = isolated_pattern(isolated_events)
    clean = sample_pulses(figures, lone, phases(len(lone)))
    noise = noise_of(len(lone))
    grid1 = np.arange(step_mv, peak + 4 * figures["noise_rms_mv"], step_mv)
    rows = sweep(figures, clean, noise, lone, grid1, 1)
    vth1 = crossing(grid1, [r.missed for r in rows], [r.erroneous for r in rows])

    busy = random_pattern(events, rng)
    clean = sample_pulses(figures, busy, phases(len(busy)))
    noise = noise_of(len(busy))
    # at one phase VTH2's window can begin below VTH1, so its sweep starts from the bottom
    grid2 = np.arange(vth1 if phase is None else step_mv, 2 * peak + 4 * figures["noise_rms_mv"], step_mv)
    placed = dict(figures, vth1_mv=vth1)
    rows = sweep(placed, clean, noise, busy, grid2, 2)
    vth2 = crossing(grid2, [r.missed for r in rows], [r.erroneous for r in rows])

    if phase is not None:
        rows = [run(figures, clean, noise, busy, vth1=value, vth2=vth2)[0] for value in grid1]
        vth1 = crossing(grid1, [r.missed for r in rows], [r.erroneous for r in rows])
    return float(vth1), float(vth2)


def vth2_window(figures, vth1, phases, seed, events=2000, step_mv=0.5):
    """(low, high) in mV: the VTH2 span over which the noiseless channel, VTH1 at vth1, counts the random
    half-occupied pattern right (no miss, no erroneous count) with every event at each of the phases
    given (s after the clock edge); the span common to all of them. Below it a tail after a pile-up
    counts again, above it a pile-up's later events are lost. Fails where no VTH2 serves them all."""
    busy = random_pattern(events, np.random.default_rng(seed))
    quiet = np.zeros(len(busy))
    grid = np.arange(step_mv, 2 * max(figures["pulse_mv"]) + step_mv, step_mv)
    low, high = -np.inf, np.inf
    for phase in phases:
        clean = sample_pulses(figures, busy, np.full(len(busy), phase))
        rows = sweep(dict(figures, vth1_mv=vth1), clean, quiet, busy, grid, 2)
        right = [value for value, r in zip(grid, rows) if r.missed == 0 and r.erroneous == 0]
        if not right:
            raise ValueError(f"no VTH2 counts the pattern right at {phase * 1e9:.2f} ns")
        low, high = max(low, min(right)), min(high, max(right))
    if low > high:
        raise ValueError(f"no VTH2 counts the pattern right at every phase ({low:.1f} > {high:.1f} mV)")
    return float(low), float(high)


# ---------------------------------------------------------------- figures file

FIGURE_KEYS = ("slot_ns", "lag_ns", "latency", "pulse_step_ns", "pulse_mv", "level_mv", "noise_rms_mv",
               "noise_correlation", "offset1_mv", "offset2_mv", "vth1_mv", "vth2_mv")


def check_figures(figures, name="figures"):
    missing = [key for key in FIGURE_KEYS if key not in figures]
    if missing:
        raise ValueError(f"{name}: no {', '.join(missing)}")
    if len(figures["pulse_mv"]) < 10 or figures["pulse_step_ns"] <= 0:
        raise ValueError(f"{name}: the pulse needs at least 10 samples and a positive step")
    correlation = figures["noise_correlation"]
    if not correlation or abs(correlation[0] - 1) > 1e-9 or figures["noise_rms_mv"] <= 0:
        raise ValueError(f"{name}: the noise correlation must start at 1, with a positive rms")
    return figures


def load_figures(path="model/figures.json"):
    """corner -> figures, from the file that model/place.py writes."""
    with open(path, encoding="ascii") as handle:
        data = json.load(handle)
    corners = data.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise ValueError(f"{path}: no corners")
    return {name: check_figures(figures, f"{path}: {name}") for name, figures in corners.items()}

