"""Tests of benches/pulse_margins.py, the pulse bench's threshold margins."""
import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "pulse_margins.py")
spec = importlib.util.spec_from_file_location("pulse_margins", SCRIPT)
pm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pm)

TEV = 800.2e-9
SLOT, PHASE, LAG = 5e-9, 0.2e-9, 0.25e-9
LEVEL = 0.010


def write_case(folder, pulse, level=LEVEL, vth1=0.080, vth2=0.150, lag=LAG, meta_extra="", dac_pulse=None,
               test_pair=None):
    """A piecewise-linear vd through the given samples (V above the level) at the sampling instants,
    lag before the edges, for the detector pass and the DAC pass (the same pulse unless dac_pulse is
    given); the test pair is the normal pair unless given. The figures file gives corner tt that lag."""
    write_figures(os.path.join(folder, "figures.json"), lag * 1e9)
    vth1_test, vth2_test = test_pair or (vth1, vth2)
    write_wave(os.path.join(folder, "pulse_vd.txt"), pulse, level, lag)
    write_wave(os.path.join(folder, "pulse_vd_dac.txt"), dac_pulse or pulse, level, lag)
    with open(os.path.join(folder, "pulse_meta.txt"), "w") as handle:
        handle.write(f"tev1={TEV:.6e} vth1={vth1} vth2={vth2} vth1_test={vth1_test} vth2_test={vth2_test} "
                     f"slot={SLOT} phase={PHASE} {meta_extra}\n")


def write_figures(path, lag_ns, corner="tt"):
    with open(path, "w") as handle:
        json.dump({"corners": {corner: {"lag_ns": lag_ns}}}, handle)


def write_wave(path, pulse, level, lag):
    corners = [(TEV - 30e-9, level), (TEV, level)]
    for n, p in enumerate(pulse, 1):
        corners.append((TEV - PHASE + n * SLOT - lag, level + p))
    corners.append((corners[-1][0] + 5e-9, level))
    corners.append((TEV + 60e-9, level))
    points = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        steps = 20
        for k in range(steps):
            points.append((t0 + (t1 - t0) * k / steps, v0 + (v1 - v0) * k / steps))
    points.append(corners[-1])
    with open(path, "w") as handle:
        handle.write(" time vd\n")
        for t, v in points:
            handle.write(f" {t:.12e} {v:.12e}\n")


# Samples 100, 60, 30, 12, 5, 2 mV on a 10 mV level. By hand:
#   VTH1 window: 10 + max(30, 12, 5, 42, 17, 47, 19) = 57 .. 10 + 100 = 110 mV
#   VTH2 window: 10 + max(60, 90, 102) = 112 .. 10 + min(160, 190) = 170 mV
#   VTH1 = 80: margin min(23, 30) = 23 mV; VTH2 = 150: min(38, 20) = 20 mV
PULSE = [0.100, 0.060, 0.030, 0.012, 0.005, 0.002]


def test_known_answer(tmp_path):
    write_case(str(tmp_path), PULSE)
    m1, m2 = pm.measure(str(tmp_path), LAG, out=open(os.devnull, "w"))
    assert m1 == pytest.approx(0.023, abs=1e-6)
    assert m2 == pytest.approx(0.020, abs=1e-6)


def test_lag_moves_the_samples(tmp_path):
    # the same waveform read with no lag samples 0.25 ns late, on the falling slopes: every sample lower;
    # read 0.25 ns earlier (lag 0.5 ns), the first sample is lower, on the rise, and the rest higher
    write_case(str(tmp_path), PULSE)
    times, values = pm.read_wave(str(tmp_path / "pulse_vd.txt"))
    meta = pm.read_meta(str(tmp_path / "pulse_meta.txt"))
    _, right = pm.samples(times, values, meta, LAG)
    _, late = pm.samples(times, values, meta, 0.0)
    _, early = pm.samples(times, values, meta, 2 * LAG)
    assert right == pytest.approx(PULSE, abs=1e-9)
    assert all(b < a for a, b in zip(right[:5], late[:5]))
    assert early[0] < right[0] and all(b > a for a, b in zip(right[1:5], early[1:5]))


