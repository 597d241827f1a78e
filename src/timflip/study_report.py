"""Post-processing of the model study (timflip.study): the analysis of its runs, the report
doc/model-study.md, the table doc/model-study/points.csv and the plots doc/model-study/*.png.

analyse() works on the runs alone and is what the tests exercise; write() renders it.
Tolerances (stated before the runs): a model holds when its maximum power and its VRECT there
are each within 5 % of the held sweep's fitted maximum at every eta_F; the resistive sweep agrees
with the held sweep when every settled point's power is within 2 % of the held sweep's at the
same VRECT; the full bridge's maximum agrees with the hand figure within 5 %.
"""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from timflip import equations as eq
from timflip.spec import Spec
from timflip.sweep import Peak, SweepError, interior, load_of, peak

TOL_MODEL = 0.05
TOL_LOAD = 0.02
TOL_FB = 0.05
SETTLE = 0.01
RING_V = (3.0, 4.0, 5.0)


@dataclass
class Sweep:
    """One held or resistive sweep of one circuit at one target eta_F (None for the bridge)."""
    label: str
    eta_target: float | None
    points: list[dict] = field(default_factory=list)   # v, p (W), r (Ohm or None), run, ...
    peak: Peak | None = None
    r_opt: float | None = None
    interior: int = 0
    eta_meas: float | None = None
    note: str = ""


def settled_cycle(cycles: list[dict], limit: float = SETTLE) -> int | None:
    """The first cycle from which every later cycle's |change of store energy| is at most limit
    times the load's energy in that cycle; None when the last cycle is not."""
    first = None
    for row in cycles:
        e_load = row["e_in_nj"] - row["de_store_nj"]
        ok = e_load > 0 and abs(row["de_store_nj"]) <= limit * e_load
        if ok and first is None:
            first = int(row["cycle"])
        elif not ok:
            first = None
    return first


def held_sweep(runs, deck: str, eta: float | None, r_lo: float, r_hi: float) -> Sweep:
    sw = Sweep(label=f"{deck} held" + (f", eta_F {eta:.2f}" if eta is not None else ""), eta_target=eta)
    for r in runs:
        if r.deck != deck or r.group != "held" or r.eta_target != eta or r.status != "ok":
            continue
        p = r.figures["p_uw"] * 1e-6
        sw.points.append({"v": r.vk, "p": p, "r": load_of(r.vk, p) if p > 0 else None, "run": r.name,
                          "eta_f": r.figures.get("eta_f"), "n_state": r.figures.get("n_state"),
                          "fig": r.figures})
    sw.points.sort(key=lambda d: d["v"])
    flag_misfires(sw)
    _fit(sw, r_lo, r_hi)
    return sw


def flag_misfires(sw: Sweep, margin: float = 0.02) -> None:
    """Mark held points that lie under the curve. P(V) of a rectifier is concave with P(0) = 0, so
    P/V cannot rise with VRECT; a point whose P/V is more than margin under that of a point at a
    higher VRECT delivered less than the circuit can (its control misfired). No model is used."""
    best = -math.inf
    for d in reversed(sw.points):
        ratio = d["p"] / d["v"]
        d["misfired"] = ratio < best * (1 - margin)
        best = max(best, ratio)


def load_sweep(runs, deck: str, eta: float | None, r_lo: float, r_hi: float) -> Sweep:
    sw = Sweep(label=f"{deck} resistive" + (f", eta_F {eta:.2f}" if eta is not None else ""), eta_target=eta)
    for r in runs:
        if r.deck != deck or r.group != "load" or r.eta_target != eta or r.status != "ok":
            continue
        sw.points.append({"v": r.figures["vrect_v"], "p": r.figures["p_uw"] * 1e-6, "r": r.rload,
                          "run": r.name, "settled": settled_cycle(r.cycles), "eta_f": r.figures.get("eta_f"),
                          "n_state": r.figures.get("n_state"), "fig": r.figures})
    sw.points.sort(key=lambda d: d["v"])
    _fit(sw, r_lo, r_hi)
    return sw


def _fit(sw: Sweep, r_lo: float, r_hi: float) -> None:
    pts = [d for d in sw.points if not d.get("misfired")]
    if len(pts) < 3:
        sw.note = f"{len(pts)} good points: no maximum"
        return
    try:
        sw.peak = peak([d["v"] for d in pts], [d["p"] for d in pts])
        sw.r_opt = load_of(sw.peak.x, sw.peak.y)
    except SweepError as err:
        sw.note = str(err)
        sw.peak = None
        return
    sw.interior = interior(sw.r_opt, r_lo, r_hi, sw.peak.edge)
    if sw.peak.edge:
        sw.note = "largest power at an end of the sampled range"
    near = min(pts, key=lambda d: abs(d["v"] - sw.peak.x))
    sw.eta_meas = near.get("eta_f")


