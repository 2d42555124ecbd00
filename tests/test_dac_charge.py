"""Tests of benches/dac_charge.py, the dac bench's charge, edge and offset arithmetic."""
import importlib.util
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, 'benches', 'dac_charge.py')
spec = importlib.util.spec_from_file_location('dac_charge', SCRIPT)
dc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc)

NAMES = ['time', 'i(vinj)', 'v(in)', 'v(dump)', 'v(trig)', 'v(xdac.gi)', 'v(xdac.gd)', 'i(vdd_dac)',
         'i(vinjf)', 'v(trigf)', 'v(xdacf.gi)', 'v(xdacf.gd)']
I_DAC = 90e-9
T_ON = 10e-9
DELAY = 0.3e-9
DT = 5e-12


def ramp(t, t0, rising, width=50e-12):
    """0..1 (or 1..0) with its 50% point at t0."""
    x = min(max((t - t0) / width + 0.5, 0.0), 1.0)
    return x if rising else 1.0 - x


def spike(t, t0, q, sigma=30e-12):
    return q * math.exp(-0.5 * ((t - t0) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))


def run(length, q_rise, q_fall, level=True, stop=80e-9):
    """Columns of one run: a window of `length` at trig, the gates DELAY later, known edge charges."""
    cols = {n: [] for n in NAMES}
    n = int(round(stop / DT))
    on, off = T_ON, T_ON + length
    for k in range(n + 1):
        t = k * DT
        if level:
            w = ramp(t, on, True) * ramp(t, off, False)
            g = ramp(t, on + DELAY, True) * ramp(t, off + DELAY, False)
            out = I_DAC * g + spike(t, on + DELAY + 0.1e-9, q_rise) + spike(t, off + DELAY + 0.1e-9, q_fall)
        else:
            w = g = out = 0.0
        gi = 0.7 + 1.1 * g
        gd = 1.8 - 1.1 * g
        values = {'time': t, 'i(vinj)': -out, 'v(in)': 0.74, 'v(dump)': 0.7412, 'v(trig)': 1.8 * w,
                  'v(xdac.gi)': gi, 'v(xdac.gd)': gd, 'i(vdd_dac)': -45e-6,
                  'i(vinjf)': -out, 'v(trigf)': 1.8 * w, 'v(xdacf.gi)': gi, 'v(xdacf.gd)': gd}
        for name in NAMES:
            cols[name].append(values[name])
    return cols


def runs(q_rise, q_fall):
    return run(1.8e-9, q_rise, q_fall), run(21.8e-9, q_rise, q_fall), run(1.8e-9, 0, 0, level=False)


def write(folder, name, cols, garble=None):
    with open(os.path.join(folder, 'dac_%s.txt' % name), 'w') as f:
        f.write(' '.join(NAMES) + '\n')
        for k in range(len(cols['time'])):
            row = ' '.join('%.12e' % cols[n][k] for n in NAMES)
            if garble is not None and k == garble:
                row = row.replace('e', 'x', 1)
            f.write(row + '\n')


def test_known_charge_and_edges():
    # 90 nA for 1.8 ns is 162 aC; the edges add 7 - 4 = 3 aC
    fig = dc.analyse(*runs(7e-18, -4e-18))
    assert fig['charge_ac'] == pytest.approx(165.0, abs=0.3)
    assert fig['charge_fixture_ac'] == pytest.approx(165.0, abs=0.3)
    assert fig['i_dac_na'] == pytest.approx(90.0, abs=0.05)
    assert fig['edges_ac'] == pytest.approx(3.0, abs=0.3)
    assert fig['edge_rise_ac'] == pytest.approx(7.0, abs=0.3)
    assert fig['edge_fall_ac'] == pytest.approx(-4.0, abs=0.3)
    assert fig['edge_ac'] == pytest.approx(7.0, abs=0.3)
    assert fig['window_ns'] == pytest.approx(0.0, abs=0.01)
    assert fig['dump_offset_mv'] == pytest.approx(1.2, abs=0.01)
    assert fig['idd_dac_ua'] == pytest.approx(45.0, abs=0.01)


def test_larger_edge_either_order():
    a = dc.analyse(*runs(7e-18, -4e-18))
    b = dc.analyse(*runs(-4e-18, 7e-18))
    assert a['edge_ac'] == pytest.approx(7.0, abs=0.3)
    assert b['edge_ac'] == pytest.approx(7.0, abs=0.3)
    assert b['edge_rise_ac'] == pytest.approx(-4.0, abs=0.3)
    assert b['edge_fall_ac'] == pytest.approx(7.0, abs=0.3)
    c = dc.analyse(*runs(-9e-18, 2e-18))
    assert c['edge_ac'] == pytest.approx(9.0, abs=0.3)


def test_polarity():
    # current into in instead of out of it: the charge turns negative
    win, long_, base = runs(0, 0)
    for r in (win, long_):
        r['i(vinj)'] = [-x for x in r['i(vinj)']]
    assert dc.analyse(win, long_, base)['charge_ac'] == pytest.approx(-162.0, abs=0.3)


def test_no_window_fails():
    win, long_, base = runs(0, 0)
    with pytest.raises(dc.ChargeError):
        dc.analyse(base, long_, base)
    with pytest.raises(dc.ChargeError):
        dc.analyse(win, long_, win)


def test_script_end_to_end(tmp_path):
    for name, cols in zip(('win', 'long', 'base'), runs(7e-18, -4e-18)):
        write(str(tmp_path), name, cols)
    p = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    figures = dict(line.split(' = ') for line in p.stdout.splitlines())
    assert float(figures['charge_ac']) == pytest.approx(165.0, abs=0.3)
    assert float(figures['edge_ac']) == pytest.approx(7.0, abs=0.3)


def test_missing_file_fails(tmp_path):
    for name, cols in zip(('win', 'base'), runs(0, 0)[::2]):
        write(str(tmp_path), name, cols)
    p = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert 'charge_ac' not in p.stdout


def test_garbled_file_fails(tmp_path):
    for k, (name, cols) in enumerate(zip(('win', 'long', 'base'), runs(0, 0))):
        write(str(tmp_path), name, cols, garble=500 if k == 1 else None)
    p = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert 'charge_ac' not in p.stdout
    with open(os.path.join(str(tmp_path), 'dac_long.txt'), 'w') as f:
        f.write('time i(vinj)\n0 1\n')
    with pytest.raises(dc.ChargeError):
        dc.read_wrdata(os.path.join(str(tmp_path), 'dac_long.txt'))
