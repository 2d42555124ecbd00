"""Tests of benches/loopgain.py, the stability bench's loop gain and phase margin measurement."""
import cmath
import importlib.util
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, 'benches', 'loopgain.py')
spec = importlib.util.spec_from_file_location('loopgain', SCRIPT)
lg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lg)

# Two-pole loop T(s) = A0 / ((1 + s/p1) (1 + s/p2)) with A0 = 100 and p2/p1 = 100. By hand:
# |T| = 1 where x = f/p1 solves x^4/r^2 + x^2 (1 + 1/r^2) + 1 - A0^2 = 0, x = 78.611;
# PM = 180 - atan(78.611) - atan(0.78611) = 180 - 89.271 - 38.171 = 52.558 deg.
PM_2POLE = 52.558
X_2POLE = 78.611


def two_pole(f, a0=100.0, p1=1e6, p2=1e8):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def freqs(lo=1e3, hi=1e11, per_decade=40):
    n = int(round(math.log10(hi / lo) * per_decade))
    return [lo * 10 ** (k / per_decade) for k in range(n + 1)]


def test_phase_margin_two_pole_by_hand():
    f = freqs()
    pm, ugf = lg.phase_margin(f, [two_pole(x) for x in f])
    assert pm == pytest.approx(PM_2POLE, abs=0.1)
    assert ugf == pytest.approx(X_2POLE * 1e6, rel=0.01)


def test_phase_margin_one_pole_is_90():
    f = freqs()
    pm, ugf = lg.phase_margin(f, [1000 / (1 + 1j * x / 1e4) for x in f])
    assert pm == pytest.approx(90.0, abs=0.2)
    assert ugf == pytest.approx(1e7, rel=0.01)


def test_phase_margin_unwraps_three_poles():
    # three equal poles at 1 MHz, A0 = 20: |T| = 1 at x = sqrt(20^(2/3) - 1) = 2.5235,
    # PM = 180 - 3 atan(2.5235) = 180 - 205.14 = -25.14 deg (unstable), read through the -180 wrap
    f = freqs()
    pm, _ = lg.phase_margin(f, [20 / (1 + 1j * x / 1e6) ** 3 for x in f])
    assert pm == pytest.approx(-25.14, abs=0.2)


def test_phase_margin_sign_of_feedback():
    # the same loop gain with its sign flipped is positive feedback: margin 180 deg lower
    f = freqs()
    pm_neg, _ = lg.phase_margin(f, [two_pole(x) for x in f])
    pm_pos, _ = lg.phase_margin(f, [-two_pole(x) for x in f])
    assert pm_pos == pytest.approx(pm_neg - 180, abs=0.2)


def test_no_crossover_fails():
    f = freqs()
    with pytest.raises(lg.LoopGainError):
        lg.phase_margin(f, [0.5 / (1 + 1j * x / 1e6) for x in f])
    with pytest.raises(lg.LoopGainError):
        lg.phase_margin(f[:200], [1e9 / (1 + 1j * x / 1e12) for x in f[:200]])


def test_worst_loop_either_order():
    a = {'tia': (60.0, 1e8), 'cmfb': (50.0, 3e7)}
    b = {'cmfb': (50.0, 3e7), 'tia': (60.0, 1e8)}
    assert lg.worst_loop(a) == 'cmfb'
    assert lg.worst_loop(b) == 'cmfb'
    assert lg.worst_loop({'x': (70.0, 1.0), 'y': (45.5, 2.0)}) == 'y'
    assert lg.worst_loop({'y': (45.5, 2.0), 'x': (70.0, 1.0)}) == 'y'
    with pytest.raises(lg.LoopGainError):
        lg.worst_loop({})


def test_read_wrdata_garbled(tmp_path):
    good = tmp_path / 'good.txt'
    good.write_text(' 1e3 2.0 -1.0\n 1e4 1.5 -0.5\n')
    f, t = lg.read_wrdata(str(good))
    assert f == [1e3, 1e4] and t == [complex(2, -1), complex(1.5, -0.5)]
    bad = tmp_path / 'bad.txt'
    bad.write_text(' 1e3 2.0 -1.0\n 1e4 nan? x\n')
    with pytest.raises(lg.LoopGainError):
        lg.read_wrdata(str(bad))
    short = tmp_path / 'short.txt'
    short.write_text(' 1e3 2.0\n')
    with pytest.raises(lg.LoopGainError):
        lg.read_wrdata(str(short))
    with pytest.raises(lg.LoopGainError):
        lg.read_wrdata(str(tmp_path / 'missing.txt'))


def test_margins_needs_every_case(tmp_path):
    (tmp_path / 'lg_a.txt').write_text(''.join(' %g %g %g\n' % (x, two_pole(x).real, two_pole(x).imag)
                                               for x in freqs()))
    out = lg.margins('done_a\n', str(tmp_path), [('a', {})])
    assert out['a'][0] == pytest.approx(PM_2POLE, abs=0.1)
    with pytest.raises(lg.LoopGainError):
        lg.margins('done_a\n', str(tmp_path), [('a', {}), ('b', {})])


