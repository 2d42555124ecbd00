#!/usr/bin/env python3
"""pileup: the whole channel on transistors, half the slots occupied at random phase, counted."""

import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from huedisc import channel, command, wave  # noqa: E402
from huedisc import errormodel as em  # noqa: E402
from huedisc.counting import count  # noqa: E402
from huedisc.pattern import Pattern  # noqa: E402
import bench as model_bench  # noqa: E402  (model/bench.py: its log reader)

PATTERNS = 5
SLOTS = 160
OCCUPANCY = 0.5
SEED_PATTERNS = 51
SEED_NOISE = 52        # pattern n takes the noise of default_rng([SEED_NOISE, n])
FIGURES = os.path.join(ROOT, "model", "figures.json")
WAVE = "pileup.txt"
COLUMNS = ("outp", "outn", "hit")

DECK = """huedisc pileup: a random half-occupied pattern through the whole channel from the detector model
.include {header}
.include {netlist}
.include {cells}

* normal mode: detector on, test_en and the self-test level low, the trim table's normal pair
.param det=1
.param vth1_v={{trim_vth1}} vth2_v={{trim_vth2}}
.csparam vth1_cs={{vth1_v}}
.csparam vth2_cs={{vth2_v}}
Vten_src ten_src 0 0
Vlevel_src level_src 0 0

* channel, rig and this pattern's clock, strobe and events
.include {root}/spice/trim.spice
.include {root}/spice/huedisc.spice
.include {stimulus}
.include {root}/benches/rig.inc

.control
set wr_singlescale
set wr_vecnames
echo "applied_vth1 = $&vth1_cs"
echo "applied_vth2 = $&vth2_cs"
save v(xdut.outp) v(xdut.outn) v(hit)
tran 20p $&tstop
wrdata {wave} v(xdut.outp) v(xdut.outn) v(hit)
echo "pileup_done"
.endc
.end
"""


class BenchError(Exception):
    """The bench can't give its figures."""


# patterns

def patterns(count_=PATTERNS, slots=SLOTS, seed=SEED_PATTERNS, slot=channel.Timing.slot):
    """(Pattern, phases in s) each: every slot occupied with probability OCCUPANCY, at a uniform phase."""
    rng = np.random.default_rng(seed)
    found = []
    for _ in range(count_):
        bits = (rng.random(slots) < OCCUPANCY).astype(int)
        phases = rng.uniform(0, slot, slots)
        found.append((Pattern(tuple(int(bit) for bit in bits)), phases))
    return found


def compared_phases(phases, timing):
    """The phases over the compared slots; the guard slots hold no event."""
    return np.concatenate([np.zeros(timing.guard_pre), phases, np.zeros(timing.guard_post)])


# runs

def deck(header, netlist, cells, stimulus):
    return DECK.format(header=header, netlist=netlist, cells=cells, root=ROOT, stimulus=stimulus, wave=WAVE)


def check_log(text, code, name):
    try:
        model_bench.check_log(text, name, code, ["pileup_done"])
    except model_bench.ModelError as error:
        raise BenchError(str(error)) from None


def applied_pair(text, name="log"):
    """(VTH1, VTH2) in mV as the deck applied them."""
    pair = []
    for key in ("applied_vth1", "applied_vth2"):
        try:
            value = model_bench.value(text, key, name)
        except model_bench.ModelError as error:
            raise BenchError(str(error)) from None
        if not 0 < value < 1:
            raise BenchError(f"{name}: {key} = {value} V is no threshold")
        pair.append(1e3 * value)
    return tuple(pair)


def run_all(folders):
    """Starts one ngspice a folder, all at once; {folder: (wall s, CPU s)} when every run ends well."""
    started, logs = {}, {}
    for folder in folders:
        logs[folder] = open(os.path.join(folder, "pileup.log"), "w", encoding="ascii", errors="replace")
        process = subprocess.Popen(["ngspice", "-b", "pileup.sp"], cwd=folder,
                                   stdout=logs[folder], stderr=subprocess.STDOUT)
        started[process.pid] = (folder, time.monotonic())

    # reap with wait4 so that each run's own CPU time is known
    times, codes = {}, {}
    while len(times) < len(started):
        pid, status, usage = os.wait4(-1, 0)
        if pid not in started:
            continue
        folder, start = started[pid]
        times[folder] = (time.monotonic() - start, usage.ru_utime + usage.ru_stime)
        codes[folder] = os.waitstatus_to_exitcode(status)
        logs[folder].close()

    for folder in folders:
        with open(os.path.join(folder, "pileup.log"), encoding="ascii", errors="replace") as handle:
            check_log(handle.read(), codes[folder], os.path.relpath(folder, os.path.dirname(folder)))
    return times


# reading

