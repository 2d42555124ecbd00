"""The startup bench's settling measurement (benches/settle.py), on waveforms made here."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settle  # noqa: E402

VDD = 1.8


def waves(ramp_end, nets, t_stop=20e-6, step=5e-9):
    """time, v(vdd) ramping from 0 at 1 ns to VDD at ramp_end, and each net as net(t)."""
    rows = []
    n = int(t_stop / step)
    for k in range(n + 1):
        t = k * step
        supply = VDD * min(max((t - 1e-9) / (ramp_end - 1e-9), 0.0), 1.0)
        rows.append([t, supply] + [net(t) for net in nets])
    return rows


def exp_net(final, start, t0, tau):
    return lambda t: start if t < t0 else final + (start - final) * math.exp(-(t - t0) / tau)


def write(path, rows, names=None):
    names = names or ["time", "v(vdd)"] + [f"v(n{i})" for i in range(len(rows[0]) - 2)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_exponential_net_settles_at_tau_ln100(tmp_path):
    # 1% of the final value is reached ln(100) = 4.605 time constants after the ramp's end
    path = tmp_path / "a.txt"
    write(path, waves(1e-6, [exp_net(1.0, 0.0, 1e-6, 0.5e-6)]))
    t, net = settle.settle(str(path))
    assert t == pytest.approx(0.5e-6 * math.log(100), rel=0.02)
    assert net == "v(n0)"


def test_time_counts_from_ramp_end_not_from_zero(tmp_path):
    path = tmp_path / "a.txt"
    write(path, waves(5e-6, [exp_net(1.2, 0.2, 5e-6, 0.2e-6)]))
    t, _ = settle.settle(str(path))
    # a 1 V step into a band of 1% of 1.2 V
    assert t == pytest.approx(0.2e-6 * math.log(1.0 / 0.012), rel=0.02)


def test_net_falling_from_above_is_measured_too(tmp_path):
    path = tmp_path / "a.txt"
    write(path, waves(1e-6, [exp_net(0.6, 1.8, 1e-6, 0.3e-6)]))
    t, _ = settle.settle(str(path))
    # band is 1% of 0.6 V = 6 mV out of a 1.2 V step: ln(200) time constants
    assert t == pytest.approx(0.3e-6 * math.log(200), rel=0.02)


@pytest.mark.parametrize("order", [(0.1e-6, 0.4e-6), (0.4e-6, 0.1e-6)])
def test_slowest_net_wins_in_either_order(tmp_path, order):
    path = tmp_path / "a.txt"
    write(path, waves(1e-6, [exp_net(1.0, 0.0, 1e-6, tau) for tau in order]))
    t, net = settle.settle(str(path))
    assert t == pytest.approx(0.4e-6 * math.log(100), rel=0.02)
    assert net == f"v(n{order.index(0.4e-6)})"


def test_net_settled_before_ramp_end_gives_zero(tmp_path):
    path = tmp_path / "a.txt"
    write(path, waves(2e-6, [lambda t: 0.9]))
    assert settle.settle(str(path))[0] == 0.0


@pytest.mark.parametrize("fast_tau, slow_tau", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_main_prints_the_later_ramp(tmp_path, monkeypatch, capsys, fast_tau, slow_tau):
    write(tmp_path / "startup_fast.txt", waves(21e-9, [exp_net(1.0, 0.0, 21e-9, fast_tau)]))
    write(tmp_path / "startup_slow.txt", waves(10e-6, [exp_net(1.0, 0.0, 10e-6, slow_tau)], t_stop=25e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle.main()
    out = capsys.readouterr().out
    value = float(out.split("t_settle_us = ")[1].split()[0])
    assert value == pytest.approx(max(fast_tau, slow_tau) * 1e6 * math.log(100), rel=0.02)


def test_net_still_moving_at_the_end_fails(tmp_path):
    path = tmp_path / "a.txt"
    write(path, waves(1e-6, [lambda t: 0.5 + 0.01 * t / 1e-6]))
    with pytest.raises(ValueError, match="still moving"):
        settle.settle(str(path))


def test_missing_file_fails(tmp_path, monkeypatch):
    write(tmp_path / "startup_fast.txt", waves(1e-6, [lambda t: 0.9]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        settle.main()


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "a.txt"
    write(path, waves(1e-6, [lambda t: 0.9]))
    with open(path, "a") as handle:
        handle.write("1e-5 1.8 oops\n")
    with pytest.raises(ValueError):
        settle.settle(str(path))


def test_header_without_nets_fails(tmp_path):
    path = tmp_path / "a.txt"
    write(path, [[k * 1e-9, VDD] for k in range(100)], names=["time", "v(vdd)"])
    with pytest.raises(ValueError, match="header"):
        settle.settle(str(path))


def test_supply_that_never_rises_fails(tmp_path):
    path = tmp_path / "a.txt"
    write(path, [[k * 1e-8, 0.0, 0.9] for k in range(100)])
    with pytest.raises(ValueError, match="supply"):
        settle.settle(str(path))


def test_zero_bias_net_fails(tmp_path):
    path = tmp_path / "a.txt"
    write(path, waves(1e-6, [lambda t: 0.0]))
    with pytest.raises(ValueError, match="no bias level"):
        settle.settle(str(path))
