"""`timflip predict`: both models' predictions with units; bad input gives one line and exit 1."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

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
