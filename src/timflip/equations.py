"""The power models of the series-flip rectifier and its baseline (architecture, section 2).

SI units throughout (A, Hz, F, Ohm, H, V, W). Every function checks its inputs and raises
ModelError (a ValueError) with one line naming the input: a quantity that is zero or negative,
eta_F outside [0, 1), a VRECT below zero.

1. Eq. (2) of the reference paper, as printed:
       P_max = Ip^2 / (4 pi^2 Cp fp (1 - eta_F)),   V_opt = Ip / (4 pi fp Cp (1 - eta_F)).
2. Charge balance of the series-flip topology (the project's model): per half cycle the source
   moves 2 Ip/omega, recharging Cp after a flip costs Cp VRECT (1 - eta_F), Rp dissipates VRECT^2/Rp:
       P(V) = (2 Ip/pi) V - G V^2,   G = 2 fp Cp (1 - eta_F) + 1/Rp,
       V_opt = Ip/(pi G),  P_max = Ip^2/(pi^2 G),  R_opt = 1/G.
   Without Rp it gives twice the power of eq. (2) at the same eta_F.
3. RLC flip (the plan's form): eta_F = exp(-pi R_loop / (2 Z0)), Z0 = sqrt(L/Cp), and back.
   The damped half cycle itself gives exp(-pi zeta / sqrt(1 - zeta^2)), zeta = R_loop/(2 Z0)
   (eta_f_damped): 0.596 instead of 0.600 at 40.6 Ohm. The model study says which one ngspice holds.
4. Ideal full bridge: P(V) = (2 Ip/pi) V - 4 fp Cp V^2 - V^2/Rp (model 2 with eta_F = -1: Cp swings
   from -V to +V each half cycle), and the figure of merit Cp Voc^2 fp.
5. Open-circuit amplitude Voc = Ip / (2 pi fp Cp) (Rp left out; it lowers Voc by 0.05 % here).
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    """An input outside a model's range; the message is one line naming the input."""


@dataclass(frozen=True)
class Optimum:
    """A model's maximum: VRECT there (V), the power (W) and the load that holds it (Ohm)."""
    v_opt: float
    p_max: float
    r_opt: float


def _positive(name: str, value: float, unit: str) -> float:
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number of {unit}, got {value!r}") from None
    if not math.isfinite(x) or x <= 0:
        raise ModelError(f"{name} must be a finite number of {unit} greater than zero, got {value!r}")
    return x


def check_eta_f(eta_f: float) -> float:
    """eta_F as a float; ModelError unless 0 <= eta_F < 1."""
    try:
        x = float(eta_f)
    except (TypeError, ValueError):
        raise ModelError(f"eta_F must be a number, got {eta_f!r}") from None
    if not (0.0 <= x < 1.0):
        raise ModelError(f"eta_F must lie in [0, 1), got {eta_f!r}"
                         + (" (a lossless flip: the power would be unbounded)" if x == 1.0 else ""))
    return x


def _vrect(v):
    arr = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(arr)) or np.any(arr < 0):
        raise ModelError(f"VRECT must be finite and not below 0 V, got {v!r}")
    return arr if arr.ndim else float(arr)


# 5. open circuit, and the figure of merit
def voc(ip: float, fp: float, cp: float) -> float:
    """Open-circuit amplitude Ip/(2 pi fp Cp), V."""
    return _positive("Ip", ip, "A") / (2 * math.pi * _positive("fp", fp, "Hz") * _positive("Cp", cp, "F"))


def figure_of_merit(ip: float, fp: float, cp: float) -> float:
    """Cp Voc^2 fp, W: the ideal full bridge's maximum without Rp, the field's unit of extraction."""
    return cp * voc(ip, fp, cp) ** 2 * fp


# 1. eq. (2) as printed
def eq2_p_max(ip: float, fp: float, cp: float, eta_f: float) -> float:
    """Eq. (2) of the reference paper: Ip^2 / (4 pi^2 Cp fp (1 - eta_F)), W."""
    ip, fp, cp, eta = _positive("Ip", ip, "A"), _positive("fp", fp, "Hz"), _positive("Cp", cp, "F"), check_eta_f(eta_f)
    return ip ** 2 / (4 * math.pi ** 2 * cp * fp * (1 - eta))


def eq2_v_opt(ip: float, fp: float, cp: float, eta_f: float) -> float:
    """VRECT at eq. (2)'s maximum: Ip / (4 pi fp Cp (1 - eta_F)), V."""
    ip, fp, cp, eta = _positive("Ip", ip, "A"), _positive("fp", fp, "Hz"), _positive("Cp", cp, "F"), check_eta_f(eta_f)
    return ip / (4 * math.pi * fp * cp * (1 - eta))


def eq2_optimum(ip: float, fp: float, cp: float, eta_f: float) -> Optimum:
    """Eq. (2)'s maximum, with the load that holds it taken as V_opt^2 / P_max."""
    v, p = eq2_v_opt(ip, fp, cp, eta_f), eq2_p_max(ip, fp, cp, eta_f)
    return Optimum(v_opt=v, p_max=p, r_opt=v * v / p)


# 2. charge balance, and 4. the ideal full bridge (the same law with another loss G)
def _loss_cb(fp: float, cp: float, rp: float, eta_f: float) -> float:
    return (2 * _positive("fp", fp, "Hz") * _positive("Cp", cp, "F") * (1 - check_eta_f(eta_f))
            + 1 / _positive("Rp", rp, "Ohm"))


def _loss_fb(fp: float, cp: float, rp: float) -> float:
    return 4 * _positive("fp", fp, "Hz") * _positive("Cp", cp, "F") + 1 / _positive("Rp", rp, "Ohm")


