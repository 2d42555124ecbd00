#!/usr/bin/env python3
"""dac bench: injected charge, switch-edge charge and dump buffer offset from the runs of benches/dac.sp.

Reads dac_win.txt, dac_long.txt and dac_base.txt (ngspice wrdata, one time column, vector names on the
first line) from $SIGNOFF_DIR. Charge is counted in the event's polarity: out of `in` is positive. Every
run carries the DAC on the TIA (meter Vinj) and the fixture DAC with its inj held at vref (meter Vinjf).

    charge_ac       the DAC on the TIA: charge of the 1.8 ns window less the baseline, from 1 ns before
                    trig rises to 35 ns (5 tau_F) after it falls
    i_dac_na        the steered current, from the two windows: (Q_long - Q_win) / (T_long - T_win),
                    T the window at trig (50% to 50%)
    edges_ac        both edges together: Q_win - I T_win
    edge_rise_ac    the fixture's long window split at its middle; each half less I times the time the
    edge_fall_ac    pair steered to inj within it, the steering instants being where gi crosses gd
    edge_ac         the larger of the two, absolute
    window_ns       the fixture's window at the pair's gates less the one at its trig (driver skew)
    dump_offset_mv  V(dump) - V(in) at rest, over the 100 ns before the window
    idd_dac_ua      the DAC's supply current at rest
Exits non-zero, printing no figure, when a file is missing or garbled or an edge can't be found.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from huedisc import wave  # noqa: E402


class ChargeError(Exception):
    """A run that can't be measured: the bench must fail."""


VECTORS = ['i(vinj)', 'v(in)', 'v(dump)', 'v(trig)', 'i(vinjf)', 'v(trigf)', 'v(xdacf.gi)', 'v(xdacf.gd)']
SETTLE_AFTER = 35e-9
BEFORE = 1e-9


def read_wrdata(path, vectors=VECTORS):
    """{vector name: list} with 'time' and the given vectors, which the deck must write."""
    if not os.path.exists(path):
        raise ChargeError('no %s' % path)
    try:
        names, cols = wave.read_table(path, min_rows=9)
    except ValueError as e:
        raise ChargeError(str(e)) from None
    cols = {n.lower(): v for n, v in cols.items()}
    for name in ['time'] + vectors:
        if name not in cols:
            raise ChargeError('%s has no vector %s' % (path, name))
    return cols


def interp(t, y, x):
    """y(x) by straight lines between samples; x must lie within t."""
    try:
        return wave.value_at(t, y, x)
    except ValueError as e:
        raise ChargeError(str(e)) from None


def integrate(t, y, a, b):
    """Integral of y over [a, b] by the trapezoidal rule on the samples, ends interpolated."""
    if b <= a:
        raise ChargeError('empty interval %.4g..%.4g' % (a, b))
    pts = [(a, interp(t, y, a))]
    pts += [(ti, yi) for ti, yi in zip(t, y) if a < ti < b]
    pts.append((b, interp(t, y, b)))
    return sum((x2 - x1) * (y1 + y2) / 2 for (x1, y1), (x2, y2) in zip(pts, pts[1:]))


def crossings(t, y, level):
    """Times where y crosses level: (rising list, falling list), interpolated."""
    rise, fall = [], []
    for k in range(1, len(t)):
        a, b = y[k - 1] - level, y[k] - level
        if a < 0 <= b or a >= 0 > b:
            x = t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)
            (rise if b >= 0 else fall).append(x)
    return rise, fall


def trig_window(t, trig, name):
    """(t_on, t_off) of the one window in trig, at half its swing."""
    rise, fall = crossings(t, trig, (max(trig) + min(trig)) / 2)
    if max(trig) - min(trig) < 0.5 or len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
        raise ChargeError('%s: trig holds no single window' % name)
    return rise[0], fall[0]


