"""The recorded-run scripts (benches/samples.sh, benches/rescap.sh), with stand-ins for signoff and
ngspice put first on PATH: a fake `signoff sim` writes a deck, a fake `ngspice` prints a figure that
the test chooses per seed or per model file."""

import os
import stat
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

DECK = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/combined/continuous/parameters_res_high.spice
.include /kit/combined/continuous/parameters_cap_high.spice
.include /kit/combined/rescap/res_high__cap_high.spice
.include /kit/combined/rescap/res_high__cap_high__lin.spice
.option seed=1
.include cells.spice
.param trim_rc = {sw_sky130_fd_pr__res_high_po_rs > 347.5 ? 1 : (sw_sky130_fd_pr__res_high_po_rs < 301 ? -1 : 0)}
.param trim_vth1    = {trim_rc < -0.5 ? 0.046 : 0.073}
"""

FAKE_SIGNOFF = """#!/usr/bin/env bash
# stand-in for `signoff sim CONFIG BENCH --corner C -j 1 --out OUT`: writes OUT/spec/BENCH/C/run.sp
bench=$3 corner=$5 out=$9
mkdir -p "$out/spec/$bench/$corner"
cat "$FAKE_DECK" >"$out/spec/$bench/$corner/run.sp"
echo "x" >"$out/spec/$bench/$corner/cells.spice"
exit "${FAKE_SIGNOFF_RC:-0}"
"""

# prints "charge_ac = VALUE" where VALUE is looked up by the deck's seed (samples) or by its rescap
# model (rescap); an empty value prints nothing, "crash" exits 1; FAKE_FORMAT sets the line's form
FAKE_NGSPICE = """#!/usr/bin/env bash
deck=$2
seed=$(sed -n 's/^\\.option seed=//p' "$deck")
# the resistor and capacitor corners of all four includes, joined by + when they differ
model=$( { sed -n 's#.*/parameters_res_\\([a-z]*\\)\\.spice#res_\\1#p' "$deck"; \\
           sed -n 's#.*/rescap/res_\\([a-z]*\\)__cap_[a-z]*\\.spice#res_\\1#p' "$deck"; \\
           sed -n 's#.*/rescap/res_\\([a-z]*\\)__cap_[a-z]*__lin\\.spice#res_\\1#p' "$deck"; } | sort -u | paste -sd+)
model=$model:$( { sed -n 's#.*/parameters_cap_\\([a-z]*\\)\\.spice#cap_\\1#p' "$deck"; \\
           sed -n 's#.*/rescap/res_[a-z]*__cap_\\([a-z]*\\)\\.spice#cap_\\1#p' "$deck"; \\
           sed -n 's#.*/rescap/res_[a-z]*__cap_\\([a-z]*\\)__lin\\.spice#cap_\\1#p' "$deck"; } | sort -u | paste -sd+)
