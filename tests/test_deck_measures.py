"""Known-answer tests of the measurements written in the bench decks themselves.

Each test takes a deck's own measurement lines unchanged and runs them in ngspice on a stand-in
circuit whose waveforms are drawn by hand, so every figure has an answer worked out below.
"""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


def control_block(deck):
    """The deck's .control ... .endc lines."""
    text = open(os.path.join(ROOT, "benches", deck)).read()
    found = re.search(r"^\.control\n.*?^\.endc\n", text, re.M | re.S)
    assert found, f"{deck} has no control block"
    return found.group(0)


def measure_lines(deck):
    """The deck's .save, .tran and .meas lines (with their continuation lines)."""
    lines = open(os.path.join(ROOT, "benches", deck)).read().splitlines()
    kept = [line for line in lines if line.startswith((".save", ".tran", ".meas"))]
    assert any(line.startswith(".meas") for line in kept), f"{deck} has no .meas lines"
    return "\n".join(kept) + "\n"


def run(folder, text):
    """Runs a deck in its own folder; returns {name: value} of the printed figures and the log."""
    deck = folder / "case.sp"
    deck.write_text(text)
    done = subprocess.run([ngspice(), "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    figures = {}
    for line in log.splitlines():
        found = re.match(rf"^\s*([a-z_0-9]+)\s*=\s*({NUMBER})(\s|$)", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, log


def pwl(points):
    return " ".join(f"{t}n {v}" for t, v in points)


# --- pulse bench (benches/pulse.sp)
# vd = outp - outn: flat at 0 with two short kicks before the event (clock edges j = 3 and 1),
# then a triangle from the event at 100 ns: 100 mV at 104 ns, -10 mV at 114 ns, 0 at 130 ns.
# The DAC pass (det = 0) has the same shape at half height.
def pulse_case(kick_early, kick_late, top=0.100):
    points = [(0, 0), (84.9, 0), (85.0, kick_early), (85.1, 0), (94.9, 0), (95.0, kick_late), (95.1, 0),
              (100, 0), (104, top), (114, -0.010), (130, 0), (170, 0)]
    wave = " ".join(f"{t}n {{{v}*(1+det)/2}}" for t, v in points)
    return f"""pulse measures on a drawn vd
.param det=1
.csparam tstop=170e-9
.csparam tev1=100e-9
.csparam trim_vth1_cs=0.05
.csparam trim_vth2_cs=0.08
.csparam trim_vth1_test_cs=0.06
.csparam trim_vth2_test_cs=0.09
.csparam tslot=5e-9
.csparam tphase=0.2e-9
.csparam tlag=0.25e-9
.subckt standin ref
vcm outn ref 0.9
vd outp outn pwl({wave})
.ends
xdut 0 standin
rhit hit 0 1k
{control_block("pulse.sp")}.end
"""


@pytest.mark.parametrize("early, late", [(-0.0025, 0.0015), (0.0015, -0.0025)])
def test_pulse_figures(tmp_path, early, late):
    figures, log = run(tmp_path, pulse_case(early, late))
    # the level: the kicks' triangles (0.2 ns wide) averaged over the 20 ns before the event
    base = (early + late) * 0.1 / 20
    assert figures["peak_mv"] == pytest.approx(1000 * (0.100 - base), abs=0.002), log
    assert figures["t_peak_ns"] == pytest.approx(4.0, abs=0.02)
    # 50 mV up at 102 ns, down at 104 + 10 x 50/110 ns
    assert figures["width_vth1_ns"] == pytest.approx(6.545, abs=0.02)
    assert figures["undershoot_pct"] == pytest.approx(100 * (base + 0.010) / (0.100 - base), abs=0.002)
    # the larger kick wins in either order, whatever its sign
    assert figures["kick_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures["dac_peak_ratio"] == pytest.approx(0.5, abs=0.002)
    assert figures["dac_peak_mv"] == pytest.approx(500 * (0.100 - base), abs=0.002)


def test_pulse_under_vth1_has_no_width(tmp_path):
    figures, log = run(tmp_path, pulse_case(0, 0, top=0.040))
    assert figures["peak_mv"] == pytest.approx(40.0, abs=0.05), log
    assert figures["width_vth1_ns"] == 0


def test_pulse_without_undershoot(tmp_path):
    text = pulse_case(0, 0).replace("(114, -0.010)", "(114, 0.0)")
    text = text.replace("114n {-0.01*(1+det)/2}", "114n {0.0*(1+det)/2}")
    figures, log = run(tmp_path, text)
    assert figures["undershoot_pct"] == 0, log


def test_pulse_meta_carries_both_pairs(tmp_path):
    run(tmp_path, pulse_case(0, 0))
    meta = dict(word.split("=", 1) for word in (tmp_path / "pulse_meta.txt").read_text().split())
    assert [float(meta[k]) for k in ("vth1", "vth2", "vth1_test", "vth2_test")] == [0.05, 0.08, 0.06, 0.09]


# --- threshold pair of each deck: its own .param line, then the rig's threshold sources
def deck_pair_lines(deck):
    lines = open(os.path.join(ROOT, "benches", deck)).read().splitlines()
    found = [line for line in lines if line.startswith(".param vth1_v")]
    assert len(found) == 1, f"{deck} must set vth1_v and vth2_v once"
    return found[0]


def rig_threshold_lines():
    lines = open(os.path.join(ROOT, "benches", "rig.inc")).read().splitlines()
    return "\n".join(line for line in lines if line.startswith((".param vcm_v", ".param rsrc", "Vth", "Rth")))


def pair_case(deck, det):
    return f"""threshold pair of {deck}
.param det={det}
.param trim_vth1=0.05 trim_vth2=0.08 trim_vth1_test=0.06 trim_vth2_test=0.09
{deck_pair_lines(deck)}
{rig_threshold_lines()}
rl1 vth1p vth1n 1g
rl2 vth2p vth2n 1g
.control
op
let vt1_mv = 1000 * (v(vth1p) - v(vth1n))
let vt2_mv = 1000 * (v(vth2p) - v(vth2n))
print vt1_mv vt2_mv
.endc
.end
"""


@pytest.mark.parametrize("deck, det, pair", [("channel.sp", 1, (50, 80)), ("channel_test.sp", 0, (60, 90)),
                                             ("pulse.sp", 1, (50, 80)), ("pulse.sp", 0, (60, 90))])
def test_threshold_pair_of_each_deck(tmp_path, deck, det, pair):
    figures, log = run(tmp_path, pair_case(deck, det))
    assert (figures["vt1_mv"], figures["vt2_mv"]) == pytest.approx(pair, abs=1e-3), log


# --- decision bench (benches/decision.sp)
# The clock pin crosses vdd/2 at 5.03 ns and every 25 ns after; c1 rises 1.2 ns after the second
# edge, falls 0.8 ns after the third, rises 1.5 ns after the fourth and falls 1.0 ns after the fifth.
# inp - inn steps by kick_2 at 30.5 ns and kick_3 at 55.5 ns, each for 0.1 ns.
EDGE = [5.03 + 25 * k for k in range(5)]


def decision_case(delays, kick_2, kick_3):
    c1 = [(0, 0)]
    for edge, delay, level in zip(EDGE[1:], delays, (1.8, 0, 1.8, 0)):
        if delay is not None:
            t = edge + delay
            c1 += [(round(t - 0.025, 4), 1.8 - level), (round(t + 0.025, 4), level)]
    diff = [(0, 0.05), (30.45, 0.05), (30.5, 0.05 + kick_2), (30.55, 0.05), (55.45, 0.05), (55.5, 0.05 + kick_3),
            (55.55, 0.05)]
    return f"""decision measures on drawn edges
.param vdd=1.8
.subckt standin ref
vck clkc ref pulse(0 1.8 5n 60p 60p 2.44n 25n)
.ends
xd 0 standin
vc1 c1 0 pwl({pwl(c1)})
vinn inn 0 0.9
vinp inp inn pwl({pwl(diff)})
{measure_lines("decision.sp")}.end
"""


@pytest.mark.parametrize("delays, worst", [((1.2, 0.8, 1.5, 1.0), 1.2), ((0.8, 1.2, 1.0, 1.5), 1.2)])
def test_decision_times(tmp_path, delays, worst):
    figures, log = run(tmp_path, decision_case(delays, 0.001, -0.002))
    assert figures["te2"] == pytest.approx(30.03e-9, abs=2e-12), log
    assert figures["t_rise_ns"] == pytest.approx(delays[0], abs=0.01)
    assert figures["t_fall_ns"] == pytest.approx(delays[1], abs=0.01)
    assert figures["t_decision_ns"] == pytest.approx(worst, abs=0.01)
    assert figures["t_decision_1mv_ns"] == pytest.approx(max(delays[2:]), abs=0.01)


@pytest.mark.parametrize("kick_2, kick_3", [(0.001, -0.002), (-0.002, 0.001)])
def test_decision_kick(tmp_path, kick_2, kick_3):
    figures, log = run(tmp_path, decision_case((1.2, 0.8, 1.5, 1.0), kick_2, kick_3))
    assert figures["kick_mv"] == pytest.approx(2.0, abs=0.02), log


def test_decision_without_the_1mv_edge(tmp_path):
    # c1 stays low after the fourth edge: the 1 mV figures have no value, the 10 mV ones stand
    text = decision_case((1.2, 0.8, None, None), 0.001, -0.002)
    figures, log = run(tmp_path, text)
    assert figures["t_decision_ns"] == pytest.approx(1.2, abs=0.01), log
    assert "t_decision_1mv_ns" not in figures


# --- channel bench (benches/channel.sp, benches/channel_test.sp): power from the IP supply over the
# compared slots. A resistor on the supply: 900 Ohm in the detector pass, 450 Ohm in the test pass, at 1.8 V.
def channel_case(deck, det):
    return f"""channel power on a resistor
.param det={det} vdd=1.8
.csparam tstop=60e-9
.csparam tfirst=20e-9
.csparam twend=50e-9
Vdd_ip vdd 0 pwl(0 0 1n 0 10n {{vdd}})
rload vdd 0 {{450*(1+det)}}
rhit hit 0 1k
rlevel level 0 1k
rsout sout 0 1k
rdone done 0 1k
{control_block(deck)}.end
"""


def test_channel_power(tmp_path):
    figures, log = run(tmp_path, channel_case("channel.sp", 1))
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3), log
    assert (tmp_path / "hit_detector.txt").exists()


def test_channel_test_pass_power(tmp_path):
    figures, log = run(tmp_path, channel_case("channel_test.sp", 0))
    assert figures["power_test_mw"] == pytest.approx(7.2, rel=1e-3), log
    assert (tmp_path / "test_pass.txt").read_text().split()[:5] == ["time", "v(hit)", "v(level)", "v(sout)",
                                                                    "v(done)"]


# --- noise bench (benches/noise.sp): the rise budgets and the ENC from the groups' noise
# Z = v(out)/i(in) is 1 kOhm over two real poles (4 and 1 ns), or over a pole pair with Q = 1 and
# 1/w0 = 2 ns; the chain (outp - outn)/(out - vref) is 12 over a 0.5 ns pole. The transient pulse
# is 80 mV drawn on outn (it has no AC part), and the groups' noise is set by hand in noise2.
def noise_part():
    text = open(os.path.join(ROOT, "benches", "noise.sp")).read()
    found = re.search(r"^\* rise budgets.*?^\.endc\n", text, re.M | re.S)
    assert found, "noise.sp has no rise budget section"
    return found.group(0)


def noise_case(complex_pair):
    if complex_pair:
        tia = """rin in 0 1k
e1 a 0 in 0 -1
r2 a m 2k
l2 m out 4u
c2 out 0 1p"""
    else:
        tia = """rin in 0 1k
cin in 0 4p
e1 a 0 in 0 -1
r2 a out 1k
c2 out 0 1p"""
    groups = {"vn_out_v": 0.016, "vn_m1_v": 0.008, "vn_load_v": 0.004, "vn_bias_v": 0.002,
              "vn_gain_v": 0.001, "vn_other_v": 0.0005, "vn_res_v": 0.003}
    lets = "\n".join(f"let {name} = {value}" for name, value in groups.items())
    return f"""noise figures on a drawn transfer
Idet in 0 dc 0 ac 1
{tia}
vref vref 0 0
e2 b 0 out vref 12
r3 b outp 1k
c3 outp 0 0.5p
vpw outn 0 pwl(0 0 22n 0 25n -0.08 35n 0 60n 0)
.control
noise v(outp,outn) Idet dec 5 1e4 1e6
setplot noise2
{lets}
{noise_part()}.end
"""


def test_noise_real_poles(tmp_path):
    figures, log = run(tmp_path, noise_case(False))
    assert figures["tau_f_ns"] == pytest.approx(4.0, rel=0.01), log
    assert figures["tia_rise_ns"] == pytest.approx(1.0, rel=0.02)
    assert figures["tia_q"] == pytest.approx(0.4, rel=0.01)
    assert figures["chain_tau_ns"] == pytest.approx(0.5, rel=0.01)
    assert figures["chain_gain"] == pytest.approx(12.0, rel=1e-3)
    assert figures["peak_mv"] == pytest.approx(80.0, abs=0.01)
    assert figures["vn_out_mv"] == pytest.approx(16.0, rel=1e-4)
    assert figures["enc_e"] == pytest.approx(200.0, rel=1e-3)
    for name, value in (("m1", 100), ("load", 50), ("bias", 25), ("gain", 12.5), ("other", 6.25), ("res", 37.5)):
        assert figures[f"enc_{name}_e"] == pytest.approx(value, rel=1e-3), name


def test_noise_complex_poles_print_one_over_w0(tmp_path):
    figures, log = run(tmp_path, noise_case(True))
    assert figures["tia_q"] == pytest.approx(1.0, rel=0.01), log
    assert figures["tau_f_ns"] == pytest.approx(2.0, rel=0.01)
    assert figures["tia_rise_ns"] == pytest.approx(2.0, rel=0.01)
