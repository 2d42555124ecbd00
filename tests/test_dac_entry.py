"""Tests of benches/dac_entry.py, the DAC's charge in windows after test_en rises."""
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, 'benches', 'dac_entry.py')
spec = importlib.util.spec_from_file_location('dac_entry', SCRIPT)
de = importlib.util.module_from_spec(spec)
spec.loader.exec_module(de)

NAMES = ['time', 'v(qint)', 'v(in)', 'v(dump)', 'v(trig)', 'v(test_en)', 'v(out)']
T_EN = 100e-9
DELAYS = [0.2e-6, 0.4e-6, 0.6e-6, 0.8e-6, 1.0e-6]
WIDTH = 1.8e-9
STEP = 20e-12
STOP = T_EN + 1.05e-6


def ramp(t, t0, rising, width=50e-12):
    x = min(max((t - t0) / width + 0.5, 0.0), 1.0)
    return x if rising else 1.0 - x


def times():
    """A coarse grid with 20 ps steps around each window, as a simulator would give."""
    out, t = [], 0.0
    edges = [T_EN + d for d in DELAYS]
    while t <= STOP:
        out.append(t)
        near = any(e - 2e-9 <= t <= e + WIDTH + 2e-9 for e in edges)
        t += STEP if near else 1e-9
    return out


def meter(t, current):
    """The deck's charge meter: the metered current on CQ bled by RQ, by the trapezoidal rule."""
    v = [0.0]
    for k in range(1, len(t)):
        h = t[k] - t[k - 1]
        a = h / (2 * de.CQ * de.RQ)
        v.append((v[-1] * (1 - a) + h / de.CQ * (current[k] + current[k - 1]) / 2) / (1 + a))
    return v


def run(currents, rest=3e-9):
    """Columns of one run: window k carries currents[k] for WIDTH on top of a current at rest,
    which the bench must remove."""
    cols = {n: [] for n in NAMES}
    metered = []
    for t in times():
        trig, out = 0.0, 0.0
        for d, current in zip(DELAYS, currents):
            w = ramp(t, T_EN + d, True) * ramp(t, T_EN + d + WIDTH, False)
            trig += 1.8 * w
            out += current * w
        metered.append(-out + rest)
        values = {'time': t, 'v(qint)': 0.0, 'v(in)': 0.74, 'v(dump)': 0.7405,
                  'v(trig)': trig, 'v(test_en)': 1.8 * ramp(t, T_EN, True), 'v(out)': 0.9}
        for name in NAMES:
            cols[name].append(values[name])
    cols['v(qint)'] = meter(cols['time'], metered)
    return cols


def write(folder, cols, garble=None):
    with open(os.path.join(folder, 'entry.txt'), 'w') as f:
        f.write(' '.join(NAMES) + '\n')
        for k in range(len(cols['time'])):
            row = ' '.join('%.12e' % cols[n][k] for n in NAMES)
            if garble is not None and k == garble:
                row = row.replace('e', 'x', 1)
            f.write(row + '\n')


def test_known_charges_and_entry():
    # 90 nA for 1.8 ns is 162 aC; the first two windows are short of it, the third within 2%
    currents = [40e-9, 80e-9, 89e-9, 90e-9, 90e-9]
    fig, each = de.analyse(run(currents, rest=-20e-9))
    assert fig['charge_first_ac'] == pytest.approx(72.0, abs=0.5)
    assert fig['charge_last_ac'] == pytest.approx(162.0, abs=0.5)
    assert fig['t_entry_us'] == pytest.approx(0.6, abs=0.001)
    assert fig['windows'] == 5
    assert [q * 1e18 for _, q in each] == pytest.approx([72.0, 144.0, 160.2, 162.0, 162.0], abs=0.5)


def test_settled_from_the_first_window():
    fig, _ = de.analyse(run([90e-9] * 5))
    assert fig['t_entry_us'] == pytest.approx(0.2, abs=0.001)


def test_a_late_excursion_counts():
    # a window that strays after the charge came within band moves the entry past it
    currents = [90e-9, 90e-9, 80e-9, 90e-9, 90e-9]
    fig, _ = de.analyse(run(currents))
    assert fig['t_entry_us'] == pytest.approx(0.8, abs=0.001)


def test_charge_sign():
    # current into in (the wrong polarity) reads negative
    currents = [-90e-9] * 5
    fig, _ = de.analyse(run(currents))
    assert fig['charge_last_ac'] == pytest.approx(-162.0, abs=0.5)


def test_window_too_soon_after_test_en_fails():
    win = run([90e-9] * 5)
    win['v(test_en)'] = [1.8 * ramp(t, T_EN + 0.19e-6, True) for t in win['time']]
    with pytest.raises(de.ChargeError):
        de.analyse(win)


def test_too_few_windows_fails():
    win = run([90e-9] * 5)
    win['v(trig)'] = [0.0 if t > T_EN + 0.5e-6 else v for t, v in zip(win['time'], win['v(trig)'])]
    with pytest.raises(de.ChargeError):
        de.analyse(win)


def test_no_test_en_edge_fails():
    win = run([90e-9] * 5)
    win['v(test_en)'] = [0.0] * len(win['time'])
    with pytest.raises(de.ChargeError):
        de.analyse(win)


def script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)


def test_script_prints_figures(tmp_path):
    currents = [90e-9] * 5
    write(tmp_path, run(currents))
    result = script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert 'charge_last_ac = 162' in result.stdout
    assert 't_entry_us = 0.2' in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    result = script(tmp_path)
    assert result.returncode != 0
    assert 'charge' not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    currents = [90e-9] * 5
    write(tmp_path, run(currents), garble=40)
    result = script(tmp_path)
    assert result.returncode != 0
    assert 'charge' not in result.stdout
