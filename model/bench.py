#!/usr/bin/env python3
"""model: the error model of huedisc at one corner (signoff command bench, see model/README.md)."""

import json
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from huedisc import errormodel as em  # noqa: E402
from huedisc import command, wave  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
PATTERN64 = os.path.join(ROOT, "tests", "cases", "pattern64.txt")
# the trim table; the die's selects and thresholds follow trim_proc and the kit's resistor corner
TRIM = os.path.join(ROOT, "spice", "trim.spice")

EVENTS = 20000
PHASES_NS = np.round(np.arange(0.0, 6.0 + 1e-9, 0.25), 3)
CORRELATION_LAGS = 32
PULSE_SPAN_NS = 80.0
PULSE_STEP_NS = 0.1
DRIFT_TEMPS = (-20, 27, 85)
TEST_PHASE = 0.2e-9    # the tester's strobe opens this long after the rising edge

# fixed seeds, one a use
SEED_PATTERN, SEED_NOISE, SEED_DARK, SEED_PHASE, SEED_PLACE, SEED_PATTERN64 = 11, 12, 13, 14, 15, 16
SEED_TEST, SEED_TEST_NOISE, SEED_TEST_PLACE = 17, 18, 19


class ModelError(Exception):
    """A simulation failed or left output that can't be trusted."""


# ---------------------------------------------------------------- simulations

def write_deck(folder, name, title, body, extra=()):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for key, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not os.path.exists(value):
            raise ModelError(f"{key} is missing ({value!r})")
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {TRIM}"]
    lines += [f".include {path}" for path in extra] + [f".include {os.path.join(DECKS, body)}"]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def start(folder, name):
    log = open(os.path.join(folder, name + ".log"), "w", encoding="ascii", errors="replace")
    return subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, name, process, log, markers):
    code = process.wait()
    log.close()
    with open(os.path.join(folder, name + ".log"), encoding="ascii", errors="replace") as handle:
        text = handle.read()
    return check_log(text, name, code, markers)


def check_log(text, name, code, markers):
    """The log of one deck, refused when ngspice failed, stopped or never reached a marker."""
    if code != 0:
        raise ModelError(f"ngspice exited {code} on {name} (see {name}.log)")
    bad = re.search(r"^\s*(error\b.*|.*simulation\(s\) aborted.*|.*no convergence.*)$", text, re.I | re.M)
    if bad:
        raise ModelError(f"{name}: {bad.group(0).strip()}")
    for marker in markers:
        if marker not in text:
            raise ModelError(f"{name}: ngspice did not reach {marker}")
    return text


def value(text, name, deck):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise ModelError(f"{deck}: expected one line '{name} = number', found {len(found)}")
    try:
        number = float(found[0])
    except ValueError:
        raise ModelError(f"{deck}: {name} = {found[0]!r} is not a number") from None
    if not np.isfinite(number):
        raise ModelError(f"{deck}: {name} is not finite")
    return number