def _power(ip: float, g: float, v):
    v = _vrect(v)
    return (2 * _positive("Ip", ip, "A") / math.pi) * v - g * v * v


def _optimum(ip: float, g: float) -> Optimum:
    ip = _positive("Ip", ip, "A")
    return Optimum(v_opt=ip / (math.pi * g), p_max=ip ** 2 / (math.pi ** 2 * g), r_opt=1 / g)


def _vrect_at_load(ip: float, g: float, r_load: float) -> float:
    # P(V) = V^2/R  ->  V = (2 Ip/pi) / (G + 1/R)
    return (2 * _positive("Ip", ip, "A") / math.pi) / (g + 1 / _positive("R_load", r_load, "Ohm"))


def cb_power(v, ip: float, fp: float, cp: float, rp: float, eta_f: float):
    """Charge-balance power into the store at VRECT v (a number or an array), W."""
    return _power(ip, _loss_cb(fp, cp, rp, eta_f), v)


def cb_optimum(ip: float, fp: float, cp: float, rp: float, eta_f: float) -> Optimum:
    """Charge-balance maximum: V_opt = Ip/(pi G), P_max = Ip^2/(pi^2 G), R_opt = 1/G."""
    return _optimum(ip, _loss_cb(fp, cp, rp, eta_f))


def cb_vrect_at_load(r_load: float, ip: float, fp: float, cp: float, rp: float, eta_f: float) -> float:
    """VRECT that a resistive load settles to under the charge-balance model, V."""
    return _vrect_at_load(ip, _loss_cb(fp, cp, rp, eta_f), r_load)


def fb_power(v, ip: float, fp: float, cp: float, rp: float):
    """Ideal full bridge's power into the store at VRECT v, W."""
    return _power(ip, _loss_fb(fp, cp, rp), v)


def fb_optimum(ip: float, fp: float, cp: float, rp: float) -> Optimum:
    """Ideal full bridge's maximum."""
    return _optimum(ip, _loss_fb(fp, cp, rp))


def fb_vrect_at_load(r_load: float, ip: float, fp: float, cp: float, rp: float) -> float:
    """VRECT that a resistive load settles to behind the ideal full bridge, V."""
    return _vrect_at_load(ip, _loss_fb(fp, cp, rp), r_load)


def eta_band(fp: float, cp: float, rp: float, r_lo: float, r_hi: float) -> tuple[float, float] | None:
    """The eta_F in [0, 1) for which the charge-balance R_opt lies in [r_lo, r_hi], as
    (least, greatest); None when there is none. r_lo must be below r_hi.

    R_opt = 1/(2 fp Cp (1 - eta_F) + 1/Rp) rises with eta_F from R_opt(0) towards Rp, so the least
    eta_F belongs to r_lo (0 when r_lo <= R_opt(0)) and the greatest to r_hi (1, never reached,
    when r_hi >= Rp)."""
    fp, cp, rp = _positive("fp", fp, "Hz"), _positive("Cp", cp, "F"), _positive("Rp", rp, "Ohm")
    r_lo, r_hi = _positive("r_lo", r_lo, "Ohm"), _positive("r_hi", r_hi, "Ohm")
    if r_lo >= r_hi:
        raise ModelError(f"r_lo must be below r_hi, got {r_lo:g} and {r_hi:g} Ohm")

    def eta_at(r: float) -> float:
        return 1 - (1 / r - 1 / rp) / (2 * fp * cp)

    r_at_0 = 1 / (2 * fp * cp + 1 / rp)
    if r_hi < r_at_0 or r_lo >= rp:
        return None
    least = 0.0 if r_lo <= r_at_0 else eta_at(r_lo)
    greatest = 1.0 if r_hi >= rp else eta_at(r_hi)
    return least, greatest


# 3. RLC flip
def z0(l: float, cp: float) -> float:
    """Characteristic impedance sqrt(L/Cp) of the flip loop, Ohm."""
    return math.sqrt(_positive("L", l, "H") / _positive("Cp", cp, "F"))


def flip_time(l: float, cp: float) -> float:
    """Half period pi sqrt(L Cp) of the undamped flip, s."""
    return math.pi * math.sqrt(_positive("L", l, "H") * _positive("Cp", cp, "F"))


def eta_f_from_r_loop(r_loop: float, l: float, cp: float) -> float:
    """The plan's RLC relation: eta_F = exp(-pi R_loop / (2 Z0))."""
    return math.exp(-math.pi * _positive("R_loop", r_loop, "Ohm") / (2 * z0(l, cp)))


def r_loop_from_eta_f(eta_f: float, l: float, cp: float) -> float:
    """The greatest loop resistance that still gives eta_F: -2 Z0 ln(eta_F) / pi, Ohm."""
    eta = check_eta_f(eta_f)
    if eta == 0:
        raise ModelError("eta_F must be greater than 0 to give a loop resistance, got 0")
    return -2 * z0(l, cp) * math.log(eta) / math.pi


def eta_f_damped(r_loop: float, l: float, cp: float) -> float:
    """Ratio of |V_Cp| after to before one damped half cycle: exp(-pi zeta / sqrt(1 - zeta^2)),
    zeta = R_loop / (2 Z0); the loop must ring (zeta < 1)."""
    zeta = _positive("R_loop", r_loop, "Ohm") / (2 * z0(l, cp))
    if zeta >= 1:
        raise ModelError(f"R_loop {r_loop:g} Ohm damps the loop (zeta {zeta:.3f} >= 1): no flip")
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
