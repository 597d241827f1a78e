"""What the models predict for one source case and one flip efficiency (or loop resistance).

    timflip predict spec/reference.toml --eta-f 0.65
    timflip predict spec/reference.toml --r-loop 40.6      eta_F from the loop by the RLC relation
    timflip predict spec/reference.toml --eta-f 0.65 --load "120 kOhm"

Prints, with units: the source's open-circuit amplitude and flip loop; eq. (2) of the reference
paper, the charge-balance model and the ideal full bridge (maximum, VRECT there, the load that
holds it, VRECT at both ends of the load range); the figure of merit; the band of eta_F that puts
the charge-balance optimum inside the load range. With --load, VRECT and the power into that load
by the charge-balance model and the ideal full bridge (eq. (2) gives its optimum only). A bad spec
or argument gives one line and exit 1.
"""

from __future__ import annotations

import argparse
import math
import sys

from timflip import equations as eq
from timflip.spec import Spec, SpecError, load, parse_value

_PREFIX = ((1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"))


def si(x: float, unit: str, digits: int = 4) -> str:
    """7.3e-05, 'W' -> '73 uW' (digits significant figures)."""
    if x == 0 or not math.isfinite(x):
        return f"{x:g} {unit}"
    for scale, prefix in _PREFIX:
        if abs(x) >= scale * (1 - 1e-12):
            return f"{x / scale:.{digits}g} {prefix}{unit}"
    return f"{x:.{digits}g} {unit}"


def parse_load(text: str) -> float:
    """'120 kOhm' or a bare number of Ohm -> Ohm; ValueError with a short reason otherwise."""
    try:
        value = float(text)
    except ValueError:
        return parse_value(text, "Ohm")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"\"{text}\" must be a finite resistance greater than zero")
    return value


def predict(spec: Spec, eta_f: float, r_load: float | None = None) -> dict:
    """Every model's figures at eta_F, in SI units, as a flat dict of named figures; with r_load,
    also VRECT and the power into that load for the models that give them."""
    s = spec
    out = {"eta_f": eta_f, "voc_v": eq.voc(s.ip, s.fp, s.cp), "z0_ohm": eq.z0(s.l, s.cp),
           "flip_time_s": eq.flip_time(s.l, s.cp), "fom_w": eq.figure_of_merit(s.ip, s.fp, s.cp)}
    out["r_loop_max_ohm"] = eq.r_loop_from_eta_f(eta_f, s.l, s.cp) if eta_f > 0 else math.inf
    models = {"eq2": eq.eq2_optimum(s.ip, s.fp, s.cp, eta_f),
              "cb": eq.cb_optimum(s.ip, s.fp, s.cp, s.rp, eta_f),
              "fb": eq.fb_optimum(s.ip, s.fp, s.cp, s.rp)}
    for key, opt in models.items():
        out[f"{key}_p_max_w"], out[f"{key}_v_opt_v"], out[f"{key}_r_opt_ohm"] = opt.p_max, opt.v_opt, opt.r_opt
    for end, r in (("r_min", s.r_min), ("r_max", s.r_max)):
        out[f"cb_v_at_{end}_v"] = eq.cb_vrect_at_load(r, s.ip, s.fp, s.cp, s.rp, eta_f)
        out[f"fb_v_at_{end}_v"] = eq.fb_vrect_at_load(r, s.ip, s.fp, s.cp, s.rp)
    out["cb_band"] = eq.eta_band(s.fp, s.cp, s.rp, s.r_min, s.r_max)

    # one chosen load
    if r_load is not None:
        out["r_load_ohm"] = r_load
        for key, v in (("cb", eq.cb_vrect_at_load(r_load, s.ip, s.fp, s.cp, s.rp, eta_f)),
                       ("fb", eq.fb_vrect_at_load(r_load, s.ip, s.fp, s.cp, s.rp))):
            out[f"{key}_v_at_load_v"], out[f"{key}_p_at_load_w"] = v, v * v / r_load
    return out


def report(spec: Spec, fig: dict, how: str) -> str:
    s = spec
    inside = lambda r: "inside" if s.r_min < r < s.r_max else "outside"  # noqa: E731
    rng = f"{si(s.r_min, 'Ohm')} to {si(s.r_max, 'Ohm')}"
    lines = [
        f"timflip predict: {s.path} ({s.title}); eta_F {fig['eta_f']:.3f} {how}",
        f"source: Ip {si(s.ip, 'A')} at {si(s.fp, 'Hz')}, Cp {si(s.cp, 'F')}, Rp {si(s.rp, 'Ohm')}; "
        f"L {si(s.l, 'H')} with R_L {si(s.r_l, 'Ohm')}; C_pin {si(s.c_pin, 'F')}; load {rng}",
        f"open-circuit amplitude Voc = Ip/(2 pi fp Cp): {si(fig['voc_v'], 'V')}",
        f"flip loop: Z0 {si(fig['z0_ohm'], 'Ohm')}, half period {si(fig['flip_time_s'], 's')}; "
        + (f"eta_F {fig['eta_f']:.3f} needs R_loop <= {si(fig['r_loop_max_ohm'], 'Ohm')} "
           f"(R_L alone is {si(s.r_l, 'Ohm')})" if fig["eta_f"] > 0 else "eta_F 0: any loop"),
        "",
        f"{'model':34s} {'P_max':>9s} {'V_opt':>8s} {'R_opt':>10s}  {'R_opt in load range':20s}"
        f" {'VRECT at r_min':>14s} {'at r_max':>9s}",
    ]
    rows = (("eq. (2) as printed (R_opt = V^2/P)", "eq2"),
            ("charge balance, with Rp", "cb"),
            ("ideal full bridge, with Rp", "fb"))
    for label, key in rows:
        r = fig[f"{key}_r_opt_ohm"]
        ends = (f"{si(fig[f'{key}_v_at_r_min_v'], 'V'):>14s} {si(fig[f'{key}_v_at_r_max_v'], 'V'):>9s}"
                if key != "eq2" else f"{'-':>14s} {'-':>9s}")
        lines.append(f"{label:34s} {si(fig[f'{key}_p_max_w'], 'W'):>9s} {si(fig[f'{key}_v_opt_v'], 'V'):>8s} "
                     f"{si(r, 'Ohm'):>10s}  {inside(r):20s} {ends}")
    cb, fb = fig["cb_p_max_w"], fig["fb_p_max_w"]
    lines += [
        "",
        f"figure of merit Cp Voc^2 fp: {si(fig['fom_w'], 'W')}; charge balance over the ideal full bridge: "
        f"{cb / fb:.2f}; eq. (2) over it: {fig['eq2_p_max_w'] / fb:.2f}",
    ]
    band = fig["cb_band"]
    if band is None:
        lines.append(f"charge balance: no eta_F in [0, 1) puts R_opt in {rng}")
    else:
        hi = "1 (never reached)" if band[1] >= 1 else f"{band[1]:.3f}"
        lines.append(f"charge balance: R_opt lies in {rng} for eta_F from {band[0]:.3f} to {hi}")

    # one chosen load
    if "r_load_ohm" in fig:
        r = fig["r_load_ohm"]
        where = "inside" if s.r_min <= r <= s.r_max else "outside"
        lines += ["", f"at the load {si(r, 'Ohm')} ({where} the load range {rng}):"]
        for label, key in (*rows[1:], rows[0]):
            if key == "eq2":
                lines.append(f"  {label:34s} gives the optimum only, not VRECT at a given load")
            else:
                lines.append(f"  {label:34s} VRECT {si(fig[f'{key}_v_at_load_v'], 'V')}, "
                             f"power into the load VRECT^2/R {si(fig[f'{key}_p_at_load_w'], 'W')}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="timflip predict", description=__doc__.splitlines()[0])
    ap.add_argument("spec", help="source case, e.g. spec/reference.toml")
    how = ap.add_mutually_exclusive_group(required=True)
    how.add_argument("--eta-f", type=float, help="flip efficiency, 0 <= eta_F < 1")
    how.add_argument("--r-loop", type=float, help="flip loop resistance in Ohm (RLC relation gives eta_F)")
    ap.add_argument("--load", metavar="R", help='also VRECT and power at this load, e.g. "120 kOhm" or 120e3 (Ohm)')
    args = ap.parse_args(argv)
    try:
        r_load = None if args.load is None else parse_load(args.load)
    except ValueError as err:
        print(f"timflip predict: --load: {err}", file=sys.stderr)
        return 1
    try:
        spec = load(args.spec)
        if args.r_loop is not None:
            eta_f = eq.eta_f_from_r_loop(args.r_loop, spec.l, spec.cp)
            how_text = f"(from R_loop {args.r_loop:g} Ohm by exp(-pi R_loop/(2 Z0)))"
        else:
            eta_f, how_text = eq.check_eta_f(args.eta_f), "(given)"
        fig = predict(spec, eta_f, r_load)
    except (SpecError, eq.ModelError) as err:
        print(f"timflip predict: {err}", file=sys.stderr)
        return 1
    print(report(spec, fig, how_text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
