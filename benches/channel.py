#!/usr/bin/env python3
"""channel: the whole channel in its two passes, then the slot check (benches/channel_check.py).

The detector pass (benches/channel.sp) and the test pass (benches/channel_test.sp, with the self-test
sequencer in ngspice's d_cosim) run as two ngspice processes, because d_cosim holds one Icarus run a
process and hangs on a second transient. With --detector the detector pass runs alone, for the
crossings of the ranges (signoff/crossings.toml), where production test does not run. With --late it
runs alone on build/stim/pattern64_late.inc, every event 0.5 ns after its slot's clk edge, the end of
the span of early events that the trim table's VTH2 is held for (model/place.py). Each deck gets
signoff's header and netlist of this corner, the kit's standard cells, and the project's files by
absolute path. Exits non-zero when a netlist or the sequencer's build is missing, ngspice
fails, or a waveform can't be read.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import channel_check  # noqa: E402
from huedisc import command  # noqa: E402

PASSES = (("detector", "benches/channel.sp", "power_mw"), ("test", "benches/channel_test.sp", "power_test_mw"))
SEQUENCER = "build/rtl/selftest_cosim"
PATTERN = "build/stim/pattern64.inc"
LATE = "build/stim/pattern64_late.inc"


class BenchError(Exception):
    """The bench can't give its figures."""


def compose(deck, header, netlist, cells, stimulus=PATTERN):
    """The deck with the corner's header, the netlist and the kit's cells after its title line, and its
    own includes made absolute; the 64-slot pattern's sources taken from `stimulus`."""
    with open(os.path.join(ROOT, deck), encoding="ascii") as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        found = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if found and not os.path.isabs(found.group(1)):
            path = os.path.join(ROOT, stimulus if found.group(1) == PATTERN else found.group(1))
            if not os.path.exists(path):
                raise BenchError(f"{deck}: no {path}")
            line = f".include {path}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {cells}", *body]) + "\n"


def run(name, text, workdir):
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise BenchError(f"ngspice failed on the {name} pass (see {name}.log)")
    return log


def figure(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"the log prints {name} {len(found)} times")
    return float(found[0])


def passes(arguments):
    """The passes to run: both, or the detector pass alone with --detector or --late."""
    if not arguments:
        return PASSES
    if arguments in (["--detector"], ["--late"]):
        return PASSES[:1]
    raise BenchError(f"unknown arguments {arguments}: the options are --detector and --late")


def stimulus_of(arguments):
    """The detector pass's sources: the 64-slot pattern at the bench's phase, or 0.5 ns with --late."""
    return LATE if arguments == ["--late"] else PATTERN


def main(arguments):
    chosen = passes(arguments)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    workdir, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    for key, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", workdir)):
        if not value or not os.path.exists(value):
            raise BenchError(f"{key} is missing ({value!r})")
    if not vdd:
        raise BenchError("SIGNOFF_VDD is not set")
    if len(chosen) > 1:
        sequencer = os.path.join(ROOT, SEQUENCER)
        if not os.path.exists(sequencer):
            raise BenchError(f"no {SEQUENCER}: run make netlists")
        shutil.copy(sequencer, os.path.join(workdir, "selftest_cosim"))
    command.write_spiceinit(workdir)

    cells = command.kit_library()
    for name, deck, power in chosen:
        log = run(name, compose(deck, header, netlist, cells, stimulus_of(arguments)), workdir)
        print(f"{power} = {figure(log, power):.4f}")
    if len(chosen) > 1:
        channel_check.check(workdir, float(vdd))
    else:
        channel_check.check_detector_pass(workdir, float(vdd))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"channel.py: {error}")
