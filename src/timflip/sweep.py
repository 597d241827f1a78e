"""The load sweep's post-processing (architecture, section 6): the maximum of P over VRECT by a fit
through the points around the largest, the load that holds it, and whether it lies inside the range.

Every function checks its input and raises SweepError (a ValueError) with one line.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class SweepError(ValueError):
    """Sweep points that cannot be used; the message is one line."""


@dataclass(frozen=True)
class Peak:
    """The maximum of a sampled curve: x and y there, and whether the largest sample is an end
    point of the sampled range (then nothing is fitted: x and y are that sample's, edge = True)."""
    x: float
    y: float
    edge: bool


def _points(x, y) -> tuple[np.ndarray, np.ndarray]:
    xs, ys = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape:
        raise SweepError(f"x and y must be two lists of one length, got {xs.shape} and {ys.shape}")
    if len(xs) < 3:
        raise SweepError(f"a peak needs at least 3 points, got {len(xs)}")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise SweepError("a point is not a finite number")
    order = np.argsort(xs, kind="stable")
    xs, ys = xs[order], ys[order]
    if np.any(np.diff(xs) == 0):
        raise SweepError(f"two points share x = {xs[np.flatnonzero(np.diff(xs) == 0)[0]]:g}")
    return xs, ys


def peak(x, y) -> Peak:
    """The greatest y: a parabola through the largest sample and its two neighbours in x, its
    vertex returned. The points may come in any order; they are sorted by x first. When the
    largest sample is the first or last in x, it is returned as it is with edge = True."""
    xs, ys = _points(x, y)
    k = int(np.argmax(ys))  # the first of equal largest values
    if k == 0 or k == len(xs) - 1:
        return Peak(x=float(xs[k]), y=float(ys[k]), edge=True)
    x0, x1, x2 = xs[k - 1:k + 2]
    y0, y1, y2 = ys[k - 1:k + 2]
    # y = a (x - x1)^2 + b (x - x1) + y1 through the three points
    d0, d2 = x0 - x1, x2 - x1
    a = ((y0 - y1) / d0 - (y2 - y1) / d2) / (d0 - d2)
    b = (y0 - y1) / d0 - a * d0
    if a >= 0:  # three equal values: no curvature to fit
        return Peak(x=float(x1), y=float(y1), edge=False)
    xv = x1 - b / (2 * a)
    xv = min(max(xv, x0), x2)
    return Peak(x=float(xv), y=float(a * (xv - x1) ** 2 + b * (xv - x1) + y1), edge=False)


def load_of(v: float, p: float) -> float:
    """The resistive load that holds VRECT v while taking power p: v^2/p (Ohm); p must be > 0."""
    if not (math.isfinite(v) and math.isfinite(p)) or v <= 0 or p <= 0:
        raise SweepError(f"no load holds VRECT {v:g} V at {p:g} W")
    return v * v / p


def interior(r_opt: float, r_lo: float, r_hi: float, edge: bool) -> int:
    """1 when the maximum was fitted (not an end point) and its load lies strictly inside
    (r_lo, r_hi); else 0. r_lo must be below r_hi."""
    if not r_lo < r_hi:
        raise SweepError(f"load range {r_lo:g} to {r_hi:g} Ohm is empty")
    return int((not edge) and r_lo < r_opt < r_hi)


def vrect_at_load(r: float, r_points, v_points) -> float:
    """VRECT at load r, interpolated linearly through (R_k, V_k) of a held sweep whose R_k rise
    with V_k; SweepError when r lies outside the points or the R_k do not rise."""
    rs, vs = np.asarray(r_points, dtype=float), np.asarray(v_points, dtype=float)
    order = np.argsort(vs)
    rs, vs = rs[order], vs[order]
    if len(rs) < 2 or np.any(np.diff(rs) <= 0):
        raise SweepError("the held sweep's loads do not rise with VRECT")
    if not rs[0] <= r <= rs[-1]:
        raise SweepError(f"load {r:g} Ohm lies outside the held sweep's {rs[0]:g} to {rs[-1]:g} Ohm")
    return float(np.interp(r, rs, vs))