def read_run(path):
    """(times, outp, outn, hit) arrays of one run's wrdata file."""
    if not os.path.exists(path):
        raise BenchError(f"ngspice wrote no {path}")
    try:
        names, columns = wave.read_table(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    if len(names) != 4 or any(want not in name for want, name in zip(COLUMNS, names[1:])):
        raise BenchError(f"{path}: expected time, outp, outn and hit, got {names}")
    if len(columns[names[0]]) < 100:
        raise BenchError(f"{path}: {len(columns[names[0]])} samples, too few for a transient")
    return tuple(np.array(columns[name]) for name in names)


def sampled(times, vd, timing, slots, lag):
    """vd at each compared slot's sampling instant, lag (the model's measured lag_ns, in s) before its
    rising clock edge."""
    try:
        return np.array([wave.value_at(times, vd, timing.start(k) - lag) for k in range(slots)])
    except ValueError as error:
        raise BenchError(str(error)) from None


def channel_hits(times, hit, pattern, timing, vdd):
    bits = channel.detected(times, hit, pattern, timing, vdd)
    undecided = [k for k, bit in enumerate(bits) if bit is None]
    if undecided:
        raise BenchError(f"hit is undecided in compared slots {undecided}")
    return bits


def corner_figures(corner, path=FIGURES):
    try:
        figures = em.load_figures(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read the model's figures: {error}") from None
    if corner not in figures:
        raise BenchError(f"{path} has no figures for the corner {corner!r} (model/place.py writes them)")
    return figures[corner]


# counting

def tally(totals, name, injected, detected):
    found = count(injected, detected, em.LATENCY)
    errors, events = totals.get(name, (0, 0))
    totals[name] = (errors + found.missed + found.erroneous, events + found.events)
    return found


def percent(totals, name):
    errors, events = totals[name]
    return 100 * errors / events


def model_gap(transistors_pct, model_pct):
    """Percentage points between the model's error rate and the transistors', either way."""
    return abs(model_pct - transistors_pct)


def environment():
    values = {key: os.environ.get(key) for key in
              ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not values[key] or not os.path.exists(values[key]):
            raise BenchError(f"{key} is missing ({values[key]!r})")
    for key in ("SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not values[key]:
            raise BenchError(f"{key} is not set")
    return values


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    figures = corner_figures(env["SIGNOFF_CORNER"])
    timing = channel.Timing()
    cells = command.kit_library()

    # one folder, stimulus and deck a pattern
    drawn = patterns()
    folders = []
    for n, (pattern, phases) in enumerate(drawn, 1):
        folder = os.path.join(env["SIGNOFF_DIR"], f"pattern{n}")
        os.makedirs(folder, exist_ok=True)
        command.write_spiceinit(folder)
        with open(os.path.join(folder, "stimulus.inc"), "w", encoding="ascii") as handle:
            handle.write(channel.phased_stimulus(pattern, phases, timing, f"pattern {n} of seed {SEED_PATTERNS}"))
        with open(os.path.join(folder, "pileup.sp"), "w", encoding="ascii") as handle:
            handle.write(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells, "stimulus.inc"))
        folders.append(folder)

    times = run_all(folders)

    totals, mismatches, lines = {}, 0, []
    for n, ((pattern, phases), folder) in enumerate(zip(drawn, folders), 1):
        with open(os.path.join(folder, "pileup.log"), encoding="ascii", errors="replace") as handle:
            vth1, vth2 = applied_pair(handle.read(), f"pattern{n}/pileup.log")
        trips = em.trip_points(figures, vth1, vth2)
        injected = timing.injected(pattern)
        slots = len(injected)

        t, outp, outn, hit = read_run(os.path.join(folder, WAVE))
        own = channel_hits(t, hit, pattern, timing, vdd)
        vd = sampled(t, outp - outn, timing, slots, figures["lag_ns"] * 1e-9)
        noise = em.noise_samples(figures, slots, np.random.default_rng([SEED_NOISE, n]))
        superposed = em.sample_pulses(figures, injected, compared_phases(phases, timing))

        clean = em.decide(vd, *trips)[2]
        counted = {
            "hit": tally(totals, "hit", injected, own),
            "sampled": tally(totals, "sampled", injected, em.decide(vd + noise, *trips)[2]),
            "clean": tally(totals, "clean", injected, clean),
            "model": tally(totals, "model", injected, em.decide(superposed + noise, *trips)[2]),
            "model_clean": tally(totals, "model_clean", injected, em.decide(superposed, *trips)[2]),
        }
        differ = int(np.sum(clean != np.array(own)))
        mismatches += differ
        wall, cpu = times[folder]
        lines.append(f"# pattern{n}: {counted['hit'].events} events, VTH {vth1:.1f} / {vth2:.1f} mV; missed + erroneous: "
                     + ", ".join(f"{name} {c.missed} + {c.erroneous}" for name, c in counted.items())
                     + f"; {differ} sampled decisions differ from hit; ngspice {wall:.0f} s wall, {cpu:.0f} s CPU")

    print(f"# {PATTERNS} patterns of {SLOTS} slots, each slot occupied with probability {OCCUPANCY} at a uniform "
          f"phase (seed {SEED_PATTERNS}), whole channel on transistors from the detector model, tran 20p.")
    print("# hit: the channel's own output. sampled: outp - outn at each clock edge less the comparators' lag, with "
          "the model's offsets and, unless clean, its noise estimate (from .noise). model: the error model's "
          "superposition on the same events and noise.")
    for line in lines:
        print(line)
    print(f"hit_error_rate_pct = {percent(totals, 'hit'):.4f}")
    print(f"error_rate_pct = {percent(totals, 'sampled'):.4f}")
    print(f"error_rate_clean_pct = {percent(totals, 'clean'):.4f}")
    print(f"sample_hit_mismatches = {mismatches}")
    print(f"model_error_rate_pct = {percent(totals, 'model'):.4f}")
    print(f"model_error_rate_clean_pct = {percent(totals, 'model_clean'):.4f}")
    print(f"model_gap_pct = {model_gap(percent(totals, 'sampled'), percent(totals, 'model')):.4f}")
    print(f"events = {totals['hit'][1]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"pileup.py: {error}")
