#!/usr/bin/env python3
"""selftest through the stock OpenROAD flow, then sign-off timing and routing checks."""
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow" / "orfs"
CORNERS = ("slow", "fast")
STA_KEYS = ("setup_slack_ns", "hold_slack_ns")
ROUTE_KEYS = ("drc_markers", "antenna_nets", "cells", "cell_area_um2", "die_width_um", "die_height_um")


def read_figures(path, keys):
    """Reads 'key value' lines, each key exactly once with a finite number."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in keys or fields[0] in figures:
            raise ValueError(f"{path}:{number}: can't read '{line}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: '{fields[1]}' is not a number") from None
        # OpenSTA reports a slack of 1e30 when no path is constrained
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise ValueError(f"{path}:{number}: {fields[0]} is {fields[1]}")
        figures[fields[0]] = value
    missing = [key for key in keys if key not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def count_router_violations(path):
    """Counts the entries of the detailed router's final DRC report."""
    count = 0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise ValueError(f"{path}:{number}: can't read '{line}'")
    return count


def flow_figures(sta, route, router_violations):
    """Worst slack over the corners, and every violation the routed database holds."""
    if set(sta) != set(CORNERS):
        raise ValueError(f"timing for {sorted(sta)}, not {list(CORNERS)}")
    markers = int(route["drc_markers"])
    if markers != router_violations:
        raise ValueError(f"the database holds {markers} router markers, the router's report "
                         f"{router_violations}")

    figures = {
        "setup_slack_ns": min(sta[corner]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(sta[corner]["hold_slack_ns"] for corner in CORNERS),
        "violations": markers + int(route["antenna_nets"]),
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = sta[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = sta[corner]["hold_slack_ns"]
    figures["drc_markers"] = markers
    figures["antenna_nets"] = int(route["antenna_nets"])
    figures["cells"] = int(route["cells"])
    figures["cell_area_um2"] = route["cell_area_um2"]
    figures["die_area_um2"] = round(route["die_width_um"] * route["die_height_um"], 1)
    return figures


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        tail = Path(log).read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + f"\n{' '.join(map(str, command))}: exit {status}\n")
        sys.exit(1)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("FLOW_HOME is not set")
    env = dict(os.environ, TMPDIR="/tmp")

    # a clean work area, so that no earlier run's database is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
            f"WORK_HOME={WORK}", f"LOG_DIR={WORK}/logs", f"OBJECTS_DIR={WORK}/objects",
            f"REPORTS_DIR={WORK}/reports", f"RESULTS_DIR={WORK}/results", "NUM_CORES=3"]

    start = time.monotonic()
    run(make, WORK / "flow.log", env)
    minutes = (time.monotonic() - start) / 60

    listing = subprocess.run(make + [f"print-{c.upper()}_LIB_FILES" for c in CORNERS],
                             capture_output=True, text=True, env=env, check=True).stdout
    liberty = {}
    for line in listing.splitlines():
        name, _, files = line.partition(": ")
        for corner in CORNERS:
            if name == f"{corner.upper()}_LIB_FILES":
                liberty[corner] = files.strip()
    if set(liberty) != set(CORNERS) or not all(liberty.values()):
        sys.exit(f"no Liberty for every corner in flow/config.mk: {liberty}")

    # each corner in its own session
    sta = {}
    for corner in CORNERS:
        report = WORK / f"sta_{corner}.txt"
        run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")], WORK / f"sta_{corner}.log",
            dict(env, FLOW_RESULTS=str(WORK / "results"), STA_CORNER=corner, STA_LIBERTY=liberty[corner],
                 STA_SDC=str(ROOT / "flow" / "constraint.sdc"), STA_REPORT=str(report)))
        sta[corner] = read_figures(report, STA_KEYS)

    report = WORK / "route.txt"
    run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "route.tcl")], WORK / "route.log",
        dict(env, FLOW_RESULTS=str(WORK / "results"), ROUTE_REPORT=str(report)))
    route = read_figures(report, ROUTE_KEYS)
    router = count_router_violations(WORK / "reports" / "5_route_drc.rpt")

    figures = flow_figures(sta, route, router)
    names = " and ".join(Path(liberty[corner]).stem for corner in CORNERS)
    print(f"selftest routed on sky130hd in {minutes:.1f} min, timed at {names} with a 5% derate")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
