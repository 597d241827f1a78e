"""Pin-B damper: hand figures against ngspice and by hand."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from timflip.damper import DamperError, main, ring
from timflip.source import spice_value
from timflip.spec import load

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "reference.toml"

DECK = """* release ring of pin B on ideal elements (tests/test_damper.py)
l1 b x {l} ic={i}
rl x 0 {r_l}
cpin b 0 {c_pin}
rd b d {r_d}
cd d 0 {c_d}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
tran 0.1n 3u 0 0.1n uic
wrdata ring.txt v(b)
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def spec():
    return load(SPEC)


def ngspice_ring(spec, r_d, c_d, current, folder):
    """Times, v(b), its largest magnitude and the last time it is 1 mV or more, from an ngspice run in folder."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH: this test cannot run, so it fails"
    values = {"l": spec.l, "i": current, "r_l": spec.r_l, "c_pin": spec.c_pin, "r_d": r_d, "c_d": c_d}
    (folder / "ring.sp").write_text(DECK.format(**{k: spice_value(v) for k, v in values.items()}))
    proc = subprocess.run([ngspice, "-b", "ring.sp"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    assert proc.returncode == 0 and (folder / "ring.txt").is_file(), proc.stdout[-2000:] + proc.stderr[-2000:]
    time, b = np.loadtxt(folder / "ring.txt", unpack=True)
    outside = np.nonzero(np.abs(b) >= 1e-3)[0]
    assert outside.size and outside[-1] + 1 < time.size, "the run does not settle within 3 us"

    # Interpolate the last crossing of the 1 mV band
    k = outside[-1]
    a0, a1 = abs(b[k]), abs(b[k + 1])
    settle = time[k] + (a0 - 1e-3) / (a0 - a1) * (time[k + 1] - time[k])
    return time, b, float(np.max(np.abs(b))), float(settle)


def test_hand_figures_match_ngspice(spec, tmp_path):
    # Compare the design point with a second simulation
    hand = ring(spec.l, spec.r_l, spec.c_pin, 6e-6, 14e3, 4e-12)
    time, b, peak, settle = ngspice_ring(spec, 14e3, 4e-12, 6e-6, tmp_path)
    print(f"damper: 14 kOhm, 4 pF, 6 uA: peak {hand.peak * 1e3:.2f} mV by hand, {peak * 1e3:.2f} mV in ngspice; "
          f"settled {hand.settle * 1e6:.3f} us by hand, {settle * 1e6:.3f} us in ngspice")
    assert hand.peak == pytest.approx(peak, rel=0.02)
    assert hand.settle == pytest.approx(settle, rel=0.03)
    assert hand.settle < 1e-6
    assert np.max(np.abs(hand.at(time) - b)) < 0.02 * peak


def test_bare_ring_by_hand(spec):
    # Check L and C_pin alone against I Z0 and the decay 2L/R_L
    current = 6e-6
    bare = ring(spec.l, spec.r_l, spec.c_pin, current)
    z0 = math.sqrt(spec.l / spec.c_pin)
    decay = 2 * spec.l / spec.r_l
    period = 2 * math.pi * math.sqrt(spec.l * spec.c_pin)
    print(f"damper: bare ring {bare.peak * 1e3:.2f} mV against I Z0 {current * z0 * 1e3:.2f} mV, "
          f"settled {bare.settle * 1e6:.1f} us against {decay * math.log(current * z0 / 1e-3) * 1e6:.1f} us")
    assert bare.peak == pytest.approx(current * z0, rel=0.005)
    assert bare.peak == pytest.approx(0.0838, abs=0.0005)
    assert decay == pytest.approx(156e-6, rel=0.001)
    assert abs(bare.settle - decay * math.log(current * z0 / 1e-3)) < period


def test_waveform_starts_at_baseline_and_falls(spec):
    # Check that the release current drains B first
    hand = ring(spec.l, spec.r_l, spec.c_pin, 6e-6, 14e3, 4e-12)
    start, soon = hand.at([0.0, 10e-9])
    assert abs(start) < 1e-12 and soon < 0


@pytest.mark.parametrize("args", [["--r=-14k"], ["--r", "0"], ["--c=-4p"], ["--c", "0"],
                                  ["--i=-6u"], ["--i", "0"], ["--r", "fourteen"]])
def test_bad_values_fail_with_one_line(args, capsys):
    assert main([str(SPEC), *args]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    print(f"damper: {' '.join(args)} -> {err}")
    assert len(err) == 1 and err[0].startswith("timflip.damper: ")


def test_missing_spec_fails_with_one_line(tmp_path, capsys):
    assert main([str(tmp_path / "nosuch.toml")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "no such spec file" in err[0]


def test_half_damper_refused(spec):
    with pytest.raises(DamperError, match="both R and C"):
        ring(spec.l, spec.r_l, spec.c_pin, 6e-6, 14e3, None)


def test_cli_prints_the_table(capsys):
    assert main([str(SPEC)]) == 0
    out = capsys.readouterr().out
    assert "Z0 14.0 kOhm" in out and "I Z0 83.8 mV" in out and "decay 2L/R_L 156 us" in out
    assert "damper 14 kOhm, 4 pF" in out
