"""Reading the flow's timing and routing reports (flow/run.py), on reports written here."""

import importlib.util
import os
import shutil

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "flow")
spec = importlib.util.spec_from_file_location("flow_run", os.path.join(HERE, "..", "flow", "run.py"))
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return os.path.join(CASES, name)


def sta(name):
    return flow_run.read_figures(case(name), flow_run.STA_KEYS)


def route():
    return flow_run.read_figures(case("route.txt"), flow_run.ROUTE_KEYS)


def test_slack_read_back_exactly():
    figures = sta("sta_slow.txt")
    assert figures["setup_slack_ns"] == 0.4125
    assert figures["hold_slack_ns"] == 0.0871


def test_worse_corner_taken_in_both_orders():
    slow, fast = sta("sta_slow.txt"), sta("sta_fast.txt")
    router = flow_run.count_router_violations(case("route_drc.rpt"))
    for pair in ({"slow": slow, "fast": fast}, {"slow": fast, "fast": slow}):
        figures = flow_run.flow_figures(pair, route(), router)
        assert figures["setup_slack_ns"] == 0.4125
        assert figures["hold_slack_ns"] == 0.0871


def test_setup_and_hold_taken_from_different_corners():
    slow = {"setup_slack_ns": 0.9, "hold_slack_ns": -0.05}
    fast = {"setup_slack_ns": -0.3, "hold_slack_ns": 0.2}
    figures = flow_run.flow_figures({"slow": slow, "fast": fast}, route(), 2)
    assert figures["setup_slack_ns"] == -0.3
    assert figures["hold_slack_ns"] == -0.05


def test_router_entries_counted():
    assert flow_run.count_router_violations(case("route_drc.rpt")) == 2
    assert flow_run.count_router_violations(case("route_drc_clean.rpt")) == 0


def test_violations_add_router_markers_and_antennas():
    figures = flow_run.flow_figures({"slow": sta("sta_slow.txt"), "fast": sta("sta_fast.txt")}, route(), 2)
    assert figures["violations"] == 3
    assert figures["cells"] == 1318
    assert figures["die_area_um2"] == pytest.approx(170.72 * 170.72, abs=0.1)


def test_router_report_and_database_must_agree():
    with pytest.raises(ValueError):
        flow_run.flow_figures({"slow": sta("sta_slow.txt"), "fast": sta("sta_fast.txt")}, route(), 0)


def test_one_corner_alone_fails():
    with pytest.raises(ValueError):
        flow_run.flow_figures({"slow": sta("sta_slow.txt")}, route(), 2)


@pytest.mark.parametrize("name", ["sta_garbled.txt", "sta_truncated.txt", "sta_unconstrained.txt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ValueError):
        sta(name)


def test_repeated_line_fails(tmp_path):
    path = tmp_path / "sta.txt"
    path.write_text(open(case("sta_slow.txt")).read() + "setup_slack_ns 2.0\n")
    with pytest.raises(ValueError):
        flow_run.read_figures(path, flow_run.STA_KEYS)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow_run.read_figures(tmp_path / "sta_slow.txt", flow_run.STA_KEYS)
    with pytest.raises(FileNotFoundError):
        flow_run.count_router_violations(tmp_path / "5_route_drc.rpt")


def test_garbled_router_report_fails(tmp_path):
    with pytest.raises(ValueError):
        flow_run.count_router_violations(case("route_drc_garbled.rpt"))
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("\tsrcs: net:_0412_\n")
    with pytest.raises(ValueError):
        flow_run.count_router_violations(path)


@pytest.mark.skipif(shutil.which("make") is None, reason="needs make")
def test_failed_flow_exits_nonzero_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    # a flow that stops at once stands in for one that fails
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("all:\n\t@echo synthesis failed; exit 2\n")
    monkeypatch.setattr(flow_run, "WORK", tmp_path / "work")
    with pytest.raises(SystemExit) as stop:
        flow_run.main()
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out
