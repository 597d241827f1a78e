"""Sizes of the series-flip block from its source case: comparator bias, pass segments and switches.

    timflip size spec/reference.toml [--setup spec/sizer.toml] [--map xschem/sizes.toml] [--tables build/tables]
                 [--no-write] [--out build/predict.json] [--benchmark]

Variables (architecture 5): i_cmp, the enabled comparator's current at tt, 3.7 V (uA; drawn as the
bias resistor's length); the flip and delivery segments of D1 (PMOS) and D2 (NMOS); SW1 (PMOS) and
SW2 (NMOS) (um, L from the setup).
Objective: the power into the load at the best load of the range, at tt, by the charge-balance model
(the model study's decision), with eta_F of each flip direction from the RLC relation, less the
control power: the enabled comparator's current times VRECT, the gate charge of every segment and
switch (and their drivers) times VRECT times one on-off cycle per source cycle (R2), and the delivery
segments' conduction loss.
Constraints, each at every corner and the worst one kept (its corner is reported):
  eta_f     the worse flip direction at the reference load >= row flip_eff's bound
  guard     VRECT at the top of the load range <= the guard's lowest trip point (R6)
  delay     the comparator's delay at 3.7 and 5.0 V <= row delay's bound
  iq        enabled comparator, off-state leakage of the worse control state and the rest, at 3.7 and
            5.0 V <= row iq's bound (R8)
  area      device-area estimate <= row area's bound
  release   a delivery segment's release current, |release point| / its on-resistance, <= Ip / 10
            (architecture 3.1, delivery rule)
Device figures come from the gm/ID tables; the comparator's from its measured characterisation
(timflip.cmpchar), scaled with its current (spec/sizer.toml). SLSQP from `starts` seeded starting
points; the best feasible result is rounded to the drawing grid of the mapping file (every floor or
ceiling, the best that still meets every constraint). Same inputs, same sizes.
Writes build/predict.json and the sizes into the schematics that exist; with --no-write it writes
nothing and prints the report only.
A bad spec, setup, map, table or characterisation, and a spec that no size meets, fail with one line.
"""

from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from timflip import cmpchar, gmid
from timflip import equations as eq
from timflip.spec import Spec, SpecError
from timflip.spec import load as load_spec

VARIABLES = ("i_cmp", "w_d1_flip", "w_d1_dlv", "w_d2_flip", "w_d2_dlv", "w_sw1", "w_sw2")
UNITS = {"i_cmp": "uA", **{v: "um" for v in VARIABLES[1:]}}
CONSTRAINTS = ("eta_f", "guard", "delay", "iq", "area", "release")
VDDS = (3.7, 5.0)
SETUP = Path("spec/sizer.toml")
MAP = Path("xschem/sizes.toml")
PREDICT = Path("build/predict.json")
LIMITS = Path("signoff/rectifier.limits.toml")
MARK = "written by the sizer"
TOL = 1e-9                 # a margin this far under zero still counts as met (rounding of floats)
DRIVE_MODES = ("vrect", "regulated")
GUARD_RULES = ("fixed", "window")


class SizerError(Exception):
    """Inputs that cannot be used, or a specification no size meets; the message is one line."""


# ---- inputs ---------------------------------------------------------------------------------

SETUP_KEYS = {
    (): {"seed": int, "starts": int},
    ("load",): {"r_ref_ohm": float},
    ("guard",): {"rule": str, "v_low_v": float, "trip_spread_v": float, "b_max_v": float, "swing_factor": float,
                 "late_slope_v_per_ns": float},
    ("loop",): {"r_wire_ohm": float, "l_um": float},
    ("drive",): {"overhead": float, "mode": str},
    ("iq",): {"other_ua": float},
    ("comparator",): {"char": str, "iq_exponent": float, "delay_fraction": float, "release_exponent": float,
                      "l_bias_min_um": float, "l_bias_max_um": float, "delay_sigmas": float, "preset_sigmas": float},
    ("area",): {"pitch_extra_um": float, "x0_um": float, "y0_um": float, "finger_um": float, "other_um2": float},
    ("bounds",): {"w_flip_um": list, "w_dlv_um": list, "w_sw_um": list},
}


