#!/usr/bin/env python3
"""stability: loop gain and phase margin of every feedback loop of the huedisc front end.

Loops (architecture R8, R16, R24) stand in LOOPS below, one row a loop: the TIA core at every
rf_sel1:rf_sel0 and cf_sel setting, each with the 0.5 pF detector and without it (in's own
capacitance and the idle injection circuit's only); the replica (its output tied to its input); the
TIA's two gain boosters; the gain stage's common-mode feedback; the injection circuit's mirror loop and
its dump buffer, in normal and test mode; and the constant-gm reference of the bias cell, a
positive-feedback loop with no crossover, shown by its largest loop gain over frequency. Another loop
is one more row: the cell, the pins moved off the net, the probe's two sides and the cases.

Method: Middlebrook's general double injection (the Tian probe). The loop is broken at one net inside a
copy of the cell's netlist that signoff hands over ($SIGNOFF_NETLIST); the IP holds no probe. At the
break, the amplifier side x and the network side y are joined by a series voltage source (y minus x) and
a current source injects into y:
    voltage injection   Tv = -v(x) / v(y)
    current injection   Ti = i_x / i_y, i_x = the current from y into the amplifier side, i_y = 1 - i_x
    loop gain           T  = (Tv*Ti - 1) / (Tv + Ti + 2)
T is positive at low frequency for negative feedback. The phase margin is 180 degrees plus the phase of
T (unwrapped from the lowest frequency) where |T| first falls through 1; ugf is that frequency.

The gain stage is loaded by the discriminator itself, clock held low, thresholds through the
followers' output impedance (R18).

Prints pm_deg (worst of all negative-feedback loops), ugf_mhz (of that loop), the worst of each group
and cgm_loop_gain. Exits non-zero when a netlist is missing, ngspice fails, or a margin can't be read.
"""
import cmath
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'model'))
from huedisc import command  # noqa: E402


class LoopGainError(Exception):
    """A loop gain that can't be measured: the bench must fail."""


# ---------------------------------------------------------------- netlist handling

def join_continuations(text):
    """SPICE lines with '+' continuations joined, comments kept as they are."""
    out = []
    for line in text.splitlines():
        if line.startswith('+') and out:
            out[-1] += ' ' + line[1:].strip()
        else:
            out.append(line)
    return out


def read_subckts(text):
    """name (lower case) -> list of lines from .subckt to .ends inclusive."""
    subckts, cur, name = {}, None, None
    for line in join_continuations(text):
        low = line.strip().lower()
        if low.startswith('.subckt'):
            parts = low.split()
            if len(parts) < 2:
                raise LoopGainError('garbled .subckt line: %r' % line)
            name, cur = parts[1], [line]
        elif low.startswith('.ends'):
            if cur is None:
                raise LoopGainError('.ends without .subckt')
            cur.append(line)
            subckts[name] = cur
            cur, name = None, None
        elif cur is not None:
            cur.append(line)
    if cur is not None:
        raise LoopGainError('subcircuit %s has no .ends' % name)
    return subckts


def pin_count(tokens):
    """Number of node tokens after the instance name of one element line."""
    kind = tokens[0][0].lower()
    if kind in 'rclvi':
        return 2
    if kind in 'eg':
        return 4
    if kind == 'm':
        return 4
    if kind == 'x':
        # nodes run up to the subcircuit name, which is the last token before the first parameter
        k = len(tokens)
        for i, t in enumerate(tokens):
            if '=' in t:
                k = i
                break
        return k - 2
    raise LoopGainError('unknown element %r' % tokens[0])