def read_columns(path, names, min_rows=1):
    """The named columns of a wrdata file, each as an array."""
    if not os.path.exists(path):
        raise ModelError(f"ngspice wrote no {os.path.basename(path)}")
    try:
        header, columns = wave.read_table(path, min_rows=min_rows)
    except ValueError as error:
        raise ModelError(str(error)) from None
    missing = [n for n in names if n not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    return [np.array(columns[n]) for n in names]


def read_transfer(folder, grid_name, dc_name):
    """(freq, H, H_dc) with H = Z_tia * A_gain, the TIA's transimpedance times the gain stage's gain."""
    names = ["frequency", "zt_re", "zt_im", "ag_re", "ag_im"]
    freq, zr, zi, ar, ai = read_columns(os.path.join(folder, grid_name), names, min_rows=16)
    _, dzr, dzi, dar, dai = read_columns(os.path.join(folder, dc_name), names)
    transfer = (zr + 1j * zi) * (ar + 1j * ai)
    transfer_dc = (dzr[0] + 1j * dzi[0]) * (dar[0] + 1j * dai[0])
    return freq, transfer, transfer_dc


def model_pulse(freq, transfer, transfer_dc):
    """The model pulse (V) on the PULSE_STEP_NS grid from the event's start to PULSE_SPAN_NS."""
    try:
        t, p = em.pulse_from_transfer(freq, transfer, transfer_dc)
    except ValueError as error:
        raise ModelError(str(error)) from None
    grid = np.arange(0, PULSE_SPAN_NS + PULSE_STEP_NS / 2, PULSE_STEP_NS) * 1e-9
    return grid, np.interp(grid, t, p)


def spice_pulse(folder, t_event=10e-9, name="front_tran.txt", span=PULSE_SPAN_NS * 0.5):
    """(grid, pulse above its level, level) of the transient's vd, event at t_event, span in ns."""
    t, vd = read_columns(os.path.join(folder, name), ["time", "vd"], min_rows=100)
    if t[0] > 2e-9 or t[-1] < t_event + span * 1e-9:
        raise ModelError(f"{name} does not cover the event")
    before = (t >= 2e-9) & (t <= t_event)
    level = float(np.mean(vd[before]))
    if np.ptp(vd[before]) > 1e-3:
        raise ModelError(f"vd moves {1e3 * np.ptp(vd[before]):.2f} mV before the event: not at its operating point")
    grid = np.arange(0, span + PULSE_STEP_NS / 2, PULSE_STEP_NS) * 1e-9
    return grid, np.interp(grid + t_event, t, vd) - level, level


def lag_of(folder, lag_log, sim, t_event=10e-9):
    """The comparators' decision lag (s): the lag deck's bisected event against front.sp's event."""
    t, vd = read_columns(os.path.join(folder, "front_tran.txt"), ["time", "vd"], min_rows=100)
    trip = 1e-3 * (sim["vth1_mv"] + sim["offset1_mv"])
    try:
        lag = em.decision_lag(t, vd, trip, t_event, value(lag_log, "lag_flip", "lag"),
                              value(lag_log, "lag_edge", "lag"))
    except ValueError as error:
        raise ModelError(f"lag: {error}") from None
    if not 0 < lag < em.SLOT / 2:
        raise ModelError(f"lag: {lag * 1e9:.3f} ns is not within half a slot before the edge")
    return lag


def noise_of(folder, name):
    """(rms, correlation over CORRELATION_LAGS slots) of the output noise that .noise wrote."""
    freq, density = read_columns(os.path.join(folder, name), ["frequency", "sv"], min_rows=16)
    try:
        covariance = em.autocovariance(freq, density, np.arange(CORRELATION_LAGS + 1) * em.SLOT)
    except ValueError as error:
        raise ModelError(f"{name}: {error}") from None
    return float(np.sqrt(covariance[0])), covariance / covariance[0]


# ---------------------------------------------------------------- the corner

def simulate(folder):
    command.write_spiceinit(folder)
    write_deck(folder, "front", "model: front end, op, .noise, .ac and one event", "front.sp")
    write_deck(folder, "offset", "model: the comparators' trip points", "offset.sp")
    write_deck(folder, "test", "model: front end in test mode, op, .noise and one DAC event", "front_test.sp",
               extra=(command.kit_library(),))
    write_deck(folder, "lag", "model: the comparators' decision lag on one event", "lag.sp")
    front = start(folder, "front")
    offset = start(folder, "offset")
    test = start(folder, "test")
    lag = start(folder, "lag")
    front_log = finish(folder, "front", *front, ["op_done", "noise_done", "ac_done", "tran_done", "drift_done"])
    offset_log = finish(folder, "offset", *offset, ["offset2 ="])
    test_log = finish(folder, "test", *test, ["op_done", "noise_done", "tran_done"])
    lag_log = finish(folder, "lag", *lag, ["lag_flip ="])

    sim = {}
    sim["vth1_mv"] = 1e3 * value(front_log, "stored_vth1", "front")
    sim["vth2_mv"] = 1e3 * value(front_log, "stored_vth2", "front")
    sim["op_level_mv"] = 1e3 * value(front_log, "op_vd", "front")
    sim["vth1_test_mv"] = 1e3 * value(test_log, "stored_vth1_test", "test")
    sim["vth2_test_mv"] = 1e3 * value(test_log, "stored_vth2_test", "test")
    for n in (1, 2):
        if not re.search(rf"^bracket{n} = 1 1\s*$", offset_log, re.M):
            raise ModelError(f"offset: the search for comparator {n} did not bracket its trip point")
        sim[f"offset{n}_mv"] = value(offset_log, f"offset{n}", "offset")

    if not re.search(r"^lag_bracket = 1 1\s*$", lag_log, re.M):
        raise ModelError("lag: the search did not bracket the event time at which comparator 1 flips")
    sim["lag"] = lag_of(folder, lag_log, sim)

    sim["pulse"] = model_pulse(*read_transfer(folder, "front_ac.txt", "front_dc.txt"))
    sim["spice"] = spice_pulse(folder)
    sim["drift"] = {tc: float(np.max(model_pulse(*read_transfer(folder, f"drift_ac_{tc}", f"drift_dc_{tc}"))[1]))
                    for tc in DRIFT_TEMPS}

    sim["noise_rms"], sim["noise_correlation"] = noise_of(folder, "front_noise.txt")
    sim["test"] = spice_pulse(folder, name="test_tran.txt", span=PULSE_SPAN_NS)
    sim["test_noise_rms"], sim["test_noise_correlation"] = noise_of(folder, "test_noise.txt")
    return sim


def figures_of(sim):
    """The corner's figures, as model/figures.json holds them."""
    _, pulse = sim["pulse"]
    return em.check_figures({
        "slot_ns": em.SLOT * 1e9, "lag_ns": round(sim["lag"] * 1e9, 4), "latency": em.LATENCY,
        "pulse_step_ns": PULSE_STEP_NS, "pulse_mv": [round(1e3 * v, 4) for v in pulse],
        "level_mv": round(sim["spice"][2] * 1e3, 4),
        "noise_rms_mv": round(sim["noise_rms"] * 1e3, 4),
        "noise_correlation": [round(float(r), 6) for r in sim["noise_correlation"]],
        "offset1_mv": round(sim["offset1_mv"], 4), "offset2_mv": round(sim["offset2_mv"], 4),
        "vth1_mv": round(sim["vth1_mv"], 4), "vth2_mv": round(sim["vth2_mv"], 4),
    })


def figures_in_test(sim, figures):
    """The corner's figures in production test: the transistor DAC event, the noise with the DAC's
    buffer running and the test pair; the offsets are the comparators' own."""
    _, pulse, level = sim["test"]
    return em.check_figures(dict(
        figures, pulse_mv=[round(1e3 * v, 4) for v in pulse], level_mv=round(level * 1e3, 4),
        noise_rms_mv=round(sim["test_noise_rms"] * 1e3, 4),
        noise_correlation=[round(float(r), 6) for r in sim["test_noise_correlation"]],
        vth1_mv=round(sim["vth1_test_mv"], 4), vth2_mv=round(sim["vth2_test_mv"], 4)))


def error_rate_in_test(figures):
    """The test pass's error rate: the half-occupied pattern with every event at the strobe's phase."""
    busy = em.random_pattern(EVENTS, np.random.default_rng(SEED_TEST))
    clean = em.sample_pulses(figures, busy, np.full(len(busy), TEST_PHASE))
    noise = em.noise_samples(figures, len(busy), np.random.default_rng(SEED_TEST_NOISE))
    double, _ = em.run(figures, clean, noise, busy)
    return em.percent(double)


def error_runs(figures, folder):
    """Every counting figure of the corner, and the sweep files."""
    slot = em.SLOT
    rng = np.random.default_rng(SEED_PATTERN)
    busy = em.random_pattern(EVENTS, rng)
    clean = em.sample_pulses(figures, busy, em.random_phases(len(busy), rng, slot))
    noise = em.noise_samples(figures, len(busy), np.random.default_rng(SEED_NOISE))
    double, single = em.run(figures, clean, noise, busy)
    out = {"error_rate_pct": em.percent(double), "error_rate_single_pct": em.percent(single),
           "missed_pct": 100 * double.missed / double.events,
           "erroneous_pct": 100 * double.erroneous / double.events, "events": double.events}

    # dark counts: the same slot count, nothing injected
    quiet = np.zeros(len(busy), dtype=int)
    dark_noise = em.noise_samples(figures, len(busy), np.random.default_rng(SEED_DARK))
    _, _, hit = em.decide(figures["level_mv"] * 1e-3 + dark_noise, *em.trip_points(figures))
    out["dark_counts"] = em.count(quiet, hit, em.LATENCY, injection=False).dark

    # VTH2 swept on the same run, VTH1 at its stored value
    peak = max(figures["pulse_mv"])
    thresholds = np.arange(np.floor(figures["vth1_mv"]), 2 * peak + 60, 2.0)
    rows = em.sweep(figures, clean, noise, busy, thresholds, 2)
    with open(os.path.join(folder, "sweep_vth2.csv"), "w", encoding="ascii") as handle:
        handle.write("vth2_mv,missed_pct,erroneous_pct,error_pct\n")
        for vth2, found in zip(thresholds, rows):
            handle.write(f"{vth2:.1f},{100 * found.missed / found.events:.4f},"
                         f"{100 * found.erroneous / found.events:.4f},{em.percent(found):.4f}\n")

    # the phase sweep: every event at one phase, across the slot and over the next slot edge
    base = em.random_pattern(EVENTS, np.random.default_rng(SEED_PHASE))
    worst = 0.0
    with open(os.path.join(folder, "sweep_phase.csv"), "w", encoding="ascii") as handle:
        handle.write("phase_ns,error_pct,error_single_pct\n")
        for phase in PHASES_NS:
            injected, phases = em.fixed_phase(base, phase * 1e-9, slot)
            clean_phase = em.sample_pulses(figures, injected, phases)
            noise_phase = em.noise_samples(figures, len(injected), np.random.default_rng(SEED_NOISE))
            d, s = em.run(figures, clean_phase, noise_phase, injected)
            worst = max(worst, em.percent(d))
            handle.write(f"{phase:.2f},{em.percent(d):.4f},{em.percent(s):.4f}\n")
    out["error_rate_phase_worst_pct"] = worst

    # the committed 64-slot pattern at the channel bench's phase
    injected = em.read_injected(PATTERN64)
    rng = np.random.default_rng(SEED_PATTERN64)
    clean64 = em.sample_pulses(figures, injected, np.full(len(injected), 0.2e-9))
    d, _ = em.run(figures, clean64, em.noise_samples(figures, len(injected), rng), injected)
    out["pattern64_errors"] = d.missed + d.erroneous
    return out


def write_pulse_csv(folder, sim):
    grid, model = sim["pulse"]
    spice_grid, spice, _ = sim["spice"]
    with open(os.path.join(folder, "pulse.csv"), "w", encoding="ascii") as handle:
        handle.write("t_ns,model_mv,spice_mv\n")
        for t, m, s in zip(spice_grid, np.interp(spice_grid, grid, model), spice):
            handle.write(f"{t * 1e9:.2f},{1e3 * m:.4f},{1e3 * s:.4f}\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise ModelError("SIGNOFF_DIR must name the run's folder (model/bench.py runs under signoff)")
    sim = simulate(folder)
    figures = figures_of(sim)
    test = figures_in_test(sim, figures)
    write_pulse_csv(folder, sim)

    peak_model = max(figures["pulse_mv"])
    peak_spice = 1e3 * float(np.max(sim["spice"][1]))
    printed = {
        "peak_model_mv": peak_model,
        "peak_spice_mv": peak_spice,
        "peak_error_pct": 100 * abs(peak_model - peak_spice) / peak_spice,
        "vth1_mv": figures["vth1_mv"],
        "vth2_mv": figures["vth2_mv"],
    }
    counted = error_runs(figures, folder)
    printed.update({key: counted[key] for key in ("error_rate_pct", "error_rate_single_pct", "dark_counts",
                                                  "missed_pct", "erroneous_pct", "error_rate_phase_worst_pct")})
    drift = sim["drift"]
    printed["gain_drift_pct"] = 100 * (max(drift.values()) / min(drift.values()) - 1)
    printed.update({
        "lag_ns": figures["lag_ns"],
        "level_mv": figures["level_mv"], "noise_rms_mv": figures["noise_rms_mv"],
        "noise_rho1": figures["noise_correlation"][1], "noise_rho2": figures["noise_correlation"][2],
        "offset1_mv": figures["offset1_mv"], "offset2_mv": figures["offset2_mv"],
        "pattern64_errors": counted["pattern64_errors"],
        "vth1_test_mv": test["vth1_mv"], "vth2_test_mv": test["vth2_mv"],
        "error_rate_test_pct": error_rate_in_test(test),
        "level_test_mv": test["level_mv"], "peak_test_mv": max(test["pulse_mv"]),
        "noise_rms_test_mv": test["noise_rms_mv"],
    })
    if os.environ.get("MODEL_PLACE"):
        vth1, vth2 = em.place(figures, SEED_PLACE)
        printed["vth1_placed_mv"] = vth1
        printed["vth2_placed_mv"] = vth2
        # At the strobe's fixed phase the DAC's event leaves a window in which every pattern counts right,
        # and noise would pull the pair to the pile-up side of it; the pair takes each window's middle,
        # which leaves the most room for the drift over temperature.
        vth1, vth2 = em.place(test, SEED_TEST_PLACE, phase=TEST_PHASE, noisy=False)
        printed["vth1_test_placed_mv"] = vth1
        printed["vth2_test_placed_mv"] = vth2

    print("# The noise is an estimate: ngspice's devices are silent in transient, so its spectrum comes from")
    print("# .noise at the operating point with the clock held low, and its correlation between samples from")
    print("# that spectrum. Offsets are the nominal die's systematic ones (mismatch off).")
    print(f"# {counted['events']} events, half the slots occupied, random phase; drift: model peak at "
          + ", ".join(f"{tc} C {1e3 * v:.1f} mV" for tc, v in drift.items()))
    for key, number in printed.items():
        print(f"{key} = {number:.4f}" if isinstance(number, float) else f"{key} = {number}")

    summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), **printed}
    with open(os.path.join(folder, "summary.json"), "w", encoding="ascii") as handle:
        json.dump(summary, handle, indent=1)
    with open(os.path.join(folder, "figures.json"), "w", encoding="ascii") as handle:
        json.dump(figures, handle)
    with open(os.path.join(folder, "figures_test.json"), "w", encoding="ascii") as handle:
        json.dump(test, handle)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