def held_power_at(sw: Sweep, v: float) -> float:
    """The held sweep's power at VRECT v: a parabola through the three held points nearest v
    (misfired points left out)."""
    pts = sorted((d for d in sw.points if not d.get("misfired")), key=lambda d: abs(d["v"] - v))[:3]
    if len(pts) < 3 or not min(d["v"] for d in pts) <= v <= max(d["v"] for d in pts):
        raise SweepError(f"VRECT {v:g} V is not inside three held points")
    coef = np.polyfit([d["v"] for d in pts], [d["p"] for d in pts], 2)
    return float(np.polyval(coef, v))


def crossing(xs, ys, level: float) -> float | None:
    """The first x where the piecewise-linear y(x), points sorted by x, reaches level; None if never."""
    pts = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if (y0 - level) * (y1 - level) <= 0 and y0 != y1:
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    return None


def ring_theory(spec: Spec, eta: float, r_sw: float) -> float:
    """Time after a flip's end during which the L-C_pin ring alone carries pin B past the opposite
    rail, for a release at zero current: eta V e^(-t/tau) > (1 - eta) V with tau = 2 L / (R_L + r_sw)
    (the ring's loop holds L, R_L, C_pin and the switch that is on). 0 for eta <= 0.5."""
    if eta <= 0.5:
        return 0.0
    tau = 2 * spec.l / (spec.r_l + r_sw)
    return tau * math.log(eta / (1 - eta))


def analyse(spec: Spec, runs) -> dict:
    """Every answer of the study, from the runs alone."""
    from timflip.study import BLANK_ETAS, BLANK_V, BLANKS, ETAS_HELD, ETAS_LOAD, switch_resistance
    s = spec
    out = {"failed": [r for r in runs if r.status != "ok"], "held": {}, "load": {}, "models": {}, "misses": []}
    for e in ETAS_HELD:
        sw = held_sweep(runs, "flip", e, s.r_min, s.r_max)
        out["held"][e] = sw
        if sw.peak is None or sw.eta_meas is None:
            out["misses"].append(f"held sweep at eta_F {e:.2f}: no fitted maximum or eta_F ({sw.note})")
            continue
        cb = eq.cb_optimum(s.ip, s.fp, s.cp, s.rp, sw.eta_meas)
        e2 = eq.eq2_optimum(s.ip, s.fp, s.cp, sw.eta_meas)
        err = {}
        for key, m in (("cb", cb), ("eq2", e2)):
            err[key] = {"p": sw.peak.y / m.p_max - 1, "v": sw.peak.x / m.v_opt - 1, "r": sw.r_opt / m.r_opt - 1,
                        "model": m}
        good = [d for d in sw.points if d["p"] > 0 and d["n_state"] == 2 and not d["misfired"]]
        rms = math.sqrt(sum(((d["p"] - float(eq.cb_power(d["v"], s.ip, s.fp, s.cp, s.rp, sw.eta_meas))) / sw.peak.y) ** 2
                            for d in good) / len(good)) if good else float("nan")
        err["cb"]["rms"] = rms
        out["models"][e] = err
    for key, name in (("cb", "charge-balance model"), ("eq2", "eq. (2)")):
        bad = [(e, m[key]) for e, m in out["models"].items()
               if abs(m[key]["p"]) > TOL_MODEL or abs(m[key]["v"]) > TOL_MODEL]
        out[f"{key}_holds"] = bool(out["models"]) and not bad
        out[f"{key}_bad"] = bad
    for e, m in out["models"].items():
        if abs(m["cb"]["p"]) > TOL_MODEL or abs(m["cb"]["v"]) > TOL_MODEL:
            out["misses"].append(f"charge-balance model past 5 % at eta_F {e:.2f}: P_max {m['cb']['p']:+.1%}, "
                                 f"V_opt {m['cb']['v']:+.1%}")

    # b. the band of eta_F with the maximum strictly inside the load range
    pairs = [(sw.eta_meas, sw.r_opt) for sw in out["held"].values() if sw.peak is not None and sw.eta_meas is not None]
    out["band_pairs"] = sorted(pairs)
    out["band_hi"] = crossing([p[0] for p in pairs], [p[1] for p in pairs], s.r_max)
    out["band_lo"] = crossing([p[0] for p in pairs], [p[1] for p in pairs], s.r_min)
    out["band_cb"] = eq.eta_band(s.fp, s.cp, s.rp, s.r_min, s.r_max)

    # c. the ring after each flip, and the blanking the control needs
    ring = []
    for e in ETAS_HELD:
        rsw = switch_resistance(s, e)
        for v in RING_V:
            run = next((r for r in runs if r.deck == "flip" and r.group == "held" and r.eta_target == e
                        and r.vk == v and r.status == "ok"), None)
            if run is None:
                continue
            f = run.figures
            ring.append({"eta": e, "v": v, "run": run.name, "over": f.get("ring_np_over_v"),
                         "over_us": f.get("ring_np_us", 0.0 if f.get("ring_np_over_v", 1) <= 0 else None),
                         "under": f.get("ring_pn_under_v"),
                         "under_us": f.get("ring_pn_us", 0.0 if f.get("ring_pn_under_v", 1) <= 0 else None),
                         "theory_us": ring_theory(s, e, rsw) * 1e6, "tau_us": 2 * s.l / (s.r_l + rsw) * 1e6,
                         "n_state": f.get("n_state")})
    out["ring"] = ring
    blank = {}
    for r in runs:
        if r.group == "blank":
            blank[(r.eta_target, r.tblank)] = (r.figures.get("n_state") if r.status == "ok" else None, r.name)
    out["blank"] = blank
    ok_blanks = [b for b in BLANKS if all(blank.get((e, b), (None,))[0] == 2 for e in BLANK_ETAS)]
    out["blank_needed"] = min(ok_blanks) if ok_blanks else None
    out["blank_etas"], out["blank_v"], out["blanks"] = BLANK_ETAS, BLANK_V, BLANKS

    # d. the resistive sweep against the held one
    for e in ETAS_LOAD:
        sw = load_sweep(runs, "flip", e, s.r_min, s.r_max)
        out["load"][e] = sw
        held = out["held"].get(e)
        for d in sw.points:
            try:
                d["p_held"] = held_power_at(held, d["v"])
                d["dev"] = d["p"] / d["p_held"] - 1
            except (SweepError, AttributeError):
                d["p_held"] = d["dev"] = None
            if d["settled"] is None:
                out["misses"].append(f"resistive run {d['run']} not settled in its cycles")
            elif d["dev"] is not None and abs(d["dev"]) > TOL_LOAD:
                out["misses"].append(f"resistive run {d['run']}: {d['dev']:+.1%} against the held sweep")

    # e. the full bridge
    out["fb_held"] = held_sweep(runs, "fb", None, 1.0, 1e12)
    out["fb_load"] = load_sweep(runs, "fb", None, 1.0, 1e12)
    for d in out["fb_load"].points:
        try:
            d["p_held"] = held_power_at(out["fb_held"], d["v"])
            d["dev"] = d["p"] / d["p_held"] - 1
        except SweepError:
            d["p_held"] = d["dev"] = None
    out["fb_model"] = eq.fb_optimum(s.ip, s.fp, s.cp, s.rp)
    fbh = out["fb_held"]
    if fbh.peak is None:
        out["misses"].append(f"full bridge: no fitted maximum ({fbh.note})")
    elif abs(fbh.peak.y / out["fb_model"].p_max - 1) > TOL_FB:
        out["misses"].append(f"full bridge maximum {fbh.peak.y * 1e6:.2f} uW past 5 % of the hand figure "
                             f"{out['fb_model'].p_max * 1e6:.2f} uW")
    return out