def splice(lines, new_name, breaks, probe):
    """Copy of one subcircuit named new_name, with the listed pins moved to new nets and a probe.

    breaks: {instance name: {old net: new net}} (names case-insensitive); every listed instance and
    net must be found. probe: (x, y) = (amplifier side net, network side net).
    """
    want = {k.lower(): {a.lower(): b for a, b in v.items()} for k, v in breaks.items()}
    done = set()
    out = []
    for line in lines:
        low = line.strip().lower()
        if low.startswith('.subckt'):
            parts = line.split()
            out.append(' '.join([parts[0], new_name] + parts[2:]))
            continue
        if low.startswith('.ends'):
            x, y = probe
            out.append('Vlg_probe %s %s dc 0 ac {lg_v}' % (y, x))
            out.append('Ilg_probe 0 %s dc 0 ac {lg_i}' % y)
            out.append('.ends %s' % new_name)
            continue
        tokens = line.split()
        if tokens and tokens[0].lower() in want:
            inst = tokens[0].lower()
            n = pin_count(tokens)
            for i in range(1, n + 1):
                new = want[inst].get(tokens[i].lower())
                if new is not None:
                    tokens[i] = new
                    done.add((inst, tokens[i].lower()))
            line = ' '.join(tokens)
        out.append(line)
    for inst, nets in want.items():
        for old, new in nets.items():
            if (inst, new.lower()) not in done:
                raise LoopGainError('no pin of %s on net %s to break' % (inst, old))
    return out


# ---------------------------------------------------------------- margins

def phase_margin(freq, t):
    """(pm_deg, ugf_hz) from loop gain samples t (complex) at rising frequencies freq.

    The phase is unwrapped from the lowest frequency; a loop whose gain never falls through 1 (or
    never exceeds it) has no margin to read and raises LoopGainError.
    """
    if len(freq) != len(t) or len(freq) < 3:
        raise LoopGainError('too few loop gain points')
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise LoopGainError('frequencies do not rise')
    mag = [abs(v) for v in t]
    if any(not math.isfinite(m) for m in mag):
        raise LoopGainError('loop gain is not finite')
    ph = [math.degrees(cmath.phase(t[0]))]
    for v in t[1:]:
        p = math.degrees(cmath.phase(v))
        while p - ph[-1] > 180:
            p -= 360
        while p - ph[-1] < -180:
            p += 360
        ph.append(p)
    if mag[0] <= 1:
        raise LoopGainError('loop gain %.3g at the lowest frequency: no crossover' % mag[0])
    for i in range(1, len(freq)):
        if mag[i] <= 1 < mag[i - 1]:
            # interpolate in log f and log |T|
            a = math.log(mag[i - 1]) / (math.log(mag[i - 1]) - math.log(mag[i]))
            lf = math.log(freq[i - 1]) + a * (math.log(freq[i]) - math.log(freq[i - 1]))
            p = ph[i - 1] + a * (ph[i] - ph[i - 1])
            # a loop that is positive feedback at low frequency starts near +-180 (taken as +180):
            # its margin is 180 + p - 360, negative
            if abs(ph[0]) > 90:
                if ph[0] < 0:
                    p += 360
                return p - 180, math.exp(lf)
            return 180 + p, math.exp(lf)
    raise LoopGainError('loop gain never falls through 1 up to %.3g Hz' % freq[-1])


def peak_gain(freq, t):
    """Largest |T| over frequency, for a loop that must stay below 1 everywhere."""
    if len(freq) != len(t) or len(freq) < 3:
        raise LoopGainError('too few loop gain points')
    mag = [abs(v) for v in t]
    if any(not math.isfinite(m) for m in mag):
        raise LoopGainError('loop gain is not finite')
    return max(mag)


def read_wrdata(path):
    """(freq, complex T) from an ngspice wrdata file of one complex vector: f re im per line."""
    if not os.path.exists(path):
        raise LoopGainError('ngspice wrote no %s' % path)
    freq, t = [], []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) < 3:
                raise LoopGainError('%s line %d: %r' % (path, n, line))
            try:
                fr, re_, im = float(parts[0]), float(parts[1]), float(parts[2])
            except ValueError:
                raise LoopGainError('%s line %d: %r' % (path, n, line))
            freq.append(fr)
            t.append(complex(re_, im))
    return freq, t