def gate_window(t, gi, gd, name):
    """(t_on, t_off) where gi crosses gd, each way once."""
    grise, gfall = crossings(t, [g - d for g, d in zip(gi, gd)], 0.0)
    if len(grise) != 1 or len(gfall) != 1 or gfall[0] <= grise[0]:
        raise ChargeError('%s: gi and gd do not cross once each way' % name)
    return grise[0], gfall[0]


def net_current(run, base, meter):
    """The run's current into in less the baseline's, on the run's time points (out of in positive)."""
    tb, ib = base['time'], base[meter]
    return [-(i - interp(tb, ib, x)) for x, i in zip(run['time'], run[meter])]


def two_windows(win, long_, base, meter, trig):
    """(q_win, current, t_win, t_long, i_long) of one DAC from its short and long windows."""
    on1, off1 = trig_window(win['time'], win[trig], 'window run')
    on2, off2 = trig_window(long_['time'], long_[trig], 'long run')
    if max(base[trig]) > 0.3 * max(win[trig]):
        raise ChargeError('baseline run: %s rises' % trig)
    i1 = net_current(win, base, meter)
    i2 = net_current(long_, base, meter)
    q1 = integrate(win['time'], i1, on1 - BEFORE, off1 + SETTLE_AFTER)
    q2 = integrate(long_['time'], i2, on2 - BEFORE, off2 + SETTLE_AFTER)
    t1, t2 = off1 - on1, off2 - on2
    if t2 < t1 + 5e-9:
        raise ChargeError('long window %.3g s is not longer than %.3g s' % (t2, t1))
    return q1, (q2 - q1) / (t2 - t1), (on1, off1), (on2, off2), i2


def edges(long_, i_long, current, trig_on_off, gates):
    """(q_rise, q_fall): the long window split at its middle, less the steered current."""
    (on, off), (gon, goff) = trig_on_off, gates
    mid = (gon + goff) / 2
    t = long_['time']
    q_rise = integrate(t, i_long, on - BEFORE, mid) - current * (mid - gon)
    q_fall = integrate(t, i_long, mid, off + SETTLE_AFTER) - current * (goff - mid)
    return q_rise, q_fall


def analyse(win, long_, base):
    """Figures (dict, in the units printed) from the three runs."""
    q1, current, (on1, off1), _, _ = two_windows(win, long_, base, 'i(vinj)', 'v(trig)')
    qf1, current_f, _, window_f, i_f = two_windows(win, long_, base, 'i(vinjf)', 'v(trigf)')
    gates = gate_window(long_['time'], long_['v(xdacf.gi)'], long_['v(xdacf.gd)'], 'long run')
    q_rise, q_fall = edges(long_, i_f, current_f, window_f, gates)
    t = win['time']
    rest = [k for k, x in enumerate(t) if x < on1 - 2e-9]
    if len(rest) < 5:
        raise ChargeError('window run: no samples at rest before the window')
    offset = sum(win['v(dump)'][k] - win['v(in)'][k] for k in rest) / len(rest)
    out = {
        'charge_ac': q1 * 1e18,
        'i_dac_na': current * 1e9,
        'edges_ac': (q1 - current * (off1 - on1)) * 1e18,
        'charge_fixture_ac': qf1 * 1e18,
        'edge_rise_ac': q_rise * 1e18,
        'edge_fall_ac': q_fall * 1e18,
        'edge_ac': max(abs(q_rise), abs(q_fall)) * 1e18,
        'window_ns': ((gates[1] - gates[0]) - (window_f[1] - window_f[0])) * 1e9,
        'dump_offset_mv': offset * 1e3,
    }
    if 'i(vdd_dac)' in win:
        out['idd_dac_ua'] = -sum(win['i(vdd_dac)'][k] for k in rest) / len(rest) * 1e6
    return out


def main():
    folder = os.environ.get('SIGNOFF_DIR') or '.'
    runs = [read_wrdata(os.path.join(folder, 'dac_%s.txt' % n)) for n in ('win', 'long', 'base')]
    figures = analyse(*runs)
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))


if __name__ == '__main__':
    try:
        main()
    except ChargeError as e:
        print('dac_charge: %s' % e, file=sys.stderr)
        sys.exit(1)