mm=$(sed -n 's/^\\.param MC_MM_SWITCH=//p' "$deck" | head -1)
value=$(sed -n "s/^$seed:$model:$mm=//p" "$FAKE_VALUES")
[ "$value" = crash ] && exit 1
[ -n "$value" ] && printf "${FAKE_FORMAT:-%s = %s}\\n" charge_ac "$value"
exit 0
"""


@pytest.fixture
def tools(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name, text in (("signoff", FAKE_SIGNOFF), ("ngspice", FAKE_NGSPICE)):
        path = bin_dir / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    work = tmp_path / "work"
    work.mkdir()
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    values = tmp_path / "values.txt"
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "rescap"
    kit.mkdir(parents=True)
    (kit / "res_low__cap_high.spice").write_text("* model\n")
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", FAKE_DECK=str(deck),
               FAKE_VALUES=str(values), PDK_ROOT=str(tmp_path / "pdk"))

    def run(script, *args, values_text="", deck_text=None, signoff_rc=0, line_format="%s = %s"):
        values.write_text(values_text)
        env["FAKE_SIGNOFF_RC"] = str(signoff_rc)
        env["FAKE_FORMAT"] = line_format
        if deck_text is not None:
            deck.write_text(deck_text)
        return subprocess.run(["bash", os.path.join(ROOT, "benches", script), *args], cwd=work,
                              env=env, capture_output=True, text=True)
    return run


def test_samples_min_max_in_both_orders(tools):
    for order in (("150", "170", "140"), ("140", "170", "150")):
        text = "".join(f"{seed}:res_high:cap_high:1={v}\n" for seed, v in zip((1, 2, 3), order))
        done = tools("samples.sh", "dac", "tt", "3", "charge_ac", values_text=text)
        assert done.returncode == 0, done.stdout + done.stderr
        assert "min = 140" in done.stdout and "max = 170" in done.stdout


def test_samples_turn_mismatch_on_with_each_seed(tools):
    # values are given only for the mismatch switch at 1; the nominal deck (0) would print nothing
    text = "1:res_high:cap_high:1=160\n2:res_high:cap_high:1=161\n"
    done = tools("samples.sh", "dac", "tt", "2", "charge_ac", values_text=text)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "seed 1: charge_ac = 160" in done.stdout and "seed 2: charge_ac = 161" in done.stdout


def test_samples_fail_on_a_missing_figure(tools):
    done = tools("samples.sh", "dac", "tt", "2", "charge_ac", values_text="1:res_high:cap_high:1=160\n")
    assert done.returncode != 0 and "no charge_ac" in done.stdout


def test_samples_fail_on_a_crash(tools):
    done = tools("samples.sh", "dac", "tt", "1", "charge_ac", values_text="1:res_high:cap_high:1=crash\n")
    assert done.returncode != 0


def test_samples_fail_on_a_deck_without_mismatch_switch(tools):
    done = tools("samples.sh", "dac", "tt", "1", "charge_ac", values_text="1:res_high:cap_high:1=160\n",
                 deck_text=DECK.replace(".param MC_MM_SWITCH=0\n", ""))
    assert done.returncode != 0 and "no mismatch switch" in done.stdout


def test_rescap_swaps_both_includes(tools):
    done = tools("rescap.sh", "dac", "low", "high", "ss_hot", values_text="1:res_low:cap_high:0=99.5\n")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "charge_ac = 99.5" in done.stdout


def test_rescap_reads_measure_lines(tools):
    # ngspice pads a .meas result: "charge_ac           =  9.950000e+01"
    done = tools("rescap.sh", "dac", "low", "high", "ss_hot", values_text="1:res_low:cap_high:0=9.950000e+01\n",
                 line_format="%-20s=  %s")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "charge_ac = 9.950000e+01" in done.stdout


def test_rescap_keeps_the_trim_table_reading_the_kit(tools, tmp_path):
    # the die's resistor class follows the swapped parameter include through the trim table's trim_rc
    done = tools("rescap.sh", "dac", "low", "high", "ss_hot", values_text="1:res_low:cap_high:0=99.5\n")
    assert done.returncode == 0, done.stdout + done.stderr
    deck = (tmp_path / "work" / "build" / "records" / "rescap_dac_ss_hot" / "spec" / "dac" / "ss_hot"
            / "rescap.sp").read_text()
    assert "/parameters_res_low.spice\n" in deck and "/parameters_res_high.spice" not in deck
    assert ".param trim_rc = {sw_sky130_fd_pr__res_high_po_rs > 347.5" in deck


def test_rescap_fails_on_a_trim_table_with_a_fixed_trim_rc(tools):
    deck = "".join(".param trim_rc = 0\n" if line.startswith(".param trim_rc") else line
                   for line in DECK.splitlines(keepends=True))
    assert ".param trim_rc = 0\n" in deck and ".param trim_vth1" in deck
    done = tools("rescap.sh", "dac", "low", "high", "ss_hot", values_text="1:res_low:cap_high:0=99.5\n",
                 deck_text=deck)
    assert done.returncode != 0 and "does not follow the kit" in done.stdout


def test_rescap_fails_on_an_unknown_corner(tools):
    done = tools("rescap.sh", "dac", "odd", "high", "tt", values_text="")
    assert done.returncode != 0 and "low or high" in done.stdout


def test_rescap_fails_on_a_deck_without_a_parameter_include(tools):
    done = tools("rescap.sh", "dac", "low", "high", "tt", values_text="1:res_low:cap_high:0=97\n",
                 deck_text=DECK.replace(".include /kit/combined/continuous/parameters_cap_high.spice\n", ""))
    assert done.returncode != 0 and "no include" in done.stdout


def test_rescap_fails_without_figures(tools):
    done = tools("rescap.sh", "dac", "low", "high", "tt", values_text="1:res_high:cap_high:0=160\n")
    assert done.returncode != 0 and "no figures" in done.stdout


def test_samples_run_on_when_signoff_reports_a_missed_row(tools):
    # signoff sim exits 1 when a row is missed; the deck it wrote is still run, here two at a time
    text = "".join(f"{seed}:res_high:cap_high:1={150 + seed}\n" for seed in (1, 2, 3))
    done = tools("samples.sh", "dac", "tt", "3", "charge_ac", "2", values_text=text, signoff_rc=1)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "min = 151" in done.stdout and "max = 153" in done.stdout


def test_rescap_runs_on_when_signoff_reports_a_missed_row(tools):
    done = tools("rescap.sh", "dac", "low", "high", "ss_hot", values_text="1:res_low:cap_high:0=97\n",
                 signoff_rc=1)
    assert done.returncode == 0 and "charge_ac = 97" in done.stdout