# ---------------------------------------------------------------- decks

FRONT = """* bench around the front end, as in the noise bench: real bias cell fed 10 uA, selects through 1 kOhm,
* vcm through 1 kOhm, the discriminator as the gain stage's load
vdd vdd 0 {vdd}
Iibias vdd ibias 10u
xbias ibias vbp vcasp vcasn vbtail vdd 0 BIAS
Vrf0 rf0_src 0 {vdd*lg_rf0}
Rrf0 rf0_src rf_sel0 1k
Vrf1 rf1_src 0 {vdd*lg_rf1}
Rrf1 rf1_src rf_sel1 1k
Vcf cf_src 0 {vdd*lg_cf}
Rcf cf_src cf_sel 1k
* detector 0.5 pF (lg_det = 1) or none; the real injection circuit on in, idle, its own 0.5 pF
* detector model switched on by test_en (lg_ten = 1)
Cdet in 0 {max(lg_det*0.5p, 1e-18)}
Iib_dac vdd ib_dac 90n
Vten test_en 0 {vdd*lg_ten}
Vtrig trig 0 0
xdac trig test_en ib_dac in dump vdd 0 DAC
xtia in out vref vbp vcasp vcasn rf_sel0 rf_sel1 cf_sel vdd 0 TIA
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 1k
xgain out vref outp outn vcm vbtail vdd 0 GAIN
Cw_outp outp 0 8f
Cw_outn outn 0 8f
* clock held low through 1 kOhm: signoff hands a command bench no kit cells, and the extracted
* discriminator brings its own
Rclk clk 0 1k
Vth1p th1p_src 0 0.94
Rth1p th1p_src vth1p 0.7k
Vth1n th1n_src 0 0.86
Rth1n th1n_src vth1n 0.7k
Vth2p th2p_src 0 1.0
Rth2p th2p_src vth2p 0.7k
Vth2n th2n_src 0 0.8
Rth2n th2n_src vth2n 0.7k
xdisc clk outp outn vth1p vth1n vth2p vth2n hit c1 c2 vdd 0 discriminator
"""


# the top level's nets on each cell's ports, in port order (FRONT above)
TOP = {'bias': ['ibias', 'vbp', 'vcasp', 'vcasn', 'vbtail', 'vdd', '0'],
       'tia': ['in', 'out', 'vref', 'vbp', 'vcasp', 'vcasn', 'rf_sel0', 'rf_sel1', 'cf_sel', 'vdd', '0'],
       'gain': ['out', 'vref', 'outp', 'outn', 'vcm', 'vbtail', 'vdd', '0'],
       'dac': ['trig', 'test_en', 'ib_dac', 'in', 'dump', 'vdd', '0']}
INSTANCE = {'bias': 'xbias', 'tia': 'xtia', 'gain': 'xgain', 'dac': 'xdac'}

TIA_CASES = [('tia_%s_rf%d_cf%d' % ('det' if det else 'nodet', code, cf),
              {'lg_rf0': code & 1, 'lg_rf1': code >> 1, 'lg_cf': cf, 'lg_det': det})
             for det in (1, 0) for cf in (0, 1) for code in range(4)]


def both(name):
    """A loop's cases with the detector and without it."""
    return [(name + '_det', {'lg_det': 1}), (name + '_nodet', {'lg_det': 0})]


def modes(name):
    """A DAC loop's cases: test mode, with the bench detector and without it. With test_en low the
    DAC is powered down, and its loops are open."""
    return [('%s_ten1_%s' % (name, 'det' if det else 'nodet'), {'lg_ten': 1, 'lg_det': det})
            for det in (1, 0)]