def test_main_takes_the_corners_lag(tmp_path):
    # the waveform drawn for a 0.45 ns lag gives the known margins only when the figures file says 0.45
    write_case(str(tmp_path), PULSE, lag=0.45e-9)
    p = run_main(tmp_path)
    assert p.returncode == 0, p.stderr
    assert "lag_ns = 0.4500" in p.stdout and "vth2_margin_mv = 20.000" in p.stdout
    write_figures(str(tmp_path / "figures.json"), 0.25)
    p = run_main(tmp_path)
    assert p.returncode == 0, p.stderr
    assert "lag_ns = 0.2500" in p.stdout and "vth2_margin_mv = 20.000" not in p.stdout


def test_margin_picks_the_nearer_edge_either_side():
    assert pm.margin(0.060, (0.057, 0.110)) == pytest.approx(0.003)
    assert pm.margin(0.107, (0.057, 0.110)) == pytest.approx(0.003)
    assert pm.margin(0.070, (0.057, 0.110)) == pytest.approx(0.013)
    assert pm.margin(0.100, (0.057, 0.110)) == pytest.approx(0.010)
    assert pm.margin(0.050, (0.057, 0.110)) == pytest.approx(-0.007)
    assert pm.margin(0.120, (0.057, 0.110)) == pytest.approx(-0.010)


def test_windows_take_the_largest_tail_in_either_order():
    # a tail with undershoot: P3 alone is the largest sum after a hit
    w1, w2 = pm.windows(0.0, [0.100, 0.060, 0.030, -0.010, -0.015, -0.005])
    assert w1 == pytest.approx((0.030, 0.100))
    assert w2 == pytest.approx((0.090, 0.160))
    # the triple's P3+P4+P5 is the largest
    w1, w2 = pm.windows(0.0, [0.100, 0.060, 0.030, 0.012, 0.005, 0.002])
    assert w1 == pytest.approx((0.047, 0.100))
    # P1+P2+P3 below P1+P2 when P3 is negative: the pair's upper edge of VTH2 is the lower one
    w1, w2 = pm.windows(0.0, [0.100, 0.060, -0.020, -0.010, 0.0, 0.0])
    assert w2 == pytest.approx((0.060, 0.140))


def test_level_shifts_both_windows(tmp_path):
    write_case(str(tmp_path), PULSE, level=-0.020, vth1=0.050, vth2=0.120)
    m1, m2 = pm.measure(str(tmp_path), LAG, out=open(os.devnull, "w"))
    # windows 27..80 and 82..140 mV: margins min(23, 30) and min(38, 20)
    assert m1 == pytest.approx(0.023, abs=1e-6)
    assert m2 == pytest.approx(0.020, abs=1e-6)


def run_main(folder, corner="tt"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, SCRIPT, str(folder / "figures.json")], env=env, capture_output=True,
                          text=True)


def test_main_prints_figures(tmp_path):
    write_case(str(tmp_path), PULSE)
    p = run_main(tmp_path)
    assert p.returncode == 0, p.stderr
    assert "vth1_margin_mv = 23.000" in p.stdout
    assert "vth2_margin_mv = 20.000" in p.stdout


def test_missing_file_fails(tmp_path):
    write_case(str(tmp_path), PULSE)
    os.remove(tmp_path / "pulse_vd.txt")
    p = run_main(tmp_path)
    assert p.returncode != 0 and "margin_mv" not in p.stdout


def test_garbled_wave_fails(tmp_path):
    write_case(str(tmp_path), PULSE)
    with open(tmp_path / "pulse_vd.txt", "a") as handle:
        handle.write(" 9.0e-07 nan?\n")
    p = run_main(tmp_path)
    assert p.returncode != 0 and "margin_mv" not in p.stdout


