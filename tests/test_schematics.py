"""The generated xschem cells (bias, tia, gain, dac) are what their generators in xschem/gen/ write."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def generate(tmp_path):
    subprocess.run([sys.executable, os.path.join(ROOT, "xschem", "gen", "frontend.py"), str(tmp_path)], check=True)
    subprocess.run([sys.executable, os.path.join(ROOT, "xschem", "gen", "dac.py"),
                    os.path.join(ROOT, "xschem", "gen", "dac_devices.py"), str(tmp_path / "dac.sch")],
                   check=True, capture_output=True)


@pytest.mark.parametrize("cell", ["bias", "tia", "gain", "dac"])
def test_committed_schematic_is_generated(tmp_path, cell):
    generate(tmp_path)
    with open(os.path.join(ROOT, "xschem", f"{cell}.sch")) as committed, open(tmp_path / f"{cell}.sch") as made:
        assert committed.read() == made.read(), f"xschem/{cell}.sch differs from what xschem/gen writes"
