"""rtl/selftest.sv and its d_cosim wrapper in Icarus and ngspice (the logic bench covers the rest)."""

import os
import re
import shutil
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")
SOURCES = [os.path.join(ROOT, "rtl", name) for name in ("selftest.sv", "selftest_cosim.sv")]
EDGE_NS = 45.05


def test_icarus_compiles_the_wrapper(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "selftest_cosim", "-o", str(tmp_path / "selftest_cosim"),
                    *SOURCES], check=True)


def test_cosim_timing(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-s", "selftest_cosim", "-o", str(tmp_path / "selftest_cosim"), *SOURCES],
                   check=True)
    shutil.copy(os.path.join(ROOT, "tests", "cases", "selftest_cosim.cir"), tmp_path)
    run = subprocess.run(["ngspice", "-b", "selftest_cosim.cir"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    found = dict(re.findall(r"^(t_\w+)\s+=\s+(\S+)", run.stdout, re.M))
    assert set(found) == {"t_test_en", "t_level", "t_done"}, run.stdout[-2000:] + run.stderr[-2000:]
    ns = {name: float(value) * 1e9 - EDGE_NS for name, value in found.items()}
    # test_en on the start edge; the first level half a slot before slot 0; done after 1024 + 64 + 2 + 16 slots
    assert 0 < ns["t_test_en"] < 0.1
    assert abs(ns["t_level"] - (1024 * 5 - 2.5)) < 0.1
    assert abs(ns["t_done"] - (1024 + 64 + 2 + 16) * 5) < 0.1