def test_missing_meta_key_fails(tmp_path):
    write_case(str(tmp_path), PULSE)
    (tmp_path / "pulse_meta.txt").write_text(f"tev1={TEV} vth1=0.08 vth2=0.15 slot=5e-9 vth1_test=0.08 "
                                             "vth2_test=0.15\n")
    p = run_main(tmp_path)
    assert p.returncode != 0 and "phase" in p.stderr


def test_corner_without_lag_fails(tmp_path):
    write_case(str(tmp_path), PULSE)
    p = run_main(tmp_path, corner="ss_hot")
    assert p.returncode != 0 and "ss_hot" in p.stderr and "margin_mv" not in p.stdout
    p = run_main(tmp_path, corner="")
    assert p.returncode != 0 and "margin_mv" not in p.stdout
    (tmp_path / "figures.json").write_text('{"corners": {"tt": {"lag_ns": "x"}}}')
    p = run_main(tmp_path)
    assert p.returncode != 0 and "margin_mv" not in p.stdout


def test_short_waveform_fails(tmp_path):
    # a run that ends before the sixth sample
    write_case(str(tmp_path), PULSE)
    lines = (tmp_path / "pulse_vd.txt").read_text().splitlines()
    keep = [lines[0]] + [l for l in lines[1:] if float(l.split()[0]) < TEV + 20e-9]
    (tmp_path / "pulse_vd.txt").write_text("\n".join(keep) + "\n")
    p = run_main(tmp_path)
    assert p.returncode != 0 and "no sample" in p.stderr


def test_no_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    p = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert p.returncode != 0


# DAC pass samples 80, 70, 30, 12, 5, 2 mV on the same level. By hand:
#   VTH1 window 57 .. 90 mV, margin of 80: min(23, 10) = 10 mV
#   VTH2 window 10 + max(70, 100, 112) = 122 .. 10 + min(150, 180) = 160 mV, margin of 150: min(28, 10) = 10 mV
def test_dac_pass_has_its_own_margins(tmp_path):
    write_case(str(tmp_path), PULSE, dac_pulse=[0.080, 0.070, 0.030, 0.012, 0.005, 0.002])
    p = run_main(tmp_path)
    assert p.returncode == 0, p.stderr
    assert "vth1_margin_mv = 23.000" in p.stdout and "vth2_margin_mv = 20.000" in p.stdout
    assert "vth1_margin_dac_mv = 10.000" in p.stdout and "vth2_margin_dac_mv = 10.000" in p.stdout


# The DAC pass is judged against the test pair: with VTH1 70 and VTH2 140 mV in test mode the same
# DAC samples give min(13, 20) = 13 and min(18, 20) = 18 mV, while the detector pass keeps 23 and 20.
def test_dac_pass_takes_the_test_pair(tmp_path):
    write_case(str(tmp_path), PULSE, dac_pulse=[0.080, 0.070, 0.030, 0.012, 0.005, 0.002],
               test_pair=(0.070, 0.140))
    p = run_main(tmp_path)
    assert p.returncode == 0, p.stderr
    assert "vth1_margin_mv = 23.000" in p.stdout and "vth2_margin_mv = 20.000" in p.stdout
    assert "vth1_margin_dac_mv = 13.000" in p.stdout and "vth2_margin_dac_mv = 18.000" in p.stdout


def test_meta_without_test_pair_fails(tmp_path):
    write_case(str(tmp_path), PULSE)
    (tmp_path / "pulse_meta.txt").write_text(
        f"tev1={TEV} vth1=0.08 vth2=0.15 slot=5e-9 phase=2e-10\n")
    p = run_main(tmp_path)
    assert p.returncode != 0 and "vth1_test" in p.stderr


def test_missing_dac_pass_fails(tmp_path):
    write_case(str(tmp_path), PULSE)
    os.remove(tmp_path / "pulse_vd_dac.txt")
    p = run_main(tmp_path)
    assert p.returncode != 0
