"""timflip.study_report's analysis on synthetic runs whose answers are known by hand.

The runs are made here from the charge-balance model itself (or from eq. (2)'s parabola), so the
analysis must find that model's maximum, band and decision exactly; no ngspice runs.
"""

import math
from pathlib import Path

import pytest

from timflip import equations as eq
from timflip import study
from timflip.spec import load
from timflip.study_report import analyse, crossing, ring_theory, settled_cycle, write

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def spec():
    return load(ROOT / "spec" / "reference.toml")


def cycles(p_uw, v, n=3, de=0.0):
    e = p_uw * 1e-6 * 5e-3 * 1e9
    return [{"cycle": k, "e_in_nj": e, "p_uw": p_uw, "vrect_v": v, "de_store_nj": de} for k in range(1, n + 1)]


def synthetic(spec, law="cb", blank_ok=30e-6):
    s, runs = spec, []
    for e in study.ETAS_HELD:
        for v in study.V_FLIP:
            g = 2 * s.fp * s.cp * (1 - e) * (1 if law == "cb" else 2) + (1 / s.rp if law == "cb" else 0)
            p = (2 * s.ip / math.pi * v - g * v * v) * 1e6
            r = study.flip_run(s, "held", e, 3, vk=v)
            r.status, r.cycles = "ok", cycles(p, v)
            r.figures = {"p_uw": p, "vrect_v": v, "eta_f": e, "n_state": 2, "n_flip": 2, "n_dlv": 2,
                         "ring_np_over_v": 0.1, "ring_np_us": 12.0, "ring_pn_under_v": 0.1, "ring_pn_us": 11.0}
            runs.append(r)
    for v in study.V_FB:
        p = float(eq.fb_power(v, s.ip, s.fp, s.cp, s.rp)) * 1e6
        r = study.fb_run(s, "held", 3, vk=v)
        r.status, r.cycles, r.figures = "ok", cycles(p, v), {"p_uw": p, "vrect_v": v, "n_on": 4}
        runs.append(r)
    for e in study.BLANK_ETAS:
        for b in study.BLANKS:
            r = study.flip_run(s, "blank", e, 3, vk=study.BLANK_V, tblank=b)
            r.status, r.figures = "ok", {"p_uw": 1.0, "n_state": 2 if b >= blank_ok else 3}
            runs.append(r)
    for e in study.ETAS_LOAD:
        for rl in (100e3, 160e3, 250e3):
            v = eq.cb_vrect_at_load(rl, s.ip, s.fp, s.cp, s.rp, e)
            p = v * v / rl * 1e6
            r = study.flip_run(s, "load", e, 8, rload=rl, vstart=v)
            r.status, r.cycles = "ok", cycles(p, v, n=8)
            r.figures = {"p_uw": p, "vrect_v": v, "eta_f": e, "n_state": 2}
            runs.append(r)
    return runs


def test_charge_balance_runs_give_its_answers(spec):
    res = analyse(spec, synthetic(spec))
    assert res["cb_holds"] and not res["eq2_holds"]
    for e, m in res["models"].items():
        assert abs(m["cb"]["p"]) < 1e-6 and abs(m["cb"]["v"]) < 1e-6 and abs(m["cb"]["r"]) < 1e-6
        assert m["eq2"]["p"] > 0.3          # eq. (2) gives under two thirds of the power here
    assert res["held"][0.6].r_opt == pytest.approx(200e3, rel=1e-6)
    assert res["band_hi"] == pytest.approx(0.6, abs=1e-6)
    assert res["held"][0.5].interior == 1 and res["held"][0.7].interior == 0
    assert res["blank_needed"] == 30e-6
    assert all(abs(d["dev"]) < 1e-6 for sw in res["load"].values() for d in sw.points)
    fb = res["fb_held"]
    assert fb.peak.y == pytest.approx(res["fb_model"].p_max, rel=1e-6)
    assert res["misses"] == [] and res["failed"] == []


def test_eq2_runs_fail_the_charge_balance_model(spec):
    res = analyse(spec, synthetic(spec, law="eq2"))
    assert res["eq2_holds"] and not res["cb_holds"]
    assert any("charge-balance model past 5 %" in m for m in res["misses"])


def test_a_failed_run_is_listed(spec):
    runs = synthetic(spec)
    runs[3].status, runs[3].reason = "failed", "ngspice exit 1"
    res = analyse(spec, runs)
    assert [r.name for r in res["failed"]] == [runs[3].name]


def test_blanking_needs_every_eta(spec):
    runs = synthetic(spec)
    for r in runs:  # one eta_F misfires at 30 us too: 100 us is then the shortest that works
        if r.group == "blank" and r.eta_target == 0.8 and r.tblank == 30e-6:
            r.figures["n_state"] = 4
    assert analyse(spec, runs)["blank_needed"] == 100e-6


def test_settled_cycle():
    rows = lambda rels: [{"cycle": k + 1, "e_in_nj": 100.0 * (1 + x), "de_store_nj": 100.0 * x}
                         for k, x in enumerate(rels)]
    assert settled_cycle(rows([0.05, 0.005, 0.02, 0.005, 0.005])) == 4
    assert settled_cycle(rows([0.005, 0.005, 0.02])) is None
    assert settled_cycle(rows([0.0101, 0.0099])) == 2                 # just past and just inside 1 %
    assert settled_cycle(rows([-0.05, -0.005])) == 2                  # a store losing energy counts alike


def test_crossing_both_orders():
    xs, ys = [0.5, 0.6, 0.7], [160e3, 210e3, 270e3]
    assert crossing(xs, ys, 200e3) == pytest.approx(0.58)
    assert crossing(xs[::-1], ys[::-1], 200e3) == pytest.approx(0.58)
    assert crossing(xs, ys, 300e3) is None


def test_ring_theory_hand_point(spec):
    # eta_F 0.8, switch 6.35 Ohm: tau = 2 x 390 uH / 11.35 Ohm = 68.7 us; x ln 4 = 95.3 us
    assert ring_theory(spec, 0.8, 6.35) == pytest.approx(2 * 390e-6 / 11.35 * math.log(4), rel=1e-9)
    assert ring_theory(spec, 0.8, 6.35) * 1e6 == pytest.approx(95.3, abs=0.1)
    assert ring_theory(spec, 0.5, 6.35) == 0.0


def test_write_renders(spec, tmp_path):
    runs = synthetic(spec)
    assert write(spec, runs, [], {"command": "test", "date": "2026-12-20"}, tmp_path) == 0
    text = (tmp_path / "model-study.md").read_text()
    assert "The sizer uses the charge-balance model" in text
    assert (tmp_path / "model-study" / "points.csv").read_text().startswith("# written by `test`")
    for png in ("p_vs_vrect.png", "p_vs_load.png", "band_and_ring.png", "full_bridge.png"):
        assert (tmp_path / "model-study" / png).stat().st_size > 1000
