"""Tests of benches/entry_stim.py, the dac_entry bench's strobe windows and time grid."""
import importlib.util
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location('entry_stim', os.path.join(ROOT, 'benches', 'entry_stim.py'))
es = importlib.util.module_from_spec(spec)
spec.loader.exec_module(es)

PARAMS = {'t_en': 1000e-9, 't_strobe': 1.8e-9, 'vdd': 1.8}
UNITS = {'u': 1e-6, 'n': 1e-9}


def value(word):
    """A PWL word evaluated with the deck's parameters."""
    text = word.strip('{}')
    for name, v in PARAMS.items():
        text = text.replace(name, repr(v))
    text = re.sub(r'(\d+(?:\.\d+)?)([un])', lambda m: '(%s*%r)' % (m.group(1), UNITS[m.group(2)]), text)
    return eval(text)  # noqa: S307 - the generator's own arithmetic


def points(source):
    words = source.split('PWL(', 1)[1].rsplit(')', 1)[0].replace('\n+', ' ').split()
    return [(value(t), value(v)) for t, v in zip(words[::2], words[1::2])]


def test_strobe_windows():
    pts = points(es.strobe())
    times = [t for t, _ in pts]
    assert times == sorted(times) and len(set(times)) == len(times)
    rises = [t for (t, v), (_, w) in zip(pts, pts[1:]) if v == 0 and w > 1]
    assert len(rises) == len(es.DELAYS_US)
    assert abs(rises[7] + 0.05e-9 - (1000e-9 + 5.12e-6)) < 1e-15
    highs = [(b - a) for (a, v), (b, w) in zip(pts, pts[1:]) if v > 1 and w > 1]
    assert all(abs(h - 1.7e-9) < 1e-15 for h in highs)


def test_grid_covers_each_edge_at_5_ps():
    pts = points(es.grid())
    times = [t for t, _ in pts]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert len(times) == len(es.DELAYS_US) * 2 * 261
    for d in es.DELAYS_US:
        for edge in (0.0, 1.8e-9):
            t0 = 1000e-9 + float(d) * 1e-6 + edge
            near = [t for t in times if t0 - 0.3001e-9 <= t <= t0 + 1.0001e-9]
            assert len(near) == 261
            assert max(b - a for a, b in zip(near, near[1:])) < 5.001e-12
