"""`timflip predict`: both models' predictions with units; bad input gives one line and exit 1."""

import argparse
import importlib
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from timflip import cli
from timflip import equations as eq
from timflip.predict import predict, si
from timflip.spec import load

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "spec" / "reference.toml"
CASES = ROOT / "tests" / "cases" / "spec"


def run(*args):
    return subprocess.run([sys.executable, "-m", "timflip.cli", "predict", *map(str, args)],
                          capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})


def test_reference_at_eta_065():
    proc = run(REFERENCE, "--eta-f", "0.65")
    assert proc.returncode == 0, proc.stderr
    out = proc.stdout
    # eq. (2): 4.9e-9/(4 pi^2 25e-9 200 0.35) = 70.92 uW at 3.183 V; charge balance:
    # G = 2 200 25e-9 0.35 + 1e-6 = 4.5e-6 S: 110.3 uW at 4.951 V, 222.2 kOhm
    assert re.search(r"eq\. \(2\).*70\.92 uW\s+3\.183 V", out)
    assert re.search(r"charge balance.*110\.3 uW\s+4\.951 V\s+222\.2 kOhm\s+outside", out)
    assert re.search(r"ideal full bridge.*23\.64 uW\s+1\.061 V\s+47\.62 kOhm", out)
    assert "Voc = Ip/(2 pi fp Cp): 2.228 V" in out
    assert "figure of merit Cp Voc^2 fp: 24.82 uW" in out
    assert "eta_F from 0.000 to 0.600" in out


def test_r_loop_gives_eta():
    proc = run(REFERENCE, "--r-loop", "40.6")
    assert proc.returncode == 0, proc.stderr
    assert "eta_F 0.600 (from R_loop 40.6 Ohm" in proc.stdout


def test_figures_at_the_reference_point():
    fig = predict(load(REFERENCE), 0.7)
    assert fig["eq2_p_max_w"] == pytest.approx(82.7e-6, abs=0.05e-6)
    assert fig["eq2_v_opt_v"] == pytest.approx(3.71, abs=0.005)
    assert fig["cb_v_at_r_max_v"] < fig["cb_v_opt_v"]  # 200 kOhm is under R_opt (250 kOhm) at 0.7


@pytest.mark.parametrize("args, words", [
    ((REFERENCE, "--eta-f", "1"), "eta_F must lie in [0, 1)"),
    ((REFERENCE, "--eta-f", "-0.1"), "eta_F must lie in [0, 1)"),
    ((REFERENCE, "--r-loop", "-3"), "R_loop"),
    ((CASES / "garbled.toml", "--eta-f", "0.6"), "not a TOML file"),
    ((CASES / "no_such_case.toml", "--eta-f", "0.6"), "no such spec file"),
    ((CASES / "zero_frequency.toml", "--eta-f", "0.6"), "source.fp"),
])
def test_bad_input_one_line(args, words):
    proc = run(*args)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert len(proc.stderr.strip().splitlines()) == 1 and words in proc.stderr, proc.stderr


def test_needs_exactly_one_of_eta_and_loop():
    assert run(REFERENCE).returncode == 2
    assert run(REFERENCE, "--eta-f", "0.6", "--r-loop", "40").returncode == 2


@pytest.mark.parametrize("x, unit, text", [(82.7e-6, "W", "82.7 uW"), (200e3, "Ohm", "200 kOhm"),
                                          (9.81e-6, "s", "9.81 us"), (3.71, "V", "3.71 V"),
                                          (1e6, "Ohm", "1 MOhm"), (2e-12, "F", "2 pF")])
def test_si(x, unit, text):
    assert si(x, unit) == text


# ---- one chosen load --------------------------------------------------------------------------