# One row a loop: (group, cell, {instance: {net: new net}}, amplifier side x, network side y, cases,
# what it prints). 'pm' rows are negative feedback with a crossover; 'peak' rows must keep |T| < 1.
LOOPS = [
    ('tia', 'tia', {'xm2': {'out': 'out_amp'}, 'xm3': {'out': 'out_amp'}}, 'out_amp', 'out', TIA_CASES, 'pm'),
    ('replica', 'tia', {'xm2r': {'vref': 'vref_amp'}, 'xm3r': {'vref': 'vref_amp'}}, 'vref_amp', 'vref',
     both('replica'), 'pm'),
    ('nboost', 'tia', {'xm2': {'vg2': 'vg2_in'}}, 'vg2', 'vg2_in', both('nboost'), 'pm'),
    ('pboost', 'tia', {'xm3': {'vg3': 'vg3_in'}}, 'vg3', 'vg3_in', both('pboost'), 'pm'),
    ('cmfb', 'gain', {'xmsp': {'cmfb': 'cmfb_in'}, 'xmsn': {'cmfb': 'cmfb_in'}}, 'cmfb', 'cmfb_in',
     both('cmfb'), 'pm'),
    ('cgm', 'bias', {'xmrnb': {'nb': 'nb_in'}}, 'nb', 'nb_in', both('cgm'), 'peak'),
    ('dacmirror', 'dac', {'xmf': {'ib': 'ib_g'}}, 'ib', 'ib_g', modes('dacmirror'), 'pm'),
    ('dacbuffer', 'dac', {'xmp2': {'dfb': 'dfb_g'}}, 'dfb', 'dfb_g', modes('dacbuffer'), 'pm'),
]


def deck(header, netlist, copy, front, xref, yref, iref, cases, tag):
    """One ngspice deck: every case (name, {param: value}) in turn, voltage then current injection.

    xref, yref: the probe's nets as the top level names them; iref: the probe source's current.
    Case k's voltage run is plot ac(2k+1), its current run ac(2k+2).
    """
    d = ['stability: loop gain by double injection (%s)' % tag]
    d += ['.include %s' % f for f in (header, netlist) if f]
    d += copy
    d.append('.param lg_v=1 lg_i=0 lg_rf0=0 lg_rf1=0 lg_cf=0 lg_det=1 lg_ten=0')
    d.append(front)
    d.append('.control')
    d.append('set wr_singlescale')
    d.append('set wr_vecnames=0')
    for k, (name, params) in enumerate(cases):
        # alterparam takes one assignment a command
        for kv in [('lg_v', 1), ('lg_i', 0)] + list(params.items()):
            d.append('alterparam %s=%g' % kv)
        d.append('reset')
        d.append('ac dec 40 1e3 1e11')
        d.append('let tv = -v(%s)/v(%s)' % (xref, yref))
        d.append('alterparam lg_v=0')
        d.append('alterparam lg_i=1')
        d.append('reset')
        d.append('ac dec 40 1e3 1e11')
        d.append('let ix = %s' % iref)
        d.append('let ti = ix/(1-ix)')
        d.append('let tv = ac%d.tv' % (2 * k + 1))
        d.append('let t = (tv*ti - 1)/(tv + ti + 2)')
        d.append('wrdata lg_%s.txt t' % name)
        d.append('echo done_%s' % name)
    d.append('.endc')
    d.append('.end')
    return '\n'.join(d) + '\n'


def margins(log, workdir, cases):
    """{case: (pm_deg, ugf_hz)} from one deck's log and wrdata files."""
    out = {}
    for name, _ in cases:
        if 'done_' + name not in log:
            raise LoopGainError('ngspice did not finish case %s' % name)
        freq, t = read_wrdata(os.path.join(workdir, 'lg_%s.txt' % name))
        out[name] = phase_margin(freq, t)
    return out


def worst_loop(results):
    """Name of the loop with the smallest phase margin."""
    if not results:
        raise LoopGainError('no loop measured')
    return min(results, key=lambda k: results[k][0])