def _read_toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizerError(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as err:
        raise SizerError(f"{path}: not a TOML file: {err}") from None


def load_setup(path: Path = SETUP) -> dict:
    """The setup as a flat dict 'table.key' -> value; every key present, none unknown, each of its type."""
    doc = _read_toml(path, "sizer setup")
    out = {}
    tables = {t[0] for t in SETUP_KEYS if t}
    for key, val in doc.items():
        if isinstance(val, dict):
            if key not in tables:
                raise SizerError(f"{path}: [{key}]: unknown table (known: {', '.join(sorted(tables))})")
            unknown = set(val) - set(SETUP_KEYS[(key,)])
            if unknown:
                raise SizerError(f"{path}: {key}.{sorted(unknown)[0]}: unknown key")
        elif key not in SETUP_KEYS[()]:
            raise SizerError(f"{path}: {key}: unknown key")
    for table, keys in SETUP_KEYS.items():
        for key, kind in keys.items():
            name = ".".join(table + (key,))
            node = doc
            for t in table:
                node = node.get(t, {})
            if key not in node:
                raise SizerError(f"{path}: {name}: missing")
            val = node[key]
            if kind is float and isinstance(val, int) and not isinstance(val, bool):
                val = float(val)
            if not isinstance(val, kind) or isinstance(val, bool):
                raise SizerError(f"{path}: {name}: must be {kind.__name__}, got {val!r}")
            if kind is list:
                if len(val) != 2 or not all(isinstance(v, (int, float)) for v in val) or not 0 < val[0] < val[1]:
                    raise SizerError(f"{path}: {name}: must be [low, high] with 0 < low < high")
                val = (float(val[0]), float(val[1]))
            elif kind is float and not (math.isfinite(val) and (val > 0 or key == "overhead" and val >= 0)):
                raise SizerError(f"{path}: {name}: must be greater than zero")
            out[name] = val
    if out["guard.rule"] not in GUARD_RULES:
        raise SizerError(f"{path}: guard.rule: must be one of {', '.join(GUARD_RULES)}, got {out['guard.rule']!r}")
    if out["drive.mode"] not in DRIVE_MODES:
        raise SizerError(f"{path}: drive.mode: must be one of {', '.join(DRIVE_MODES)}, got {out['drive.mode']!r}")
    if not 0 <= out["comparator.delay_fraction"] <= 1:
        raise SizerError(f"{path}: comparator.delay_fraction: must lie in 0 to 1")
    if out["comparator.l_bias_min_um"] >= out["comparator.l_bias_max_um"]:
        raise SizerError(f"{path}: comparator.l_bias_min_um: must be below l_bias_max_um")
    return out


def load_limits(path: Path = LIMITS) -> dict[str, float]:
    """The bounds the sizer holds, from the specification's rows: flip_eff (min), iq, delay, area (max)."""
    doc = _read_toml(path, "limits file")
    rows = {r.get("name"): r for r in doc.get("spec", []) if isinstance(r, dict)}
    out = {}
    for name, sense in (("flip_eff", "min"), ("iq", "max"), ("delay", "max"), ("area", "max")):
        if name not in rows or not isinstance(rows[name].get(sense), (int, float)):
            raise SizerError(f"{path}: no row '{name}' with a number '{sense}'")
        out[name] = float(rows[name][sense])
    return out


@dataclass(frozen=True)
class MapEntry:
    variable: str
    cell: str
    instances: tuple[str, ...]
    param: str
    step: float
    finger: float | None


def load_map(path: Path = MAP) -> dict[str, MapEntry]:
    """One entry per variable; every variable mapped once."""
    doc = _read_toml(path, "mapping file")
    out: dict[str, MapEntry] = {}
    for k, e in enumerate(doc.get("map", [])):
        try:
            entry = MapEntry(variable=str(e["variable"]), cell=str(e["cell"]), instances=tuple(e["instances"]),
                             param=str(e["param"]), step=float(e["step_um"]),
                             finger=float(e["finger_um"]) if "finger_um" in e else None)
        except (KeyError, TypeError, ValueError):
            raise SizerError(f"{path}: [[map]] {k + 1} needs variable, cell, instances, param, step_um") from None
        if entry.variable not in VARIABLES:
            raise SizerError(f"{path}: [[map]] {k + 1}: unknown variable '{entry.variable}' (known: {', '.join(VARIABLES)})")
        if entry.variable in out:
            raise SizerError(f"{path}: variable '{entry.variable}' mapped twice")
        if entry.param != ("L" if entry.variable == "i_cmp" else "W"):
            raise SizerError(f"{path}: {entry.variable}: param must be {'L' if entry.variable == 'i_cmp' else 'W'}")
        if entry.step <= 0 or not entry.instances:
            raise SizerError(f"{path}: {entry.variable}: step_um must be > 0 and instances not empty")
        out[entry.variable] = entry
    missing = [v for v in VARIABLES if v not in out]
    if missing:
        raise SizerError(f"{path}: no [[map]] for {', '.join(missing)}")
    return out


# ---- the model ------------------------------------------------------------------------------

@dataclass
class Evaluation:
    sizes: dict
    objective_w: float            # net power at tt, W
    tt: dict                      # the objective's parts at tt
    corners: dict                 # per corner: eta_F (each direction) at the reference load, VRECT there and
                                  # at the range's top, the best load's power, VRECT and load
    checks: dict                  # constraint -> {value, limit, unit, corner, margin (>= 0 meets)}
    area_um2: float

    @property
    def feasible(self) -> bool:
        return all(c["margin"] >= -TOL for c in self.checks.values())


def device_area(w: float, nf: float, s: dict) -> float:
    """Area estimate (um2) of a segment or switch of width w in nf fingers, in its two rings."""
    L = s["loop.l_um"]
    return (nf * (L + s["area.pitch_extra_um"]) + s["area.x0_um"]) * (w / nf + s["area.y0_um"])


class Model:
    """The block's figures for one set of sizes, from the tables, the spec and the characterisation."""

    def __init__(self, spec: Spec, setup: dict, limits: dict, tables: Path = gmid.TABLES,
                 corner_list: list[str] | None = None, char: dict | None = None):
        self.spec, self.s, self.limits = spec, setup, limits
        names = corner_list or [c.name for c in gmid.corners(LIMITS)]
        self.names = names
        try:
            self.char = char or cmpchar.load(Path(setup["comparator.char"]))
        except cmpchar.CharError as err:
            raise SizerError(str(err)) from None
        missing = [f"{c} {v:g} V" for c in names for v in VDDS if (c, v) not in self.char["points"]]
        if missing:
            raise SizerError(f"{setup['comparator.char']}: no figures for {', '.join(missing)}")
        if "tt" not in names:
            raise SizerError("the objective is taken at corner tt, which is not among the corners")
        L = setup["loop.l_um"]
        self.curves = {}
        try:
            for c in names:
                for d in gmid.DEVICES:
                    vgs, ron = gmid.curve(d, c, "ron_w", L=L, tables=tables)
                    _, cgg = gmid.curve(d, c, "cgg_w", L=L, VDS=gmid.RON_VDS, tables=tables)
                    qg = np.concatenate([[0.0], np.cumsum(0.5 * (cgg[1:] + cgg[:-1]) * np.diff(vgs))])
                    leak = np.array([gmid.lookup(d, c, "id_w", L=L, VDS=v, VGS=0.0, tables=tables)
                                     for v in gmid.VDS_GRID])
                    self.curves[(c, d)] = (vgs, np.log(ron), qg, np.log(leak))
        except gmid.GmidError as err:
            raise SizerError(f"gm/ID tables: {err}") from None
        self.mismatch = self.char.get("mismatch")
        self.constraints = CONSTRAINTS + (("preset",) if self.mismatch else ())
        self.z0 = math.sqrt(spec.l / spec.cp)
        self.w0 = 1 / math.sqrt(spec.l * spec.cp)
        self.i_char = self.char["points"][("tt", 3.7)]["iq_n_en_ua"]

    # device figures at VGS (or VDS) v
    def ron_w(self, c: str, d: str, v: float) -> float:
        vgs, lron, _, _ = self.curves[(c, d)]
        return float(np.exp(np.interp(v, vgs, lron)))

    def qg_w(self, c: str, d: str, v: float) -> float:
        """Gate charge per um of width from 0 to v at VDS 50 mV (C/um)."""
        vgs, _, qg, _ = self.curves[(c, d)]
        return float(np.interp(v, vgs, qg))

    def leak_w(self, c: str, d: str, vds: float) -> float:
        _, _, _, ll = self.curves[(c, d)]
        return float(np.exp(np.interp(vds, gmid.VDS_GRID, ll)))

    # the comparator, scaled from its characterisation with the current ratio r = i_cmp / i_char
    def cmp(self, c: str, v: float, r: float) -> dict:
        lo, hi = self.char["points"][(c, VDDS[0])], self.char["points"][(c, VDDS[1])]
        t = min(max((v - VDDS[0]) / (VDDS[1] - VDDS[0]), 0.0), 1.0)
        f = {k: lo[k] + (hi[k] - lo[k]) * t for k in lo}
        frac = self.s["comparator.delay_fraction"]
        out = {"iq_a": f["iq_n_en_ua"] * 1e-6 * r,
               "delay_s": f["delay_n_ns"] * 1e-9 * (1 - frac + frac / r),
               "v_rel": abs(f["trip_off_n_mv"]) * 1e-3 * r ** self.s["comparator.release_exponent"]}
        if "flip_end_n_ns" in f:
            out["flip_end_s"] = f["flip_end_n_ns"] * 1e-9 * (1 - frac + frac / r)
        return out

    def delay_margin(self) -> float:
        """The delay's factor for mismatch: 1 + delay_sigmas sigma / mean over the samples (1 without them)."""
        if not self.mismatch:
            return 1.0
        m = self.mismatch
        return 1 + self.s["comparator.delay_sigmas"] * m["delay_n_ns_sigma"] / m["delay_n_ns_mean"]

    def flip(self, c: str, v: float, x: dict, direction: str, r: float) -> dict:
        """One flip direction at VRECT v: 'np' through D2 and SW2 (NMOS), 'pn' through D1 and SW1 (PMOS)."""
        d, wf, wd, wsw = (("nfet", x["w_d2_flip"], x["w_d2_dlv"], x["w_sw2"]) if direction == "np"
                          else ("pfet", x["w_d1_flip"], x["w_d1_dlv"], x["w_sw1"]))
        rw = self.ron_w(c, d, v)
        if self.s["drive.mode"] == "regulated":
            # the drive holds the loop at the slowest corner's on-resistance with VRECT on the gate
            rw = max(self.ron_w(cc, d, v) for cc in self.names)
        r_seg, r_sw = rw / (wf + wd), rw / wsw
        r_loop = self.spec.r_l + self.s["loop.r_wire_ohm"] + r_seg + r_sw
        eta = math.exp(-math.pi * r_loop / (2 * self.z0))
        cm = self.cmp(c, v, r)
        i_pk = v * (1 + eta) / (2 * self.z0)
        early = math.asin(min(1.0, cm["v_rel"] / r_seg / i_pk)) / self.w0
        late = max(0.0, cm["delay_s"] - early)
        eta_eff = eta * math.cos(min(self.w0 * late, math.pi / 2))
        return {"eta": eta_eff, "eta_rlc": eta, "r_loop": r_loop, "late_s": late}

    def _g(self, c: str, v: float, x: dict, r: float) -> tuple[float, tuple[float, float]]:
        s = self.spec
        e1, e2 = self.flip(c, v, x, "np", r)["eta"], self.flip(c, v, x, "pn", r)["eta"]
        return s.fp * s.cp * (2 - e1 - e2) + 1 / s.rp, (e1, e2)

    def v_at(self, c: str, x: dict, r: float, load: float | None) -> tuple[float, float, tuple]:
        """VRECT (fixed point of VRECT and eta_F's gate drive) at a load, or at the best load if None."""
        a = 2 * self.spec.ip / math.pi
        v = 4.0
        for _ in range(40):
            g, etas = self._g(c, v, x, r)
            v_new = a / (g + 1 / load) if load else a / (2 * g)
            if abs(v_new - v) < 1e-7:
                v = v_new
                break
            v = v_new
        else:
            raise SizerError(f"VRECT did not settle at {c}, load {load}")
        g, etas = self._g(c, v, x, r)
        return v, g, etas

    def best_load(self, c: str, x: dict, r: float) -> dict:
        """The largest power over the load range: the optimum if it lies inside, else the nearer end."""
        s = self.spec
        v, g, etas = self.v_at(c, x, r, None)
        r_opt = 1 / g
        if r_opt > s.r_max or r_opt < s.r_min:
            load = s.r_max if r_opt > s.r_max else s.r_min
            v, g, etas = self.v_at(c, x, r, load)
        p = 2 * s.ip / math.pi * v - g * v * v
        return {"v": v, "p": p, "r_load": v * v / p, "r_opt": r_opt, "etas": etas}

    def conduction(self, c: str, v: float, x: dict, etas: tuple) -> float:
        """Mean loss in both delivery segments (W): each carries Ip sin(theta) from theta0, where the source
        has recharged Cp by Cp VRECT (1 - eta_F of the flip before), to pi, once a source cycle."""
        s, loss = self.spec, 0.0
        omega = 2 * math.pi * s.fp
        for d, w, eta in (("pfet", x["w_d1_dlv"], etas[0]), ("nfet", x["w_d2_dlv"], etas[1])):
            cos0 = min(1.0, max(-1.0, 1 - omega * s.cp * v * (1 - eta) / s.ip))
            th0 = math.acos(cos0)
            loss += self.ron_w(c, d, v) / w * s.ip ** 2 / (2 * math.pi) * ((math.pi - th0) / 2 + math.sin(2 * th0) / 4)
        return loss

    def gate_power(self, c: str, v: float, x: dict) -> float:
        """Energy drawn from VRECT to turn every segment and switch on and off once, times fp (W):
        (1 + driver overhead) VRECT sum(W Qg(VRECT)) fp."""
        q = sum(x[k] * self.qg_w(c, "pfet", v) for k in ("w_d1_flip", "w_d1_dlv", "w_sw1"))
        q += sum(x[k] * self.qg_w(c, "nfet", v) for k in ("w_d2_flip", "w_d2_dlv", "w_sw2"))
        return (1 + self.s["drive.overhead"]) * v * q * self.spec.fp

    def area(self, x: dict) -> float:
        fing = self.s["area.finger_um"]
        a = self.s["area.other_um2"]
        for k in ("w_d1_flip", "w_d2_flip", "w_sw1", "w_sw2"):
            a += device_area(x[k], max(1.0, x[k] / fing), self.s)
        for k in ("w_d1_dlv", "w_d2_dlv"):
            a += device_area(x[k], 1.0, self.s)
        return a

    def iq(self, c: str, v: float, x: dict, r: float) -> float:
        """Current from VRECT at rest (A): the enabled comparator, the leakage of the worse control state
        (state P: D1 and SW1 hold VRECT; state N: D2 and SW2 do) and what is left to the rest."""
        leak_p = self.leak_w(c, "pfet", v) * (x["w_d1_flip"] + x["w_d1_dlv"] + x["w_sw1"])
        leak_n = self.leak_w(c, "nfet", v) * (x["w_d2_flip"] + x["w_d2_dlv"] + x["w_sw2"])
        return self.cmp(c, v, r)["iq_a"] + max(leak_p, leak_n) + self.s["iq.other_ua"] * 1e-6

    def window(self, x: dict) -> dict:
        """The guard's window: its trip must lie over VRECT at the top of the load range at every corner
        (lowest trip allowed), and its trip plus pin B's first swing after an N to P flip, which leaves
        B at VRECT, at or under b_max_v (highest). That swing over the trip is VRECT (swing_factor eta_F
        - 1), at least 0, plus the flip end's lateness times late_slope_v_per_ns (architecture 3.1)."""
        s = self.s
        r = x["i_cmp"] / self.i_char
        lo, hi = (-math.inf, ""), (math.inf, "")
        per = {}
        for c in self.names:
            v_top, _, _ = self.v_at(c, x, r, self.spec.r_max)
            f = self.flip(c, v_top, x, "np", r)
            cm = self.cmp(c, v_top, r)
            eta = f["eta"]
            late_ns = max(0.0, cm["flip_end_s"]) * 1e9 if "flip_end_s" in cm else f["late_s"] * 1e9
            top = (s["guard.b_max_v"] - late_ns * s["guard.late_slope_v_per_ns"]) / (
                1 + max(0.0, s["guard.swing_factor"] * eta - 1))
            per[c] = {"v_top_v": v_top, "eta_np": eta, "late_ns": late_ns, "trip_max_v": top}
            lo = max(lo, (v_top, c))
            hi = min(hi, (top, c))
        return {"lowest_v": lo[0], "lowest_corner": lo[1], "highest_v": hi[0], "highest_corner": hi[1],
                "width_v": hi[0] - lo[0], "corners": per}

    def evaluate(self, x: dict) -> Evaluation:
        s, lim = self.spec, self.limits
        r = x["i_cmp"] / self.i_char
        per = {}
        vals = {k: {} for k in self.constraints if k != "area"}
        k_delay = self.delay_margin()
        for c in self.names:
            v_ref, _, e_ref = self.v_at(c, x, r, self.s["load.r_ref_ohm"])
            v_top, _, _ = self.v_at(c, x, r, s.r_max)
            best = self.best_load(c, x, r)
            per[c] = {"eta_np": e_ref[0], "eta_pn": e_ref[1], "v_ref_v": v_ref, "v_top_v": v_top,
                      "p_best_w": best["p"], "v_best_v": best["v"], "r_best_ohm": best["r_load"],
                      "r_opt_ohm": best["r_opt"]}
            vals["eta_f"][c] = min(e_ref)
            vals["guard"][c] = v_top
            for vdd in VDDS:
                cm = self.cmp(c, vdd, r)
                key = f"{c} {vdd:g} V"
                vals["delay"][key] = cm["delay_s"] * 1e9 * k_delay
                if self.mismatch:
                    vals["preset"][key] = cm["v_rel"] * 1e3 / self.mismatch["trip_off_n_mv_sigma"]
                vals["iq"][key] = self.iq(c, vdd, x, r) * 1e6
                vals["release"][f"{key} D2"] = cm["v_rel"] / (self.ron_w(c, "nfet", vdd) / x["w_d2_dlv"]) * 1e6
                vals["release"][f"{key} D1"] = cm["v_rel"] / (self.ron_w(c, "pfet", vdd) / x["w_d1_dlv"]) * 1e6
            per[c]["iq_ua"] = max(vals["iq"][f"{c} {vdd:g} V"] for vdd in VDDS)
            per[c]["delay_ns"] = max(vals["delay"][f"{c} {vdd:g} V"] for vdd in VDDS)
        area = self.area(x)
        if self.s["guard.rule"] == "window":
            win = self.window(x)
            vals["guard"] = {f"{win['lowest_corner']} to {win['highest_corner']}": win["width_v"]}
            guard = ("min", self.s["guard.trip_spread_v"], "V")
        else:
            guard = ("max", self.s["guard.v_low_v"], "V")
        bounds = {"eta_f": ("min", lim["flip_eff"], ""), "guard": guard,
                  "delay": ("max", lim["delay"], "ns"), "iq": ("max", lim["iq"], "uA"),
                  "release": ("max", s.ip / 10 * 1e6, "uA")}
        if self.mismatch:
            bounds["preset"] = ("min", self.s["comparator.preset_sigmas"], "sigma")
        checks = {}
        for k, (sense, limit, unit) in bounds.items():
            where, value = gmid.worst(vals[k], sense)
            margin = (value - limit) / limit if sense == "min" else (limit - value) / limit
            checks[k] = {"value": value, "limit": limit, "sense": sense, "unit": unit, "corner": where, "margin": margin}
        checks["area"] = {"value": area, "limit": lim["area"], "sense": "max", "unit": "um2", "corner": "-",
                          "margin": (lim["area"] - area) / lim["area"]}
        b = self.best_load("tt", x, r)
        p_cmp = self.cmp("tt", b["v"], r)["iq_a"] * b["v"]
        p_gate = self.gate_power("tt", b["v"], x)
        p_cond = self.conduction("tt", b["v"], x, b["etas"])
        tt = {"p_load_w": b["p"], "p_cmp_w": p_cmp, "p_gate_w": p_gate, "p_cond_w": p_cond,
              "v_v": b["v"], "r_load_ohm": b["r_load"]}
        return Evaluation(sizes=dict(x), objective_w=b["p"] - p_cmp - p_gate - p_cond, tt=tt, corners=per,
                          checks=checks, area_um2=area)


# ---- the search -----------------------------------------------------------------------------

SEARCH = ("i_cmp", "w_d1_dlv", "w_d2_dlv", "w_loop_p", "w_loop_n")
MARGIN = 1e-4              # the search holds every margin this far over zero, so that rounding has room


def bounds(model: Model, setup: dict) -> dict[str, tuple[float, float]]:
    """Each search variable's range. A flip loop's width w_loop is both its switch's width and its
    diode's two segments together: for one loop resistance, equal widths of the same device (same
    Ron W, same gate charge per um) give the least gate charge and area, so the sizer takes them equal."""
    a = setup["comparator.iq_exponent"]
    l_char = model.char["bias_l_um"]
    w_lo = max(setup["bounds.w_flip_um"][0], setup["bounds.w_sw_um"][0])
    w_hi = min(setup["bounds.w_flip_um"][1], setup["bounds.w_sw_um"][1])
    return {"i_cmp": (model.i_char * (l_char / setup["comparator.l_bias_max_um"]) ** a,
                      model.i_char * (l_char / setup["comparator.l_bias_min_um"]) ** a),
            "w_d1_dlv": setup["bounds.w_dlv_um"], "w_d2_dlv": setup["bounds.w_dlv_um"],
            "w_loop_p": (w_lo, w_hi), "w_loop_n": (w_lo, w_hi)}


def sizes_of(u: np.ndarray) -> dict:
    """The seven variables from the logarithms of the five search variables."""
    v = {k: float(math.exp(val)) for k, val in zip(SEARCH, u)}
    return {"i_cmp": v["i_cmp"], "w_d1_flip": max(v["w_loop_p"] - v["w_d1_dlv"], 1e-3), "w_d1_dlv": v["w_d1_dlv"],
            "w_d2_flip": max(v["w_loop_n"] - v["w_d2_dlv"], 1e-3), "w_d2_dlv": v["w_d2_dlv"],
            "w_sw1": v["w_loop_p"], "w_sw2": v["w_loop_n"]}


def search(model: Model, setup: dict, progress=print) -> tuple[Evaluation, list[dict]]:
    """SLSQP in the logarithms of the search variables from `starts` seeded starts; the best feasible result."""
    bnd = bounds(model, setup)
    lo = np.log([bnd[v][0] for v in SEARCH])
    hi = np.log([bnd[v][1] for v in SEARCH])
    rng = np.random.default_rng(setup["seed"])
    starts = [lo + (hi - lo) * rng.random(len(SEARCH)) for _ in range(setup["starts"])]
    scale = model.spec.ip ** 2 / (math.pi ** 2 * model.spec.fp * model.spec.cp)   # about the power, W
    memo: dict[bytes, Evaluation] = {}

    def ev_at(u):
        key = np.asarray(u, dtype=float).tobytes()
        if key not in memo:
            if len(memo) > 64:
                memo.clear()
            memo[key] = model.evaluate(sizes_of(u))
        return memo[key]

    def objective(u):
        return -ev_at(u).objective_w / scale

    def margins(u):
        return np.array([ev_at(u).checks[k]["margin"] - MARGIN for k in model.constraints])

    results, best = [], None
    for k, u0 in enumerate(starts, start=1):
        res = minimize(objective, u0, method="SLSQP", bounds=list(zip(lo, hi)),
                       constraints=[{"type": "ineq", "fun": margins}], options={"maxiter": 100, "ftol": 1e-9})
        ev = model.evaluate(sizes_of(np.clip(res.x, lo, hi)))
        worst_c = min(ev.checks, key=lambda c: ev.checks[c]["margin"])
        results.append({"start": k, "iterations": int(res.nit), "objective_uw": ev.objective_w * 1e6,
                        "feasible": ev.feasible, "tightest": worst_c, "margin": ev.checks[worst_c]["margin"]})
        progress(f"[size {k}/{len(starts)}] SLSQP {res.nit} iterations: net {ev.objective_w * 1e6:.3f} uW, "
                 f"{'meets every constraint' if ev.feasible else 'misses ' + worst_c}, "
                 f"tightest {worst_c} {ev.checks[worst_c]['margin'] * 100:+.2f} %")
        key = (ev.feasible, ev.objective_w if ev.feasible else min(c["margin"] for c in ev.checks.values()))
        if best is None or key > best[0]:
            best = (key, ev)
    ev = best[1]
    if not ev.feasible:
        missed = [f"{c} {ev.checks[c]['value']:.4g}{' ' + ev.checks[c]['unit'] if ev.checks[c]['unit'] else ''} "
                  f"at {ev.checks[c]['corner']} against "
                  f"{ev.checks[c]['limit']:g} ({ev.checks[c]['margin'] * 100:+.2f} %)"
                  for c in model.constraints if ev.checks[c]["margin"] < -TOL]
        needs = would_meet(model, setup, ev)
        outside = vrect_outside(model, ev) + char_notes(model)
        raise SizerError("no size meets the specification; the closest found misses " + "; ".join(missed)
                         + "".join(f"\n  {n}" for n in needs + outside))
    return ev, results


def vrect_outside(model: Model, ev: Evaluation) -> list[str]:
    """A line if VRECT at the best load leaves the range the comparator was characterised over."""
    vs = [f["v_best_v"] for f in ev.corners.values()]
    lo, hi = VDDS[0], VDDS[-1]
    if min(vs) >= lo - 1e-9 and max(vs) <= hi + 1e-9:
        return []
    side = f"under the {lo:g} V" if min(vs) < lo else f"over the {hi:g} V"
    return [f"VRECT at the best load is {min(vs):.3f} to {max(vs):.3f} V over the corners, {side} that the "
            f"comparator's figures come from ({model.char['run']}); they are taken at the nearer end"]


def least_ip(model: Model, setup: dict) -> tuple[float, str]:
    """The least Ip that the release rule allows (A), and where: a tenth of Ip must carry the release
    current of the narrowest delivery segment at the least comparator current, at the worst corner."""
    bnd = bounds(model, setup)
    r = bnd["i_cmp"][0] / model.i_char
    w = setup["bounds.w_dlv_um"][0]
    worst, where = 0.0, ""
    for c in model.names:
        for vdd in VDDS:
            v_rel = model.cmp(c, vdd, r)["v_rel"]
            for d, name in (("nfet", "D2"), ("pfet", "D1")):
                i_rel = v_rel / (model.ron_w(c, d, vdd) / w)
                if i_rel > worst:
                    worst, where = i_rel, f"{c} {vdd:g} V {name}"
    return 10 * worst, where


def would_meet(model: Model, setup: dict, ev: Evaluation) -> list[str]:
    """For each missed bound, the figure that would meet it."""
    s, a = model.s, setup["comparator.iq_exponent"]
    l_char, i_char = model.char["bias_l_um"], model.i_char
    r = ev.sizes["i_cmp"] / i_char
    out = []

    def length(i_ua):
        return l_char * (i_char / i_ua) ** (1 / a)
    for k in model.constraints:
        c = ev.checks[k]
        if c["margin"] >= -TOL:
            continue
        if k == "release":
            ip, where = least_ip(model, setup)
            out.append(f"release: the least Ip this rule allows is {ip * 1e6:.1f} uA ({where}, delivery segment "
                       f"{setup['bounds.w_dlv_um'][0]:g} um and the least comparator current); the source gives "
                       f"{model.spec.ip * 1e6:.4g} uA")
        elif k == "iq":
            corner, vdd = c["corner"].rsplit(" ", 2)[0], float(c["corner"].split()[1])
            rest = c["value"] * 1e-6 - model.cmp(corner, vdd, r)["iq_a"]
            per_r = model.cmp(corner, vdd, 1.0)["iq_a"]
            r_max = (c["limit"] * 1e-6 - rest) / per_r
            if r_max <= 0:
                out.append(f"iq: leakage and the rest alone draw {rest * 1e6:.3f} uA at {c['corner']}, "
                           f"against {c['limit']:g} uA")
                continue
            i_max = r_max * i_char
            out.append(f"iq: the comparator at most {i_max:.3f} uA at tt 3.7 V (bias resistor L at least "
                       f"{length(i_max):.1f} um, longest drawn {setup['comparator.l_bias_max_um']:g} um) would meet "
                       f"it; its delay there would be {max(model.cmp(cc, v, r_max)['delay_s'] for cc in model.names for v in VDDS) * 1e9 * model.delay_margin():.0f} ns "
                       f"with its margin for mismatch, against {model.limits['delay']:g}")
        elif k == "delay":
            frac = s["comparator.delay_fraction"]
            worst_r = 0.0
            for cc in model.names:
                for v in VDDS:
                    d0 = model.cmp(cc, v, 1.0)["delay_s"] * 1e9
                    need = frac / (c["limit"] / d0 - 1 + frac) if c["limit"] / d0 - 1 + frac > 0 else math.inf
                    worst_r = max(worst_r, need)
            i_min = worst_r * i_char
            out.append(f"delay: the comparator at least {i_min:.3f} uA at tt 3.7 V (bias resistor L at most "
                       f"{length(i_min):.1f} um) would meet it" if math.isfinite(i_min) else
                       "delay: no comparator current meets it (its fixed part alone is over the bound)")
        elif k == "eta_f":
            r_loop = eq.r_loop_from_eta_f(c["limit"], model.spec.l, model.spec.cp)
            out.append(f"eta_f: a flip loop of at most {r_loop:.2f} Ohm at {c['corner']} (R_L and wiring "
                       f"{model.spec.r_l + s['loop.r_wire_ohm']:g} Ohm of it) would meet it, with a timely flip end")
        elif k == "guard" and model.s["guard.rule"] == "window":
            w = model.window(ev.sizes)
            hc = w["corners"][w["highest_corner"]]
            out.append(f"guard: the window from {w['lowest_v']:.3f} V (VRECT at the top of the load range, "
                       f"{w['lowest_corner']}) to {w['highest_v']:.3f} V (B's swing after an N to P flip at "
                       f"{w['highest_corner']}, eta_F {hc['eta_np']:.3f}, {hc['late_ns']:.0f} ns late) is narrower "
                       f"than the guard's spread of {c['limit']:g} V")
        elif k == "guard":
            out.append(f"guard: VRECT at the top of the load range is {c['value']:.3f} V at {c['corner']}; a guard "
                       f"tripping at or over it, or a flip efficiency that holds VRECT under {c['limit']:g} V, would meet it")
        elif k == "area":
            out.append(f"area: {c['value']:.0f} um2 against {c['limit']:g} um2")
        elif k == "preset":
            sigma = model.mismatch["trip_off_n_mv_sigma"]
            out.append(f"preset: the release point is {c['value']:.2f} sigma from 0 V at {c['corner']}; "
                       f"{c['limit'] * sigma:.2f} mV ({c['limit']:g} times the samples' {sigma:.2f} mV) would meet it")
    return out


def char_notes(model: Model) -> list[str]:
    """What the characterisation lacks, said once."""
    out = []
    if not model.mismatch:
        out.append(f"the characterisation ({model.char['run']}) holds no mismatch samples: the delay bound "
                   "holds no margin for mismatch and the preset is not checked")
    if model.s["guard.rule"] == "window" and not model.char.get("flip"):
        out.append("the characterisation holds no flip part: the window takes the flip end's lateness from "
                   "the comparator's delay")
    return out


def drawn(x: dict, mapping: dict[str, MapEntry], model: Model, setup: dict) -> list[tuple[dict, dict]]:
    """Every rounding of x to the drawing grid (floor or ceiling of each variable): (sizes, drawn
    parameters). i_cmp is rounded through the bias resistor's length."""
    a = setup["comparator.iq_exponent"]
    l_char, i_char = model.char["bias_l_um"], model.i_char
    options = {}
    for v in VARIABLES:
        m = mapping[v]
        if v == "i_cmp":
            L = l_char * (i_char / x[v]) ** (1 / a)
            ls = sorted({_snap(L, m.step, math.floor), _snap(L, m.step, math.ceil)})
            ls = [min(max(l, setup["comparator.l_bias_min_um"]), setup["comparator.l_bias_max_um"]) for l in ls]
            options[v] = [(i_char * (l_char / l) ** a, {"L": l}) for l in sorted(set(ls))]
        else:
            lo = mapping[v].step if m.finger else 0.42
            ws = sorted({max(_snap(x[v], m.step, math.floor), lo), max(_snap(x[v], m.step, math.ceil), lo)})
            options[v] = [(w, {"W": w, "nf": int(round(w / m.finger)) if m.finger else 1}) for w in ws]
    out = []
    for combo in itertools.product(*(options[v] for v in VARIABLES)):
        out.append(({v: c[0] for v, c in zip(VARIABLES, combo)}, {v: c[1] for v, c in zip(VARIABLES, combo)}))
    return out


def _snap(x: float, step: float, how) -> float:
    return round(how(round(x / step, 9)) * step, 6)


def size(spec_path: Path, setup_path: Path = SETUP, map_path: Path = MAP, tables: Path = gmid.TABLES,
         limits_path: Path = LIMITS, progress=print) -> dict:
    """The whole run: inputs, search, rounding; returns the prediction document."""
    t0 = time.process_time()
    try:
        spec = load_spec(spec_path)
    except SpecError as err:
        raise SizerError(str(err)) from None
    setup = load_setup(setup_path)
    mapping = load_map(map_path)
    limits = load_limits(limits_path)
    try:
        names = [c.name for c in gmid.corners(limits_path)]
    except gmid.GmidError as err:
        raise SizerError(str(err)) from None
    model = Model(spec, setup, limits, tables, names)
    progress(f"[size] {spec.path}: {len(VARIABLES)} variables, {len(model.constraints)} constraints at {len(names)} corners, "
             f"{setup['starts']} starts (seed {setup['seed']})")
    best, runs = search(model, setup, progress)
    choices = []
    for sizes, params in drawn(best.sizes, mapping, model, setup):
        ev = model.evaluate(sizes)
        if ev.feasible:
            choices.append((ev.objective_w, ev, params))
    if not choices:
        raise SizerError("every rounding of the best sizes to the drawing grid misses a constraint "
                         f"(continuous optimum: net {best.objective_w * 1e6:.3f} uW)")
    _, ev, params = max(choices, key=lambda t: t[0])
    progress(f"[size] rounded to the drawing grid: net {ev.objective_w * 1e6:.3f} uW "
             f"(continuous {best.objective_w * 1e6:.3f} uW)")
    win = model.window(ev.sizes)
    notes = vrect_outside(model, ev) + char_notes(model)
    for n in notes:
        progress(f"[size] note: {n}")
    return {"spec": spec.path, "setup": str(setup_path), "map": str(map_path), "tables": str(tables),
            "char_run": model.char["run"], "cpu_s": round(time.process_time() - t0, 2),
            "sizes": {v: {"value": ev.sizes[v], "unit": UNITS[v], "cell": mapping[v].cell,
                          "instances": list(mapping[v].instances), "drawn": params[v]} for v in VARIABLES},
            "objective": {"net_uw": ev.objective_w * 1e6, **{k: (val * 1e6 if k.startswith("p_") else val)
                                                              for k, val in ev.tt.items()}},
            "corners": ev.corners, "checks": ev.checks, "area_um2": ev.area_um2, "starts": runs, "notes": notes,
            "window": win, "guard_trip_v": setup["guard.v_low_v"], "drive_mode": setup["drive.mode"]}


# ---- writing the schematics -----------------------------------------------------------------

_BLOCK = re.compile(r"^C \{[^}]*\} [^{]*\{(name=(\S+)\n(?:[^}]*\n)?)\}", re.M)


def _fmt(x: float) -> str:
    return f"{x:.6g}" if x != int(x) else str(int(x))


def write_schematic(path: Path, sets: dict[str, dict[str, float]], command: str) -> bool:
    """Set each instance's parameters in xschem/CELL.sch and say who wrote them; True if the file changed."""
    text = Path(path).read_text()
    seen = set()

    def repl(mt):
        name = mt.group(2)
        if name not in sets:
            return mt.group(0)
        seen.add(name)
        body = mt.group(1)
        for p, val in sets[name].items():
            body, n = re.subn(rf"^{p}=\S*$", f"{p}={_fmt(val)}", body, flags=re.M)
            if n != 1:
                raise SizerError(f"{path}: instance {name} has no single line {p}=")
        return mt.group(0).replace(mt.group(1), body)

    new = _BLOCK.sub(repl, text)
    missing = sorted(set(sets) - seen)
    if missing:
        raise SizerError(f"{path}: no instance {', '.join(missing)}")
    note = (f"T {{Sizes of {', '.join(sorted(sets))} {MARK}: {command}. Do not edit them here; "
            f"change spec/sizer.toml or xschem/sizes.toml and run it again.}} -300 -480 0 0 0.3 0.3 {{}}")
    lines = [ln for ln in new.split("\n") if not (ln.startswith("T {Sizes of") and MARK in ln)]
    k = next(i for i, ln in enumerate(lines) if ln.startswith("E {"))
    lines.insert(k + 1, note)
    new = "\n".join(lines)
    changed = new != text
    if changed:
        Path(path).write_text(new)
    return changed


def write_all(doc: dict, src: Path, command: str, progress=print) -> list[str]:
    """Write every mapped variable into the schematics that exist; returns the cells not drawn yet."""
    by_cell: dict[str, dict[str, dict[str, float]]] = {}
    for v, e in doc["sizes"].items():
        for inst in e["instances"]:
            by_cell.setdefault(e["cell"], {}).setdefault(inst, {}).update(e["drawn"])
    absent = []
    for cell, sets in sorted(by_cell.items()):
        sch = Path(src) / f"{cell}.sch"
        if not sch.is_file():
            absent.append(cell)
            progress(f"[size] {cell}: not drawn yet; {', '.join(sorted(sets))} not written")
            continue
        changed = write_schematic(sch, sets, command)
        progress(f"[size] {sch}: {'written' if changed else 'unchanged'} ({', '.join(sorted(sets))})")
    return absent


# ---- report ---------------------------------------------------------------------------------

def report(doc: dict) -> str:
    lines = [f"sizes for {doc['spec']} (characterisation: {doc['char_run']})"]
    for v, e in doc["sizes"].items():
        d = ", ".join(f"{k}={_fmt(val)}" for k, val in e["drawn"].items())
        lines.append(f"  {v:10s} {e['value']:10.4g} {e['unit']:3s}  {e['cell']}: {'/'.join(e['instances'])} {d}")
    o = doc["objective"]
    lines.append(f"tt: net {o['net_uw']:.2f} uW = load {o['p_load_w']:.2f} - comparator {o['p_cmp_w']:.3f} "
                 f"- gates {o['p_gate_w']:.4f} - delivery conduction {o['p_cond_w']:.3f} uW, at {o['v_v']:.3f} V, "
                 f"{o['r_load_ohm'] / 1e3:.1f} kOhm")
    lines.append("corner    eta_F N->P  P->N  VRECT@ref  @top   P_best   V_best  R_best   R_opt    iq     delay")
    for c, f in doc["corners"].items():
        lines.append(f"{c:9s} {f['eta_np']:9.3f} {f['eta_pn']:5.3f} {f['v_ref_v']:8.3f} V {f['v_top_v']:5.3f} V "
                     f"{f['p_best_w'] * 1e6:6.1f} uW {f['v_best_v']:5.3f} V {f['r_best_ohm'] / 1e3:5.1f}k "
                     f"{f['r_opt_ohm'] / 1e3:6.1f}k {f['iq_ua']:5.3f} uA {f['delay_ns']:5.0f} ns")
    lines.append("constraint  worst        at                 bound       margin")
    for k, c in doc["checks"].items():
        op = ">=" if c["sense"] == "min" else "<="
        lines.append(f"{k:10s} {c['value']:10.4g} {c['unit']:3s} {c['corner']:18s} {op} {c['limit']:<8g} {c['margin'] * 100:+7.2f} %")
    lines.append(f"area estimate {doc['area_um2']:.0f} um2; sizer {doc['cpu_s']:.1f} CPU-s")
    lines += [f"note: {n}" for n in doc.get("notes", [])]
    lines += window_lines(doc)
    return "\n".join(lines)


def window_lines(doc: dict) -> list[str]:
    """The guard's window in words: each end with its corner and the margin to the setup's trip."""
    w = doc.get("window")
    if not w:
        return []
    trip = doc["guard_trip_v"]
    hc = w["corners"][w["highest_corner"]]
    lines = [f"guard window (flip drive: {doc['drive_mode']}): lowest trip {w['lowest_v']:.3f} V (VRECT at the top "
             f"of the load range, {w['lowest_corner']}), highest trip {w['highest_v']:.3f} V (B at most the limit after "
             f"an N to P flip, {w['highest_corner']}: eta_F {hc['eta_np']:.3f}, flip end {hc['late_ns']:.0f} ns late)",
             f"  the setup's lowest trip {trip:g} V: {abs(trip - w['lowest_v']):.3f} V "
             f"{'over' if trip >= w['lowest_v'] else 'under'} the lowest allowed, {abs(w['highest_v'] - trip):.3f} V "
             f"{'under' if trip <= w['highest_v'] else 'over'} the highest"]
    if w["width_v"] < 0:
        lines.append(f"  no window: B's swing after an N to P flip at {w['highest_corner']} (eta_F {hc['eta_np']:.3f}, "
                     f"{hc['late_ns']:.0f} ns late) closes "
                     f"it {-w['width_v']:.3f} V under VRECT at the top of the load range at {w['lowest_corner']}")
    lines.append("  corner     VRECT@top  eta_F N->P  late    trip max")
    for c, f in w["corners"].items():
        lines.append(f"  {c:9s} {f['v_top_v']:8.3f} V  {f['eta_np']:8.3f}  {f['late_ns']:5.0f} ns  {f['trip_max_v']:6.3f} V")
    return lines


def benchmark(doc: dict, spec_path: Path, progress=print) -> dict:
    """CPU-s of the sizer against one transient sweep point: the model study's held point
    (benches/study/flip.sp, ideal elements, 3 cycles) at tt's eta_F and best VRECT; one ngspice thread."""
    from timflip import study
    spec = load_spec(spec_path)
    tt = doc["corners"]["tt"]
    eta = min(tt["eta_np"], tt["eta_pn"])
    run = study.flip_run(spec, "held", round(eta, 3), study.NCYC_HELD, vk=round(tt["v_best_v"], 3))
    run.name = "sizer_benchmark"
    study.execute(run, study.ROOT)
    if run.status != "ok":
        raise SizerError(f"benchmark point: {run.reason}")
    out = {"sizer_cpu_s": doc["cpu_s"], "ngspice_cpu_s": round(run.cpu_s, 2),
           "ratio": round(doc["cpu_s"] / run.cpu_s, 3), "point": f"eta_F {eta:.3f}, VRECT {tt['v_best_v']:.3f} V, "
           f"{study.NCYC_HELD} cycles, {run.name}", "p_uw": run.figures.get("p_uw")}
    progress(f"[size] benchmark: sizer {out['sizer_cpu_s']} CPU-s, one held sweep point {out['ngspice_cpu_s']} CPU-s "
             f"(ratio {out['ratio']}); that point's power {out['p_uw']} uW")
    return out


def _say(line: str) -> None:
    print(line, flush=True)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="timflip size", description=__doc__.splitlines()[0])
    ap.add_argument("spec", help="source case, e.g. spec/reference.toml")
    ap.add_argument("--setup", default=str(SETUP), help=f"sizer setup (default {SETUP})")
    ap.add_argument("--map", default=str(MAP), help=f"variables to schematic instances (default {MAP})")
    ap.add_argument("--tables", default=str(gmid.TABLES),
                    help=f"gm/ID tables from timflip tables (default {gmid.TABLES})")
    ap.add_argument("--limits", default=str(LIMITS), help=f"specification with its corners (default {LIMITS})")
    ap.add_argument("--src", default="xschem", help="folder of the schematics (default xschem)")
    ap.add_argument("--out", default=str(PREDICT), help=f"predictions, JSON (default {PREDICT})")
    ap.add_argument("--no-write", action="store_true",
                    help="print the report only; write neither the schematics nor the predictions")
    ap.add_argument("--benchmark", action="store_true",
                    help="also time one held sweep point of the model study (runs ngspice under build/study)")
    args = ap.parse_args(argv)

    # refuse a benchmark on a dry run
    if args.no_write and args.benchmark:
        ap.error("--benchmark writes its ngspice run under build/study, so it cannot go with --no-write")

    command = f"timflip size {args.spec}"
    try:
        doc = size(Path(args.spec), Path(args.setup), Path(args.map), Path(args.tables), Path(args.limits), _say)
        print(report(doc))
        if args.no_write:
            print("[size] --no-write: nothing written")
            return 0
        if args.benchmark:
            doc["benchmark"] = benchmark(doc, Path(args.spec), _say)
        doc["not_drawn"] = write_all(doc, Path(args.src), command, _say)
    except SizerError as err:
        print(f"timflip size: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(doc, indent=1))
    print(f"[size] predictions: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
