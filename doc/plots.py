#!/usr/bin/env python3
"""Datasheet plots from model bench run folders (make plots)."""
import argparse
import csv
import json
import math
import re
from pathlib import Path

CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold")
PULSE_COLUMNS = ("t_ns", "model_mv", "spice_mv")
VTH2_COLUMNS = ("vth2_mv", "missed_pct", "erroneous_pct", "error_pct")
PHASE_COLUMNS = ("phase_ns", "error_pct", "error_single_pct")
SIZE_INCHES = (8, 5)
DPI = 100


def read_table(path, columns):
    """A CSV with exactly these columns and at least two rows of finite numbers, by column."""
    with open(path, newline="", encoding="ascii") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(field.strip() for field in rows[0]) != columns:
        raise ValueError(f"{path}: header is not {','.join(columns)}")
    table = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(columns):
            raise ValueError(f"{path}:{number}: {len(row)} fields, not {len(columns)}")
        for name, field in zip(columns, row):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is {field}")
            table[name].append(value)
    first = table[columns[0]]
    if len(first) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    if any(b <= a for a, b in zip(first, first[1:])):
        raise ValueError(f"{path}: {columns[0]} does not rise row by row")
    return table


def read_summary(path):
    with open(path, encoding="ascii") as handle:
        summary = json.load(handle)
    if not isinstance(summary, dict) or not isinstance(summary.get("corner"), str) or not summary["corner"]:
        raise ValueError(f"{path}: no corner")
    for key in ("vth1_mv", "vth2_mv"):
        value = summary.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} is {value!r}")
    return summary


def netlist_of(folder):
    """What the run simulated, from signoff's copy of the cells in its folder."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        return "netlist not recorded in the run folder"
    extracted, schematic = [], []
    comment = ""
    for line in cells.read_text().splitlines():
        found = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if found:
            (extracted if "extracted" in comment.lower() else schematic).append(found.group(1))
        if line.startswith("*"):
            comment = line
        elif line.strip():
            comment = ""
    parts = []
    if schematic:
        parts.append(" ".join(schematic) + " schematic")
    if extracted:
        parts.append(" ".join(extracted) + " extracted")
    return ", ".join(parts) or "netlist not recorded in the run folder"


def read_run(folder):
    folder = Path(folder)
    summary = read_summary(folder / "summary.json")
    return {
        "folder": folder,
        "bench": folder.parent.name,
        "corner": summary["corner"],
        "summary": summary,
        "pulse": read_table(folder / "pulse.csv", PULSE_COLUMNS),
        "vth2": read_table(folder / "sweep_vth2.csv", VTH2_COLUMNS),
        "phase": read_table(folder / "sweep_phase.csv", PHASE_COLUMNS),
        "netlist": netlist_of(folder),
    }


def in_corner_order(runs):
    def rank(run):
        corner = run["corner"]
        return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)
    ordered = sorted(runs, key=rank)
    corners = [run["corner"] for run in ordered]
    if len(set(corners)) != len(corners):
        raise ValueError(f"two runs of one corner: {corners}")
    return ordered


def grid(plt, count):
    columns = 1 if count == 1 else 2
    rows = math.ceil(count / columns)
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, squeeze=False,
                                sharex=True, sharey=True)
    flat = list(axes.flat)
    for unused in flat[count:]:
        unused.set_visible(False)
    return figure, flat[:count]


def caption(runs, what):
    benches = " and ".join(sorted({run["bench"] for run in runs}))
    corners = ", ".join(run["corner"] for run in runs)
    return f"{what} ({benches} bench at {corners})"


def plot_pulse(runs, path):
    import matplotlib.pyplot as plt

    figure, axes = grid(plt, len(runs))
    for ax, run in zip(axes, runs):
        pulse, summary = run["pulse"], run["summary"]
        ax.plot(pulse["t_ns"], pulse["spice_mv"], color="black", label="transistors")
        ax.plot(pulse["t_ns"], pulse["model_mv"], color="tab:blue", linestyle="--", label="model")
        ax.axhline(summary["vth1_mv"], color="tab:green", linewidth=0.8, label="VTH1")
        ax.axhline(summary["vth2_mv"], color="tab:red", linewidth=0.8, label="VTH2")
        ax.set_title(run["corner"], fontsize=9)
        ax.grid(alpha=0.3)
    for ax in axes:
        if ax.get_subplotspec().is_last_row():
            ax.set_xlabel("time after the event (ns)")
        if ax.get_subplotspec().is_first_col():
            ax.set_ylabel("outp - outn (mV)")
    axes[0].legend(fontsize=7, loc="upper right")
    figure.suptitle(caption(runs, "Pulse for 160 aC and the stored thresholds"), fontsize=10)
    netlists = "; ".join(sorted({run["netlist"] for run in runs}))
    figure.text(0.5, 0.01, f"transistors: {netlists}", ha="center", fontsize=7)
    save(plt, figure, path)


def plot_vth2(runs, path):
    import matplotlib.pyplot as plt

    figure, axes = grid(plt, len(runs))
    for ax, run in zip(axes, runs):
        sweep = run["vth2"]
        ax.plot(sweep["vth2_mv"], sweep["missed_pct"], color="tab:blue", label="missed")
        ax.plot(sweep["vth2_mv"], sweep["erroneous_pct"], color="tab:orange", label="erroneous")
        ax.plot(sweep["vth2_mv"], sweep["error_pct"], color="black", label="sum")
        ax.axvline(run["summary"]["vth2_mv"], color="tab:red", linewidth=0.8, label="stored VTH2")
        ax.set_title(f"{run['corner']}, VTH1 {run['summary']['vth1_mv']:.1f} mV", fontsize=9)
        ax.grid(alpha=0.3)
    for ax in axes:
        if ax.get_subplotspec().is_last_row():
            ax.set_xlabel("VTH2 (mV)")
        if ax.get_subplotspec().is_first_col():
            ax.set_ylabel("share of events (%)")
    axes[0].legend(fontsize=7)
    figure.suptitle(caption(runs, "Error rate against VTH2 from the model"), fontsize=10)
    save(plt, figure, path)


def plot_phase(runs, path):
    import matplotlib.pyplot as plt

    figure, ax = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    for run, color in zip(runs, ("black", "tab:red", "tab:blue", "tab:green", "tab:purple", "tab:brown")):
        sweep = run["phase"]
        ax.plot(sweep["phase_ns"], sweep["error_pct"], color=color, label=f"{run['corner']}, double threshold")
        ax.plot(sweep["phase_ns"], sweep["error_single_pct"], color=color, linestyle=":",
                label=f"{run['corner']}, VTH1 alone")
    ax.set_xlabel("event phase in its slot (ns)")
    ax.set_ylabel("missed + erroneous (% of events)")
    ax.set_ylim(bottom=0)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title(caption(runs, "Error rate against the sampling phase from the model"), fontsize=10)
    save(plt, figure, path)


def save(plt, figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("runs", nargs="+", help="model bench run folders, one a corner")
    args = parser.parse_args(argv)

    runs = in_corner_order([read_run(folder) for folder in args.runs])
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    import matplotlib
    matplotlib.use("Agg")
    plot_pulse(runs, out / "pulse_corners.png")
    plot_vth2(runs, out / "error_vth2.png")
    plot_phase(runs, out / "error_phase.png")


if __name__ == "__main__":
    main()