NET = """* test netlist
.subckt amp y x
g1 n1 0 y 0 1m
r1 n1 0 10k
c1 n1 0 15.9155p
g2 0 xo n1 0 1m
r2 xo 0 20k
c2 xo 0 159.155f
rw xo x 1e-3
.ends amp
.subckt other a b
r1 a b 1k
.ends
"""


def test_splice_moves_pins_and_adds_probe():
    subs = lg.read_subckts(NET)
    assert set(subs) == {'amp', 'other'}
    copy = lg.splice(subs['amp'], 'amp_lg', {'rw': {'x': 'x_amp'}}, ('x_amp', 'x'))
    text = '\n'.join(copy)
    assert 'rw xo x_amp 1e-3' in text
    assert 'Vlg_probe x x_amp dc 0 ac {lg_v}' in text
    assert 'Ilg_probe 0 x dc 0 ac {lg_i}' in text
    assert copy[0].split()[1] == 'amp_lg' and copy[-1] == '.ends amp_lg'
    with pytest.raises(lg.LoopGainError):
        lg.splice(subs['amp'], 'amp_lg', {'rw': {'nosuchnet': 'q'}}, ('q', 'x'))
    with pytest.raises(lg.LoopGainError):
        lg.read_subckts('.subckt a b\nr1 a b 1k\n')


@pytest.mark.skipif(shutil.which('ngspice') is None, reason='ngspice not installed')
def test_tian_two_pole_through_ngspice(tmp_path):
    # the same two-pole loop as above on ideal elements: stage 1 -gm1*R1 = -10, pole 1 MHz; stage 2
    # +gm2*(R2 || Rin) = 10 with Rin = 20k at y loading R2 = 20k, pole 100 MHz: PM_2POLE by hand.
    # The probe goes between the loop's two unequal impedances, so both injections matter.
    subs = lg.read_subckts(NET)
    copy = lg.splice(subs['amp'], 'amp_lg', {'rw': {'x': 'x_amp'}}, ('x_amp', 'x'))
    front = 'xa y y amp_lg\nrin y 0 20k\n'
    # amp_lg's ports: y (input) and x (its own output); both tied to y at the top, so the loop closes
    # through the probe inside the copy: x_amp (amplifier side) -> probe -> x = y (network side).
    text = lg.deck('', '', copy, front, 'xa.x_amp', 'y', 'i(v.xa.vlg_probe)', [('k', {})], 'test')
    log = lg.run_deck(text, str(tmp_path), 'loop_test')
    out = lg.margins(log, str(tmp_path), [('k', {})])
    pm, ugf = out['k']
    assert pm == pytest.approx(PM_2POLE, abs=0.3)
    assert ugf == pytest.approx(X_2POLE * 1e6, rel=0.02)


@pytest.mark.skipif(shutil.which('ngspice') is None, reason='ngspice not installed')
def test_garbled_deck_fails(tmp_path):
    with pytest.raises(lg.LoopGainError):
        lg.run_deck('garbled\nxq 1 2 nosuchmodel\n.control\nac dec 1 1 10\n.endc\n.end\n', str(tmp_path), 'bad')


def test_missing_netlist_exits_nonzero(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
    env['SIGNOFF_DIR'] = str(tmp_path)
    env['SIGNOFF_HEADER'] = str(tmp_path / 'none.spice')
    env['SIGNOFF_NETLIST'] = str(tmp_path / 'none.spice')
    p = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert 'missing' in p.stderr
    assert 'pm_deg' not in p.stdout


def test_peak_gain_of_a_positive_feedback_loop():
    # T = -0.6 / (1 + jf/1MHz): positive feedback with no crossover, largest |T| 0.6 at low frequency
    f = freqs()
    assert lg.peak_gain(f, [-0.6 / (1 + 1j * x / 1e6) for x in f]) == pytest.approx(0.6, rel=1e-3)
    # a resonant loop peaks above its low-frequency gain: 0.3 at DC, Q = 2, so by hand
    # 0.3 * Q / sqrt(1 - 1/(4 Q^2)) = 0.3 * 2.0656 = 0.6197 near 10 MHz
    t = [-0.3 / (1 - (x / 1e7) ** 2 + 1j * x / 1e7 / 2) for x in f]
    assert lg.peak_gain(f, t) == pytest.approx(0.6197, rel=0.005)
    assert lg.peak_gain(f, list(reversed(t))) == pytest.approx(0.6197, rel=0.005)
    with pytest.raises(lg.LoopGainError):
        lg.peak_gain(f[:2], t[:2])
    with pytest.raises(lg.LoopGainError):
        lg.peak_gain(f, t[:-1] + [complex('nan')])


def test_loop_table_rows():
    groups = [row[0] for row in lg.LOOPS]
    assert len(groups) == len(set(groups))
    assert {'tia', 'replica', 'nboost', 'pboost', 'cmfb', 'cgm'} <= set(groups)
    for group, cell, breaks, x, y, cases, kind in lg.LOOPS:
        assert cell in lg.TOP and kind in ('pm', 'peak') and breaks and cases
        assert all(new in (x, y) for nets in breaks.values() for new in nets.values())
    assert [row[6] for row in lg.LOOPS if row[0] == 'cgm'] == ['peak']
    assert len(lg.TIA_CASES) == 16
