#!/usr/bin/env python3
"""dac_entry bench: how soon after test_en rises the DAC injects its settled charge (benches/dac_entry.sp).

Reads entry.txt (one 1.8 ns window at each delay after test_en) from $SIGNOFF_DIR. The deck integrates
the current through its meter Vinj (from the DAC into in) on CQ bled by RQ, node qint. A window's charge is
the metered charge from 1 ns before trig rises to 35 ns after it falls, as in the dac bench, less the
current at rest over the 50 ns before that times the same span; out of in is positive.

    charge_first_ac    the first window's charge (the shortest delay); while the TIA still recovers from
                       cdet's step the current at rest is no straight line, and this holds its curve too
    charge_last_ac     the last window's charge (the longest delay), the settled value
    t_entry_us         the delay, from test_en's rise to trig's, of the first window from which every
                       window's charge is within 2% of the last window's
    windows            how many windows were found
Exits non-zero, printing no figure, when the file is missing or garbled, trig's edges do not pair up,
test_en has no single rising edge, a window opens too soon after it, or fewer than three windows are found.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dac_charge import BEFORE, SETTLE_AFTER, ChargeError, crossings, integrate, interp, read_wrdata  # noqa: E402

VECTORS = ['v(qint)', 'v(trig)', 'v(test_en)']
# the deck's charge meter
CQ = 10e-15
RQ = 10e6
BAND = 0.02
REST = 50e-9


def edge(t, y, rising, name):
    """The one edge of y at half its swing, in the given direction."""
    rise, fall = crossings(t, y, (max(y) + min(y)) / 2)
    found = rise if rising else fall
    if max(y) - min(y) < 0.5 or len(found) != 1:
        raise ChargeError('%s: no single %s edge' % (name, 'rising' if rising else 'falling'))
    return found[0]


def windows(t, trig):
    """[(t_on, t_off)] of every window in trig, at half its swing."""
    if max(trig) - min(trig) < 0.5:
        raise ChargeError('window run: trig never rises')
    rise, fall = crossings(t, trig, (max(trig) + min(trig)) / 2)
    if len(rise) != len(fall) or any(f <= r for r, f in zip(rise, fall)):
        raise ChargeError('window run: trig edges do not pair up')
    return list(zip(rise, fall))


def metered(run, a, b):
    """Charge through the meter from a to b."""
    t, v = run['time'], run['v(qint)']
    return CQ * (interp(t, v, b) - interp(t, v, a)) + integrate(t, v, a, b) / RQ


def window_charge(run, on, off):
    """Metered charge from BEFORE ahead of on to SETTLE_AFTER past off, less the current at rest."""
    a, b = on - BEFORE, off + SETTLE_AFTER
    rest = metered(run, a - REST, a) / REST
    return metered(run, a, b) - rest * (b - a)


def settle_index(charges):
    """Index of the first charge from which all lie within BAND of the last."""
    last = charges[-1]
    k = len(charges)
    while k > 0 and abs(charges[k - 1] - last) <= BAND * abs(last):
        k -= 1
    return k


def analyse(win):
    """Figures (dict, in the units printed) and [(delay, charge)] from the run."""
    t_en = edge(win['time'], win['v(test_en)'], True, 'window run: test_en')
    found = windows(win['time'], win['v(trig)'])
    if len(found) < 3:
        raise ChargeError('window run: %d windows, at least 3 needed' % len(found))
    if found[0][0] - BEFORE - REST <= t_en:
        raise ChargeError('window run: a window opens before test_en rises')
    charges = [-window_charge(win, on, off) for on, off in found]
    k = settle_index(charges)
    return {
        'charge_first_ac': charges[0] * 1e18,
        'charge_last_ac': charges[-1] * 1e18,
        't_entry_us': (found[k][0] - t_en) * 1e6,
        'windows': len(found),
    }, [(on - t_en, q) for (on, _), q in zip(found, charges)]


def main():
    folder = os.environ.get('SIGNOFF_DIR') or '.'
    figures, each = analyse(read_wrdata(os.path.join(folder, 'entry.txt'), VECTORS))
    for delay, q in each:
        print('# window %.3f us after test_en: %.2f aC' % (delay * 1e6, q * 1e18))
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))


if __name__ == '__main__':
    try:
        main()
    except ChargeError as e:
        print('dac_entry: %s' % e, file=sys.stderr)
        sys.exit(1)
