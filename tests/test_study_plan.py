"""timflip.study's plan: switch resistance for a target eta_F, and the start VRECT of a resistive
run read off the held sweep (no model), with misfired points left out; timflip.study_report's
misfire flag."""

from pathlib import Path

import pytest

from timflip import equations as eq
from timflip import study
from timflip.spec import load
from timflip.study_report import Sweep, flag_misfires
from timflip.sweep import SweepError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def spec():
    return load(ROOT / "spec" / "reference.toml")


def held(spec, eta, dips=()):
    runs = []
    for v in study.V_FLIP:
        p = float(eq.cb_power(v, spec.ip, spec.fp, spec.cp, spec.rp, eta))
        if v in dips:
            p = 1.3e-6
        r = study.flip_run(spec, "held", eta, 3, vk=v)
        r.status, r.figures = "ok", {"p_uw": p * 1e6}
        runs.append(r)
    return runs


def test_switch_resistance_hand_point(spec):
    # eta_F 0.6: R_loop = 2 x 124.9 x ln(1/0.6) / pi = 40.62 Ohm; less 5 Ohm, halved: 17.81 Ohm
    assert study.switch_resistance(spec, 0.6) == pytest.approx(17.81, abs=0.01)
    with pytest.raises(ValueError):
        study.switch_resistance(spec, 0.99)      # needs a loop under R_L alone


@pytest.mark.parametrize("rload", [60e3, 160e3, 300e3])
def test_start_voltage_follows_the_held_curve(spec, rload):
    runs = held(spec, 0.7)
    v = study.start_voltage(runs, "flip", 0.7, rload)
    assert v == pytest.approx(eq.cb_vrect_at_load(rload, spec.ip, spec.fp, spec.cp, spec.rp, 0.7), rel=0.01)
    assert study.start_voltage(list(reversed(runs)), "flip", 0.7, rload) == v


def test_start_voltage_skips_misfired_low_points(spec):
    runs = held(spec, 0.8, dips=(0.5, 1.0, 1.5))
    # the dipped points would map 200 kOhm to about 0.5 V; the curve around the maximum maps it to 5.6 V
    v = study.start_voltage(runs, "flip", 0.8, 200e3)
    assert v == pytest.approx(eq.cb_vrect_at_load(200e3, spec.ip, spec.fp, spec.cp, spec.rp, 0.8), rel=0.01)
    with pytest.raises(SweepError, match="outside"):
        study.start_voltage(runs, "flip", 0.8, 50e3)    # below the lowest good point's load


def test_start_voltage_needs_points(spec):
    with pytest.raises(SweepError):
        study.start_voltage([], "flip", 0.6, 100e3)


def test_flag_misfires():
    def sweep(ps):
        return Sweep(label="t", eta_target=None,
                     points=[{"v": 0.5 * (k + 1), "p": p} for k, p in enumerate(ps)])
    good = sweep([20.0, 38.6, 53.4, 65.4, 74.4, 80.5])          # concave through 0: none flagged
    flag_misfires(good)
    assert not any(d["misfired"] for d in good.points)
    bad = sweep([1.5, 1.2, 1.4, 77.0, 93.0, 107.0])
    flag_misfires(bad)
    assert [d["misfired"] for d in bad.points] == [True, True, True, False, False, False]
    # margin 2 %: P/V at 0.5 V against 40 uW/1 V = 40 uW/V at 1.0 V; 19.5 uW/0.5 V is 2.5 % under it
    for p0, flagged in ((19.5, True), (19.7, False)):
        case = sweep([p0, 40.0, 55.0])
        flag_misfires(case)
        assert [d["misfired"] for d in case.points] == [flagged, False, False]
