"""timflip.equations against the paper's figure and hand calculations (architecture, section 2).

Hand figures for the reference case (Ip 70 uA, fp 200 Hz, Cp 25 nF, Rp 1 MOhm, L 390 uH):
- eq. (2), eta_F 0.7: 4.9e-9 / (4 pi^2 x 25e-9 x 200 x 0.3) = 82.7 uW; V_opt 70e-6 / (4 pi 200 25e-9 0.3) = 3.71 V.
- charge balance, eta_F 0.6: G = 2 x 200 x 25e-9 x 0.4 + 1e-6 = 5e-6 S, R_opt = 200 kOhm,
  V_opt = Ip/(pi G) = 4.456 V, P_max = Ip^2/(pi^2 G) = 99.3 uW.
- RLC: Z0 = sqrt(390e-6/25e-9) = 124.9 Ohm; exp(-pi 40.6/(2 x 124.9)) = 0.600.
- full bridge: G = 4 x 200 x 25e-9 + 1e-6 = 21e-6 S: V_opt 1.061 V, P_max 23.64 uW, R_opt 47.6 kOhm.
- Voc = 70e-6/(2 pi 200 25e-9) = 2.228 V; Cp Voc^2 fp = 24.8 uW.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from timflip import equations as eq
from timflip.spec import load



@pytest.fixture(scope="module")
def s():
    return load(Path(__file__).resolve().parents[1] / "spec" / "reference.toml")


def test_eq2_paper_point(s):
    assert eq.eq2_p_max(s.ip, s.fp, s.cp, 0.7) == pytest.approx(82.7e-6, abs=0.05e-6)
    assert eq.eq2_v_opt(s.ip, s.fp, s.cp, 0.7) == pytest.approx(3.71, abs=0.005)
    opt = eq.eq2_optimum(s.ip, s.fp, s.cp, 0.7)
    assert opt.r_opt == pytest.approx(opt.v_opt ** 2 / opt.p_max)


def test_charge_balance_hand_point(s):
    opt = eq.cb_optimum(s.ip, s.fp, s.cp, s.rp, 0.6)
    assert opt.r_opt == pytest.approx(200e3, rel=1e-9)
    assert opt.v_opt == pytest.approx(4.456, abs=0.001)
    assert opt.p_max == pytest.approx(99.3e-6, abs=0.05e-6)
    # the load that holds V_opt draws P_max: V^2/R = P
    assert opt.v_opt ** 2 / opt.r_opt == pytest.approx(opt.p_max, rel=1e-12)
    # a resistive load of R_opt settles at V_opt
    assert eq.cb_vrect_at_load(opt.r_opt, s.ip, s.fp, s.cp, s.rp, 0.6) == pytest.approx(opt.v_opt, rel=1e-12)


def test_charge_balance_twice_eq2_without_rp(s):
    rp_open = 1e30
    for eta in (0.0, 0.5, 0.7, 0.9):
        ratio = eq.cb_optimum(s.ip, s.fp, s.cp, rp_open, eta).p_max / eq.eq2_p_max(s.ip, s.fp, s.cp, eta)
        assert ratio == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("model", ["cb", "fb"])
def test_closed_form_maximum_equals_dense_grid(s, model):
    """A second calculation: the greatest P of a dense grid of P(V) sits at the closed-form V_opt,
    whichever order the grid is given in."""
    if model == "cb":
        power, opt = (lambda v: eq.cb_power(v, s.ip, s.fp, s.cp, s.rp, 0.65)), eq.cb_optimum(s.ip, s.fp, s.cp, s.rp, 0.65)
    else:
        power, opt = (lambda v: eq.fb_power(v, s.ip, s.fp, s.cp, s.rp)), eq.fb_optimum(s.ip, s.fp, s.cp, s.rp)
    for v in (np.linspace(0, 10, 100001), np.linspace(10, 0, 100001)):
        p = power(v)
        k = int(np.argmax(p))
        assert v[k] == pytest.approx(opt.v_opt, abs=2e-4)
        assert p[k] == pytest.approx(opt.p_max, rel=1e-7)


def test_full_bridge_hand_point_and_figure_of_merit(s):
    opt = eq.fb_optimum(s.ip, s.fp, s.cp, s.rp)
    assert opt.p_max == pytest.approx(23.64e-6, abs=0.01e-6)
    assert opt.v_opt == pytest.approx(1.061, abs=0.001)
    assert opt.r_opt == pytest.approx(47.62e3, abs=10)
    assert eq.figure_of_merit(s.ip, s.fp, s.cp) == pytest.approx(24.8e-6, abs=0.05e-6)
    assert eq.voc(s.ip, s.fp, s.cp) == pytest.approx(2.228, abs=0.001)
    # the full bridge is the charge-balance law with eta_F = -1 (Cp swings -V to +V)
    v = np.array([0.5, 1.0, 2.0])
    g_fb = 4 * s.fp * s.cp + 1 / s.rp
    assert eq.fb_power(v, s.ip, s.fp, s.cp, s.rp) == pytest.approx(2 * s.ip / math.pi * v - g_fb * v * v)


def test_rlc_relation_and_back(s):
    assert eq.z0(s.l, s.cp) == pytest.approx(124.9, abs=0.05)
    assert eq.flip_time(s.l, s.cp) == pytest.approx(9.81e-6, abs=0.005e-6)
    assert round(eq.eta_f_from_r_loop(40.6, s.l, s.cp), 3) == 0.600
    assert eq.r_loop_from_eta_f(0.6, s.l, s.cp) == pytest.approx(40.6, abs=0.05)
    assert eq.r_loop_from_eta_f(0.7, s.l, s.cp) == pytest.approx(28.4, abs=0.05)
    for r in (5.0, 28.4, 40.6, 100.0):
        assert eq.r_loop_from_eta_f(eq.eta_f_from_r_loop(r, s.l, s.cp), s.l, s.cp) == pytest.approx(r, rel=1e-12)
    # the damped half cycle loses a little more: zeta = 40.6/(2 x 124.9) = 0.1625
    zeta = 40.6 / (2 * eq.z0(s.l, s.cp))
    assert eq.eta_f_damped(40.6, s.l, s.cp) == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)))
    assert 0.595 < eq.eta_f_damped(40.6, s.l, s.cp) < 0.597
    with pytest.raises(eq.ModelError, match="damps"):
        eq.eta_f_damped(2 * eq.z0(s.l, s.cp), s.l, s.cp)


def test_eta_band_reference(s):
    # R_opt = 200 kOhm at eta_F 0.6 exactly; R_opt(0) = 1/(1e-5 + 1e-6) = 90.9 kOhm > 50 kOhm
    lo, hi = eq.eta_band(s.fp, s.cp, s.rp, s.r_min, s.r_max)
    assert lo == 0.0 and hi == pytest.approx(0.6, abs=1e-12)


def test_eta_band_ends_in_both_orders(s):
    """The least eta_F belongs to the low end of the range and the greatest to the high end;
    given the ends the other way round, the band is refused, not turned inside out."""
    lo, hi = eq.eta_band(s.fp, s.cp, s.rp, 100e3, 150e3)
    assert lo == pytest.approx(1 - (1e-5 - 1e-6) / 1e-5)           # 0.1
    assert hi == pytest.approx(1 - (1 / 150e3 - 1e-6) / 1e-5)      # 0.4333
    assert lo < hi
    with pytest.raises(eq.ModelError, match="below"):
        eq.eta_band(s.fp, s.cp, s.rp, 150e3, 100e3)
    with pytest.raises(eq.ModelError, match="below"):
        eq.eta_band(s.fp, s.cp, s.rp, 100e3, 100e3)


def test_eta_band_edges(s):
    # whole range under R_opt(0) = 90.9 kOhm: none; at or over Rp: none; reaching Rp: open top
    assert eq.eta_band(s.fp, s.cp, s.rp, 10e3, 90e3) is None
    assert eq.eta_band(s.fp, s.cp, s.rp, 1e6, 2e6) is None
    assert eq.eta_band(s.fp, s.cp, s.rp, 500e3, 2e6) == (pytest.approx(1 - (2e-6 - 1e-6) / 1e-5), 1.0)
    # just past R_opt(0): the band starts just above 0
    r0 = 1 / (2 * s.fp * s.cp + 1 / s.rp)
    lo, _ = eq.eta_band(s.fp, s.cp, s.rp, r0 * 1.001, 200e3)
    assert 0 < lo < 0.002


@pytest.mark.parametrize("eta", [1.0, 1.2, -0.01, float("nan"), "x"])
def test_eta_f_out_of_range_fails(s, eta):
    for call in (lambda: eq.eq2_p_max(s.ip, s.fp, s.cp, eta),
                 lambda: eq.eq2_v_opt(s.ip, s.fp, s.cp, eta),
                 lambda: eq.cb_optimum(s.ip, s.fp, s.cp, s.rp, eta),
                 lambda: eq.cb_power(1.0, s.ip, s.fp, s.cp, s.rp, eta),
                 lambda: eq.r_loop_from_eta_f(eta, s.l, s.cp)):
        with pytest.raises(eq.ModelError, match="eta_F"):
            call()


def test_eta_f_just_under_one_is_finite(s):
    assert math.isfinite(eq.eq2_p_max(s.ip, s.fp, s.cp, 0.999))
    with pytest.raises(eq.ModelError, match="eta_F 0|greater than 0"):
        eq.r_loop_from_eta_f(0.0, s.l, s.cp)


@pytest.mark.parametrize("name, kwargs", [
    ("fp", dict(fp=0.0)), ("fp", dict(fp=-200.0)), ("Ip", dict(ip=-70e-6)), ("Cp", dict(cp=0.0)),
    ("Rp", dict(rp=-1e6)), ("Ip", dict(ip=float("inf")))])
def test_bad_quantities_fail(s, name, kwargs):
    args = dict(ip=s.ip, fp=s.fp, cp=s.cp, rp=s.rp)
    args.update(kwargs)
    calls = [lambda: eq.cb_optimum(args["ip"], args["fp"], args["cp"], args["rp"], 0.6),
             lambda: eq.fb_optimum(args["ip"], args["fp"], args["cp"], args["rp"])]
    if name != "Rp":
        calls += [lambda: eq.voc(args["ip"], args["fp"], args["cp"]),
                  lambda: eq.eq2_optimum(args["ip"], args["fp"], args["cp"], 0.6)]
    for call in calls:
        with pytest.raises(eq.ModelError, match=name):
            call()


def test_bad_loop_and_vrect_fail(s):
    with pytest.raises(eq.ModelError, match="R_loop"):
        eq.eta_f_from_r_loop(-1.0, s.l, s.cp)
    with pytest.raises(eq.ModelError, match="R_loop"):
        eq.eta_f_from_r_loop(0.0, s.l, s.cp)
    with pytest.raises(eq.ModelError, match="L "):
        eq.z0(0.0, s.cp)
    with pytest.raises(eq.ModelError, match="VRECT"):
        eq.cb_power(np.array([1.0, -0.1]), s.ip, s.fp, s.cp, s.rp, 0.6)
    with pytest.raises(eq.ModelError, match="R_load"):
        eq.cb_vrect_at_load(0.0, s.ip, s.fp, s.cp, s.rp, 0.6)
