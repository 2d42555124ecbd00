"""Reading the model's run folders for the datasheet plots (doc/plots.py), on small runs written here."""

import importlib.util
import os
import shutil

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "plots")
spec = importlib.util.spec_from_file_location("plots", os.path.join(HERE, "..", "doc", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

TT = os.path.join(CASES, "model", "tt")
SS_HOT = os.path.join(CASES, "model", "ss_hot")


def copy_run(tmp_path, source=TT):
    folder = tmp_path / "model" / "tt"
    shutil.copytree(source, folder)
    return folder


def test_run_read_back_exactly():
    run = plots.read_run(TT)
    assert run["corner"] == "tt"
    assert run["bench"] == "model"
    assert run["summary"]["vth1_mv"] == 104.6
    assert run["summary"]["vth2_mv"] == 180.7
    assert run["pulse"]["t_ns"] == [0.0, 2.0, 4.0, 6.0, 10.0]
    assert max(run["pulse"]["model_mv"]) == 150.0
    assert max(run["pulse"]["spice_mv"]) == 145.0
    assert run["vth2"]["error_pct"] == [20.5, 7.0, 12.5]
    assert run["phase"]["error_single_pct"] == [60.0, 70.0, 61.0]


def test_runs_put_in_corner_order_whatever_the_arguments():
    for folders in ((TT, SS_HOT), (SS_HOT, TT)):
        runs = plots.in_corner_order([plots.read_run(folder) for folder in folders])
        assert [run["corner"] for run in runs] == ["tt", "ss_hot"]


def test_two_runs_of_one_corner_fail():
    with pytest.raises(ValueError):
        plots.in_corner_order([plots.read_run(TT), plots.read_run(TT)])


def test_netlist_named_from_the_cells_copy(tmp_path):
    folder = copy_run(tmp_path)
    assert "not recorded" in plots.netlist_of(folder)
    (folder / "cells.spice").write_text(
        "* discriminator, extracted by Magic\n.subckt discriminator clk hit vdd vss\n.ends\n"
        "\n.subckt tia in out vdd vss\n.ends\n")
    assert plots.netlist_of(folder) == "tia schematic, discriminator extracted"


@pytest.mark.parametrize("name", ["pulse.csv", "sweep_vth2.csv", "sweep_phase.csv", "summary.json"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(FileNotFoundError):
        plots.read_run(folder)


def test_garbled_header_fails():
    with pytest.raises(ValueError):
        plots.read_run(os.path.join(CASES, "garbled"))


@pytest.mark.parametrize("name, text", [
    ("pulse.csv", "t_ns,model_mv,spice_mv\n0.0,0.0,0.0\n1.0,abc,2.0\n"),
    ("pulse.csv", "t_ns,model_mv,spice_mv\n0.0,0.0,0.0\n1.0,2.0\n"),
    ("pulse.csv", "t_ns,model_mv,spice_mv\n0.0,0.0,0.0\n"),
    ("pulse.csv", "t_ns,model_mv,spice_mv\n0.0,0.0,0.0\n1.0,nan,2.0\n"),
    ("pulse.csv", "t_ns,model_mv,spice_mv\n1.0,0.0,0.0\n0.5,1.0,2.0\n"),
    ("sweep_vth2.csv", "vth2_mv,missed_pct,error_pct\n100,1,2\n120,2,3\n"),
    ("sweep_phase.csv", ""),
    ("summary.json", '{"corner": "tt", "vth1_mv": 104.6}'),
    ("summary.json", '{"corner": "", "vth1_mv": 104.6, "vth2_mv": 180.7}'),
    ("summary.json", '{"corner": "tt", "vth1_mv": "104.6", "vth2_mv": 180.7}'),
])
def test_garbled_file_fails(tmp_path, name, text):
    folder = copy_run(tmp_path)
    (folder / name).write_text(text)
    with pytest.raises(ValueError):
        plots.read_run(folder)


def test_plots_written(tmp_path):
    pytest.importorskip("matplotlib")
    plots.main(["--out", str(tmp_path), TT, SS_HOT])
    for name in ("pulse_corners.png", "error_vth2.png", "error_phase.png"):
        png = tmp_path / name
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 100_000