def run_deck(text, workdir, name):
    path = os.path.join(workdir, name + '.sp')
    with open(path, 'w') as f:
        f.write(text)
    p = subprocess.run(['ngspice', '-b', path], cwd=workdir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, name + '.log'), 'w') as f:
        f.write(log)
    if p.returncode != 0 or re.search(r'^\s*error', log, re.I | re.M):
        raise LoopGainError('ngspice failed on %s (see %s.log)' % (name, name))
    return log


def main():
    header = os.environ.get('SIGNOFF_HEADER')
    netlist = os.environ.get('SIGNOFF_NETLIST')
    workdir = os.environ.get('SIGNOFF_DIR') or '.'
    for k, v in (('SIGNOFF_HEADER', header), ('SIGNOFF_NETLIST', netlist)):
        if not v or not os.path.exists(v):
            raise LoopGainError('%s is missing (%r)' % (k, v))
    with open(netlist) as f:
        subckts = read_subckts(f.read())
    for c in ('bias', 'tia', 'gain', 'dac', 'discriminator'):
        if c not in subckts:
            raise LoopGainError('no subcircuit %s in %s' % (c, netlist))
    command.write_spiceinit(workdir)

    pm_results, peak_results = {}, {}
    for group, cell, breaks, x, y, cases, kind in LOOPS:
        copy = splice(subckts[cell], cell + '_lg', breaks, (x, y))
        names = {c: (c + '_lg' if c == cell else c) for c in INSTANCE}
        front = FRONT
        for c in INSTANCE:
            front = front.replace(' %s\n' % c.upper(), ' %s\n' % names[c])
        inst = INSTANCE[cell]
        ports = subckts[cell][0].split()[2:]
        conns = TOP[cell]

        def ref(net):
            if net in ports:
                return conns[ports.index(net)]
            return '%s.%s' % (inst, net)
        text = deck(header, netlist, copy, front, ref(x), ref(y), 'i(v.%s.vlg_probe)' % inst, cases, group)
        log = run_deck(text, workdir, 'loop_' + group)
        if kind == 'pm':
            pm_results.update(margins(log, workdir, cases))
        else:
            for name, _ in cases:
                if 'done_' + name not in log:
                    raise LoopGainError('ngspice did not finish case %s' % name)
                freq, t = read_wrdata(os.path.join(workdir, 'lg_%s.txt' % name))
                peak_results[name] = peak_gain(freq, t)

    for name in sorted(pm_results):
        pm, ugf = pm_results[name]
        print('# %-24s pm %7.2f deg  ugf %9.3f MHz' % (name, pm, ugf / 1e6))
    for name in sorted(peak_results):
        print('# %-24s largest |T| %.4f' % (name, peak_results[name]))
    worst = worst_loop(pm_results)

    def group_min(prefix):
        found = [v[0] for k, v in pm_results.items() if k.startswith(prefix)]
        if not found:
            raise LoopGainError('no loop measured in group %s' % prefix)
        return min(found)
    print('pm_tia_det_deg = %.3f' % group_min('tia_det'))
    print('pm_tia_nodet_deg = %.3f' % group_min('tia_nodet'))
    for group in ('replica', 'nboost', 'pboost', 'cmfb', 'dacmirror', 'dacbuffer'):
        print('pm_%s_deg = %.3f' % (group, group_min(group)))
    if not peak_results:
        raise LoopGainError('no constant-gm loop measured')
    print('cgm_loop_gain = %.4f' % max(peak_results.values()))
    print('pm_deg = %.3f' % pm_results[worst][0])
    print('ugf_mhz = %.3f' % (pm_results[worst][1] / 1e6))
    print('# worst loop: %s' % worst)


if __name__ == '__main__':
    try:
        main()
    except LoopGainError as e:
        print('stability: %s' % e, file=sys.stderr)
        sys.exit(1)