def test_load_against_hand():
    # charge balance at eta_F 0.65: G = 2 fp Cp (1 - eta_F) + 1/Rp = 3.5e-6 + 1e-6 = 4.5e-6 S;
    # P(V) = (2 Ip/pi) V - G V^2 = V^2/R gives V = (2 Ip/pi) / (G + 1/R)
    # = 44.563e-6 / (4.5e-6 + 8.3333e-6) = 3.4725 V at 120 kOhm, and P = V^2/R = 100.49 uW
    v_hand = (2 * 70e-6 / math.pi) / (4.5e-6 + 1 / 120e3)
    p_hand = v_hand ** 2 / 120e3
    for load_text in ("120 kOhm", "120e3"):
        print(f"--load {load_text}: charge balance against {v_hand:.4f} V, {p_hand * 1e6:.2f} uW")
        proc = run(REFERENCE, "--eta-f", "0.65", "--load", load_text)
        assert proc.returncode == 0, proc.stderr
        out = proc.stdout
        assert "at the load 120 kOhm (inside the load range 50 kOhm to 200 kOhm)" in out
        mt = re.search(r"charge balance, with Rp\s+VRECT ([\d.]+) V, power into the load VRECT\^2/R ([\d.]+) uW", out)
        assert mt, out
        assert float(mt.group(1)) == pytest.approx(v_hand, rel=1e-3)
        assert float(mt.group(2)) * 1e-6 == pytest.approx(p_hand, rel=1e-3)
        assert re.search(r"ideal full bridge, with Rp\s+VRECT [\d.]+ V, power into the load", out)
        assert re.search(r"eq\. \(2\).*gives the optimum only", out)


def test_load_figures_match_the_equations():
    print("predict() at 120 kOhm against cb_vrect_at_load and fb_vrect_at_load")
    s = load(REFERENCE)
    fig = predict(s, 0.65, 120e3)
    for key, v in (("cb", eq.cb_vrect_at_load(120e3, s.ip, s.fp, s.cp, s.rp, 0.65)),
                   ("fb", eq.fb_vrect_at_load(120e3, s.ip, s.fp, s.cp, s.rp))):
        assert fig[f"{key}_v_at_load_v"] == pytest.approx(v, rel=1e-12)
        assert fig[f"{key}_p_at_load_w"] == pytest.approx(v * v / 120e3, rel=1e-12)


def test_load_outside_the_range_is_said():
    print("--load 300 kOhm lies outside 50 to 200 kOhm and is still predicted")
    proc = run(REFERENCE, "--eta-f", "0.65", "--load", "300 kOhm")
    assert proc.returncode == 0, proc.stderr
    assert "at the load 300 kOhm (outside the load range" in proc.stdout


@pytest.mark.parametrize("text", ["12o kOhm", "120 kV", "-5", "0 Ohm", "nan", "kOhm"])
def test_bad_load_one_line(text):
    print(f"--load {text!r} fails with one line and exit 1")
    proc = run(REFERENCE, "--eta-f", "0.65", "--load", text)
    assert proc.returncode == 1 and proc.stdout == ""
    assert len(proc.stderr.strip().splitlines()) == 1 and "--load" in proc.stderr, proc.stderr


def test_implausible_spec_one_line():
    print("a spec with Rp written 1 mOhm fails with one line and the hint, not a prediction")
    proc = run(CASES / "rp_milli.toml", "--eta-f", "0.65")
    assert proc.returncode == 1 and proc.stdout == ""
    assert len(proc.stderr.strip().splitlines()) == 1
    assert "did you mean M (mega) rather than m (milli)?" in proc.stderr


# ---- help of every command --------------------------------------------------------------------

@pytest.mark.parametrize("module", ["predict", "sizer", "gmid", "source", "schematic", "layout", "cmpchar",
                                    "converge", "netcap", "spec"])
def test_every_option_has_help(module, monkeypatch):
    print(f"timflip.{module}: every argument has help text")
    parsers, missing = [], []

    def grab(parser, *args, **kwargs):
        parsers.append(parser.prog)
        missing.extend(a.dest for a in parser._actions if not a.help)
        raise SystemExit(0)

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", grab)
    with pytest.raises(SystemExit):
        importlib.import_module(f"timflip.{module}").main([])
    assert parsers and missing == [], missing


def test_cli_usage_lists_the_commands():
    print("timflip -h lists every command, one line each")
    proc = subprocess.run([sys.executable, "-m", "timflip.cli", "-h"], capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})
    assert proc.returncode == 0
    for name in cli.COMMANDS:
        assert len([ln for ln in proc.stdout.splitlines() if ln.startswith(f"  timflip {name} ")]) == 1, name