# ---- rendering ------------------------------------------------------------------------------

def _pct(x) -> str:
    return "-" if x is None else f"{x:+.1%}"


def _f(x, fmt: str) -> str:
    return "-" if x is None else format(x, fmt)


def _plots(spec: Spec, res: dict, folder: Path) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    s = spec
    names = []

    fig, ax = plt.subplots(figsize=(7.5, 4.8))
    v = np.linspace(0, 9.5, 200)
    for k, (e, sw) in enumerate(res["held"].items()):
        col = f"C{k}"
        ax.plot([d["v"] for d in sw.points], [d["p"] * 1e6 for d in sw.points], "o", color=col, ms=4,
                label=f"ngspice, eta_F {sw.eta_meas:.3f}" if sw.eta_meas else f"ngspice, target {e}")
        if sw.eta_meas:
            ax.plot(v, eq.cb_power(v, s.ip, s.fp, s.cp, s.rp, sw.eta_meas) * 1e6, "-", color=col, lw=1)
            e2 = eq.eq2_optimum(s.ip, s.fp, s.cp, sw.eta_meas)
            ax.plot(e2.v_opt, e2.p_max * 1e6, "x", color=col, ms=8, mew=2)
    ax.set_xlabel("VRECT held (V)")
    ax.set_ylabel("power into the store (uW)")
    ax.set_ylim(0, None)
    ax.set_title("Series flip, VRECT held: ngspice (dots), charge-balance model (lines), eq. (2) maxima (x);\n"
                 "the three dots near 0 at eta_F 0.8 are misfired points (section a)", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(folder / "p_vs_vrect.png", dpi=110)
    plt.close(fig)
    names.append("p_vs_vrect.png")

    fig, ax = plt.subplots(figsize=(7.5, 4.8))
    ax.axvspan(s.r_min / 1e3, s.r_max / 1e3, color="0.9", label="load range")
    for k, (e, sw) in enumerate(res["held"].items()):
        pts = [d for d in sw.points if d["r"] is not None and d["r"] < 600e3 and not d["misfired"]]
        ax.plot([d["r"] / 1e3 for d in pts], [d["p"] * 1e6 for d in pts], "-", color=f"C{k}", lw=1,
                label=f"held, target eta_F {e}")
        if e in res["load"]:
            lp = res["load"][e].points
            ax.plot([d["r"] / 1e3 for d in lp], [d["p"] * 1e6 for d in lp], "s", color=f"C{k}", ms=5, mfc="none")
    ax.set_xlabel("load (kOhm); squares: resistive sweep, lines: held sweep as V^2/P")
    ax.set_ylabel("power (uW)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(folder / "p_vs_load.png", dpi=110)
    plt.close(fig)
    names.append("p_vs_load.png")

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.8))
    pairs = res["band_pairs"]
    eg = np.linspace(0.45, 0.85, 100)
    a1.plot(eg, [eq.cb_optimum(s.ip, s.fp, s.cp, s.rp, x).r_opt / 1e3 for x in eg], "-", label="charge-balance model")
    a1.plot([p[0] for p in pairs], [p[1] / 1e3 for p in pairs], "o", label="ngspice, held sweep fit")
    a1.axhline(s.r_max / 1e3, color="k", lw=0.8)
    a1.axhline(s.r_min / 1e3, color="k", lw=0.8)
    a1.axvline(0.6, color="r", lw=0.8, ls="--", label="requirement eta_F >= 0.6")
    a1.set_xlabel("eta_F (measured)")
    a1.set_ylabel("R_opt (kOhm)")
    a1.legend(fontsize=7)
    a1.grid(alpha=0.3)
    ring = [d for d in res["ring"] if d["v"] == 5.0]
    a2.plot([d["eta"] for d in ring], [d["over_us"] or 0 for d in ring], "o-", label="B over VRECT, ngspice")
    a2.plot([d["eta"] for d in ring], [d["under_us"] or 0 for d in ring], "s--", label="B under 0 V, ngspice")
    a2.plot([d["eta"] for d in ring], [d["theory_us"] for d in ring], "k:", label="hand: tau ln(eta/(1-eta))")
    a2.set_xlabel("target eta_F (VRECT 5.0 V)")
    a2.set_ylabel("ring past the opposite rail (us)")
    a2.legend(fontsize=7)
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(folder / "band_and_ring.png", dpi=110)
    plt.close(fig)
    names.append("band_and_ring.png")

    fig, ax = plt.subplots(figsize=(6, 3.8))
    sw = res["fb_held"]
    v = np.linspace(0, 2.5, 100)
    ax.plot([d["v"] for d in sw.points], [d["p"] * 1e6 for d in sw.points], "o", label="ngspice, VRECT held")
    ax.plot([d["v"] for d in res["fb_load"].points], [d["p"] * 1e6 for d in res["fb_load"].points], "s", mfc="none",
            label="ngspice, resistive")
    ax.plot(v, eq.fb_power(v, s.ip, s.fp, s.cp, s.rp) * 1e6, "-", label="model (2 Ip/pi) V - (4 fp Cp + 1/Rp) V^2")
    ax.set_ylim(0, None)
    ax.set_xlabel("VRECT (V)")
    ax.set_ylabel("power (uW)")
    ax.set_title("Active full bridge on ideal elements", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(folder / "full_bridge.png", dpi=110)
    plt.close(fig)
    names.append("full_bridge.png")
    return names


CSV_FIELDS = ("run", "deck", "group", "eta_target", "vk_v", "rload_ohm", "tblank_us", "status", "p_uw", "vrect_v",
              "eta_f", "n_state", "n_flip", "n_dlv", "n_on", "ring_np_over_v", "ring_np_us", "ring_pn_under_v",
              "ring_pn_us", "settled_cycle", "cpu_s")


def write_csv(runs, path: Path, command: str) -> None:
    with open(path, "w", newline="") as fh:
        fh.write(f"# written by `{command}` (timflip.study); one row a run; do not edit\n")
        w = csv.writer(fh)
        w.writerow(CSV_FIELDS)
        for r in runs:
            f = r.figures
            w.writerow([r.name, r.deck, r.group, r.eta_target, r.vk, r.rload,
                        None if r.tblank is None else round(r.tblank * 1e6, 3), r.status,
                        f.get("p_uw"), f.get("vrect_v"), f.get("eta_f"), f.get("n_state"), f.get("n_flip"),
                        f.get("n_dlv"), f.get("n_on"), f.get("ring_np_over_v"), f.get("ring_np_us"),
                        f.get("ring_pn_under_v"), f.get("ring_pn_us"),
                        settled_cycle(r.cycles) if r.group == "load" and r.status == "ok" else None,
                        round(r.cpu_s, 1)])


def write(spec: Spec, runs, skipped: list[str], meta: dict, docs: Path) -> int:
    """Write the report, the table and the plots; return the number of failed runs."""
    from timflip.study import CONTROL, C_STORE, FB_CONTROL, NCYC_HELD, NCYC_LOAD, switch_resistance
    s = spec
    res = analyse(spec, runs)
    folder = docs / "model-study"
    folder.mkdir(parents=True, exist_ok=True)
    command = meta.get("command", "python3 -m timflip.study run")
    write_csv(runs, folder / "points.csv", command)
    plots = _plots(spec, res, folder)
    cpu = sum(r.cpu_s for r in runs)
    n_ok = sum(r.status == "ok" for r in runs)
    L = []
    add = L.append
    add("# Model study on ideal elements")
    add("")
    add(f"Written by `make study` (`{command}`, then `python3 -m timflip.study report`) from the runs of "
        f"{meta.get('date', '?')}; do not edit, run it again. {len(runs)} ngspice runs ({n_ok} good), "
        f"{cpu:,.0f} CPU-s, {meta.get('wall_s', 0):,.0f} s wall with {meta.get('jobs', '?')} at once "
        f"(nproc {meta.get('nproc', '?')}). Each run lives in build/study/RUN/ (params.sp, store.sp, run.out; "
        "not committed) and is named in doc/model-study/points.csv with its figures; a figure below names "
        "its run or the sweep it comes from.")
    add("")
    add("## What was simulated")
    add("")
    add(f"- Source: the reference case of spec/reference.toml through timflip.source (Ip {s.ip * 1e6:g} uA at "
        f"{s.fp:g} Hz, Cp {s.cp * 1e9:g} nF, Rp {s.rp / 1e6:g} MOhm, L {s.l * 1e6:g} uH with R_L {s.r_l:g} Ohm, "
        f"C_pin {s.c_pin * 1e12:g} pF on each pin).")
    add("- Series flip (benches/study/flip_core.sp, flip.sp): SW1, SW2, D1, D2 ideal switches; comparators "
        "and the two-state control of architecture 3.3 in XSPICE digital primitives; dead time "
        f"{CONTROL['tdead'] * 1e9:g} ns, blanking {CONTROL['tblank'] * 1e6:g} us after each flip, a flip's end "
        f"judged from {CONTROL['tminf'] * 1e6:g} us, a delivery's from {CONTROL['tmind'] * 1e6:g} us. eta_F is set "
        "through the flip loop: each switch's on-resistance is (R_loop - R_L)/2 with R_loop from the plan's "
        "relation exp(-pi R_loop/(2 Z0)); eta_F itself is measured on every run (|V_Cp after| / |V_Cp before| "
        "each flip, the worse).")
    add("- Active full bridge (benches/study/fb_core.sp, fb.sp): four ideal switches of "
        f"{FB_CONTROL['rd']:g} Ohm, each on from its comparator's rise to its current's reversal, blanked "
        f"{FB_CONTROL['tblank'] * 1e6:g} us after it turns off.")
    add(f"- Held sweep: VRECT a source at each point of a fixed grid, {NCYC_HELD} cycles from the state just "
        "after an N -> P flip; the power of the last cycle (architecture 6: the third cycle's charge). "
        f"Resistive sweep: a {C_STORE * 1e6:g} uF store and a resistor, started at the VRECT the held sweep "
        f"found for that load (the circuit's own figure, no model), {NCYC_LOAD} cycles; settled when the "
        "store's energy changes by at most 1 % of the load's energy in a cycle and in every later one.")
    add("- Maximum: a parabola through the largest point and its two neighbours in VRECT (timflip.sweep); "
        "R_opt = V_opt^2 / P_max; interior = 1 when R_opt lies strictly inside "
        f"{s.r_min / 1e3:g} to {s.r_max / 1e3:g} kOhm and the largest point is not an end of the grid.")
    add("")
    add("| target eta_F | R_loop (Ohm) | each switch (Ohm) |")
    add("|---|---|---|")
    for e in res["held"]:
        add(f"| {e:.2f} | {eq.r_loop_from_eta_f(e, s.l, s.cp):.2f} | {switch_resistance(s, e):.2f} |")
    add("")

    add("## Decision")
    add("")
    if res["cb_holds"] and not res["eq2_holds"]:
        cbp = [m["cb"]["p"] for m in res["models"].values()]
        e2p = [1 / (1 + m["eq2"]["p"]) for m in res["models"].values()]
        e2v = [1 / (1 + m["eq2"]["v"]) for m in res["models"].values()]
        add("The series-flip circuit follows the charge-balance model (architecture 2.2), not eq. (2) of the "
            "reference paper: at every eta_F run, the model's maximum power and VRECT lie within 5 % of "
            f"ngspice's (ngspice {min(cbp):+.1%} to {max(cbp):+.1%} in power), while eq. (2) gives "
            f"{min(e2p):.0%} to {max(e2p):.0%} of ngspice's maximum power at {min(e2v):.0%} to {max(e2v):.0%} of its "
            "VRECT. **The sizer uses the charge-balance model**; eq. (2) stays as the paper's formula with its "
            "unit test.")
    else:
        add(f"No clean decision: charge-balance model within 5 % at every eta_F: {res['cb_holds']}; eq. (2): "
            f"{res['eq2_holds']}. See section a; the sizer must not be built on either until this is settled.")
    add("")

    add("## a. Which model holds")
    add("")
    add("Held sweep, each target eta_F over VRECT 0.5 to 9.0 V in 0.5 V steps (runs flip_held_eE_vV); the "
        "models are evaluated at the eta_F measured at the grid point nearest the fitted maximum.")
    add("")
    add("| target | measured eta_F | ngspice P_max | V_opt | R_opt | charge balance P_max, V_opt, R_opt | "
        "error P, V, R | shape rms | eq. (2) P_max, V_opt, R_opt | error P, V, R |")
    add("|---|---|---|---|---|---|---|---|---|---|")
    for e, sw in res["held"].items():
        m = res["models"].get(e)
        if sw.peak is None or m is None:
            add(f"| {e:.2f} | - | {sw.note} | | | | | | | |")
            continue
        cb, e2 = m["cb"], m["eq2"]
        add(f"| {e:.2f} | {sw.eta_meas:.3f} | {sw.peak.y * 1e6:.2f} uW | {sw.peak.x:.3f} V | "
            f"{sw.r_opt / 1e3:.1f} kOhm | {cb['model'].p_max * 1e6:.2f} uW, {cb['model'].v_opt:.3f} V, "
            f"{cb['model'].r_opt / 1e3:.1f} kOhm | {_pct(cb['p'])}, {_pct(cb['v'])}, {_pct(cb['r'])} | "
            f"{cb['rms']:.1%} | {e2['model'].p_max * 1e6:.2f} uW, {e2['model'].v_opt:.3f} V, "
            f"{e2['model'].r_opt / 1e3:.1f} kOhm | {_pct(e2['p'])}, {_pct(e2['v'])}, {_pct(e2['r'])} |")
    add("")
    add("Shape rms: the root mean square, over the held points with two state changes and P > 0, of "
        "(ngspice P - model P)/P_max, with the charge-balance model at the measured eta_F.")
    add("")
    mis = [(e, d) for e, sw in res["held"].items() for d in sw.points if d["misfired"]]
    if mis:
        add("Held points under the curve (P/V less than at a higher VRECT: the control misfired; left out of "
            "the fits): " + "; ".join(f"eta_F {e:.2f} at {d['v']:g} V: {d['p'] * 1e6:.2f} uW ({d['run']})"
                                     for e, d in mis) + ". The cause is the ring of the last flip, not yet decayed "
            "when the next delivery starts (section c).")
        add("")
    odd = [(e, d["v"], d["n_state"]) for e, sw in res["held"].items() for d in sw.points if d["n_state"] != 2]
    if odd:
        add("Held points whose measured cycle did not hold two state changes (the source cannot lift B to a "
            "VRECT that high, or the control misfired): " + "; ".join(f"eta_F {e:.2f} at {v:g} V: {n:g}"
                                                                     for e, v, n in odd) + ".")
        add("")
    add("![P against held VRECT](model-study/p_vs_vrect.png)")
    add("")

    add("## b. The band of eta_F with the maximum inside the load range")
    add("")
    add("| measured eta_F | R_opt (held sweep fit) | interior |")
    add("|---|---|---|")
    for e, sw in res["held"].items():
        if sw.peak is not None:
            add(f"| {_f(sw.eta_meas, '.3f')} | {sw.r_opt / 1e3:.1f} kOhm | {sw.interior} |")
    add("")
    hi, lo = res["band_hi"], res["band_lo"]
    cb_lo, cb_hi = res["band_cb"] if res["band_cb"] else (None, None)
    lo_run = min((p[0] for p in res["band_pairs"]), default=None)
    add(f"ngspice: R_opt reaches {s.r_max / 1e3:g} kOhm at eta_F {_f(hi, '.3f')} (linear between the runs on "
        f"either side); {'it passes ' + format(s.r_min / 1e3, 'g') + ' kOhm at eta_F ' + format(lo, '.3f') if lo else 'it stays above ' + format(s.r_min / 1e3, 'g') + ' kOhm down to the lowest eta_F run, ' + _f(lo_run, '.3f')}. "
        f"The charge-balance model puts the band at eta_F {_f(cb_lo, '.3f')} to {_f(cb_hi, '.3f')}.")
    add("")
    if hi is not None and hi < 0.6:
        add(f"Against the requirement eta_F >= 0.6 (row flip_eff): the band ends at {hi:.3f}, below 0.6, so no "
            "design on this source holds both the flip-efficiency row and a sweep maximum strictly inside 50 to "
            "200 kOhm: a design with eta_F >= 0.6 has its maximum at or beyond 200 kOhm, interior = 0. As "
            "architecture 2 foresaw, the interior check stays a listed miss; no limit moves.")
    elif hi is not None:
        add(f"Against the requirement eta_F >= 0.6: the two meet for eta_F from 0.600 to {hi:.3f}; a design "
            "must land its worst-corner eta_F at or over 0.6 and its best-corner eta_F under "
            f"{hi:.3f}.")
    add("")
    add("![R_opt against eta_F, and the ring after a flip](model-study/band_and_ring.png)")
    add("")

    add("## c. The ring after each flip")
    add("")
    add("When the flipping diode releases, L rings with pin B's capacitance around the new V_Cp. From the "
        "held runs: the highest B over VRECT within the blanking interval after the N -> P flip, and how long "
        "the ring alone reaches past VRECT (the last time B - V(t) crosses VRECT - V(t) at the flip's end, "
        "V(t) being the transducer's own node, which the source moves), and the same under 0 V after the "
        "P -> N flip. "
        "Hand figure: for a release at zero current B swings about eta_F VRECT with amplitude eta_F VRECT, "
        "decaying with tau = 2 L/(R_L + R_switch) (the switch that is on closes the ring's loop), so it passes "
        "the opposite rail for tau ln(eta_F/(1 - eta_F)).")
    add("")
    add("| target eta_F | VRECT | B over VRECT | for | B under 0 V | for | hand: tau, time past the rail | run |")
    add("|---|---|---|---|---|---|---|---|")
    for d in res["ring"]:
        add(f"| {d['eta']:.2f} | {d['v']:g} V | {_f(d['over'], '.3f')} V | {_f(d['over_us'], '.1f')} us | "
            f"{_f(d['under'], '.3f')} V | {_f(d['under_us'], '.1f')} us | {d['tau_us']:.0f} us, "
            f"{d['theory_us']:.1f} us | {d['run']} |")
    add("")
    add(f"Blanking runs (flip_blank_eE_v{res['blank_v']:g}_bTu): VRECT {res['blank_v']:g} V held, the blanking "
        "interval cut short; state changes in the measured cycle (2 is right):")
    add("")
    add("| target eta_F | " + " | ".join(f"{b * 1e6:g} us" for b in res["blanks"]) + " |")
    add("|---|" + "---|" * len(res["blanks"]))
    for e in res["blank_etas"]:
        cells = []
        for b in res["blanks"]:
            n = res["blank"].get((e, b), (None, ""))[0]
            cells.append("failed" if n is None else f"{n:g}")
        add(f"| {e:.2f} | " + " | ".join(cells) + " |")
    add("")
    worst = max((d["over_us"] or 0 for d in res["ring"]), default=0)
    worst = max([worst] + [d["under_us"] or 0 for d in res["ring"]])
    need = res["blank_needed"]
    mis = [(e, d) for e, sw in res["held"].items() for d in sw.points if d["misfired"]]
    if mis:
        add("At low VRECT the next delivery starts sooner after a flip, while the ring's residue still holds pin B "
            "some millivolts away from the transducer's node; when the delivering diode turns on, that step drives "
            "the L-Cp loop (Z0 = sqrt(L/Cp)) with a current larger than the source's at that moment, the current "
            "reverses within the delivery's minimum on-time, and the delivery ends at once and changes the state "
            "early. Held points lost this way: " + ", ".join(f"{d['run']}" for _, d in mis) + " (the design review page, "
            "row R1, gives the traces of one of them). The blanking after a flip must then last until the ring "
            "has decayed to well under the source's current times Z0, not only until it stops crossing the rail.")
        add("")
    add(f"The longest ring past a rail in the held runs is {worst:.1f} us; the shortest blanking run with two "
        f"state changes at every eta_F run is {_f(need and need * 1e6, 'g')} us. The control's blanking of "
        f"{CONTROL['tblank'] * 1e6:g} us (architecture 3.3, rule 2) covers both on ideal elements"
        + (", but not the low-VRECT deliveries above" if mis else "") + ". The ring on "
        "the built block also depends on the body diodes that clamp it (second review S1) and on the real "
        "switch's resistance, which sets tau; the op bench's state-change count checks it there (R1).")
    add("")

    add("## d. Held sweep against the resistive sweep")
    add("")
    add("| target eta_F | load | VRECT | P resistive | P held at that VRECT | difference | settled from cycle | run |")
    add("|---|---|---|---|---|---|---|---|")
    for e, sw in res["load"].items():
        for d in sorted(sw.points, key=lambda x: x["r"]):
            add(f"| {e:.2f} | {d['r'] / 1e3:g} kOhm | {d['v']:.3f} V | {d['p'] * 1e6:.2f} uW | "
                f"{_f(d['p_held'] and d['p_held'] * 1e6, '.2f')} uW | {_pct(d['dev'])} | "
                f"{_f(d['settled'], 'd')} | {d['run']} |")
    add("")
    devs = [abs(d["dev"]) for sw in res["load"].values() for d in sw.points if d["dev"] is not None]
    unsettled = [d["run"] for sw in res["load"].values() for d in sw.points if d["settled"] is None]
    add(f"Stated tolerance: 2 %. Largest difference: {_f(max(devs) if devs else None, '.2%')} over {len(devs)} "
        f"points; not settled: {', '.join(unsettled) if unsettled else 'none'}.")
    for e, sw in res["load"].items():
        hs = res["held"].get(e)
        if sw.peak is not None and hs is not None and hs.peak is not None:
            add(f"- eta_F target {e:.2f}: resistive maximum {sw.peak.y * 1e6:.2f} uW at {sw.peak.x:.3f} V, R_opt "
                f"{sw.r_opt / 1e3:.1f} kOhm, interior {sw.interior}{' (' + sw.note + ')' if sw.note else ''}; "
                f"held: {hs.peak.y * 1e6:.2f} uW, {hs.r_opt / 1e3:.1f} kOhm, interior {hs.interior}.")
    skipped_txt = "; ".join(skipped) if skipped else "none"
    add("")
    add(f"Resistive points not run (their load lies outside the held sweep's range): {skipped_txt}.")
    add("")
    add("![P against load](model-study/p_vs_load.png)")
    add("")

    add("## e. The active full bridge")
    add("")
    fm, fh, fl = res["fb_model"], res["fb_held"], res["fb_load"]
    if fh.peak is not None:
        add(f"Held sweep, VRECT 0.2 to 2.4 V (runs fb_held_vV): maximum {fh.peak.y * 1e6:.2f} uW at "
            f"{fh.peak.x:.3f} V, R_opt {fh.r_opt / 1e3:.1f} kOhm; hand figure (timflip.equations.fb_optimum) "
            f"{fm.p_max * 1e6:.2f} uW at {fm.v_opt:.3f} V, {fm.r_opt / 1e3:.1f} kOhm: "
            f"{_pct(fh.peak.y / fm.p_max - 1)}, {_pct(fh.peak.x / fm.v_opt - 1)}, {_pct(fh.r_opt / fm.r_opt - 1)} "
            "(stated tolerance 5 %).")
    if fl.peak is not None:
        add(f"Resistive sweep (runs fb_load_rRk): maximum {fl.peak.y * 1e6:.2f} uW at {fl.peak.x:.3f} V, R_opt "
            f"{fl.r_opt / 1e3:.1f} kOhm. Turn-ons per cycle at every held point: "
            f"{sorted({d['fig'].get('n_on') for d in fh.points})}.")
    add("")
    add("![Active full bridge](model-study/full_bridge.png)")
    add("")

    add("## Misses and failed runs")
    add("")
    for m in res["misses"]:
        add(f"- miss: {m}")
    for r in res["failed"]:
        add(f"- failed run {r.name}: {r.reason}")
    if not res["misses"] and not res["failed"]:
        add("None.")
    add("")
    add("## Not run here")
    add("")
    add("- Corners and mismatch: the study is on ideal elements at one temperature; the blocks' benches take "
        "the corners.")
    add("- Body diodes and real switch devices: the ring is unclamped here; comparator delays are under 10 ns.")
    add("- eta_F below 0.5 and above 0.8; loads beyond the held sweep's reach.")
    add("")
    (docs / "model-study.md").write_text("\n".join(L))
    print(f"report: {docs / 'model-study.md'}, {folder / 'points.csv'}, " + ", ".join(str(folder / p) for p in plots))
    return len(res["failed"])
