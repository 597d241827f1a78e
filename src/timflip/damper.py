"""Pin-B damper: the release ring by hand."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from timflip.netlist import spice_number
from timflip.spec import SpecError, load

THRESHOLD = 1e-3  # V, the band B must stay in once settled
CHUNK = 200_000  # samples per block when scanning for the last excursion


class DamperError(Exception):
    """Values the ring cannot be worked out for; the message is one line."""


@dataclass(frozen=True)
class Ring:
    """B's ring after a release: its modes and the figures read from them."""
    rates: np.ndarray  # 1/s, eigenvalues of the network
    amplitudes: np.ndarray  # V, B(t) = Re(sum amplitudes * exp(rates * t))
    peak: float  # V, largest |B - baseline|
    peak_time: float  # s
    settle: float  # s, after which |B - baseline| stays under the threshold

    def at(self, time) -> np.ndarray:
        """B - baseline (V) at the given times (s)."""
        time = np.atleast_1d(np.asarray(time, dtype=float))
        return (np.exp(np.outer(time, self.rates)) @ self.amplitudes).real


def _positive(name: str, value) -> float:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise DamperError(f"{name} must be a number greater than zero, got {value!r}")
    return float(value)


def _network(l, r_l, c_pin, current, r_damp, c_damp):
    """State matrix and start of [v_B, i_L, v_Cd]; i_L leaves B into L, whose far end is AC ground."""
    if r_damp is None:
        matrix = np.array([[0.0, -1.0 / c_pin],
                           [1.0 / l, -r_l / l]])
        return matrix, np.array([0.0, current])
    matrix = np.array([[-1.0 / (r_damp * c_pin), -1.0 / c_pin, 1.0 / (r_damp * c_pin)],
                       [1.0 / l, -r_l / l, 0.0],
                       [1.0 / (r_damp * c_damp), 0.0, -1.0 / (r_damp * c_damp)]])
    return matrix, np.array([0.0, current, 0.0])


def ring(l: float, r_l: float, c_pin: float, current: float, r_damp: float | None = None,
         c_damp: float | None = None, threshold: float = THRESHOLD) -> Ring:
    """B's ring after a release of `current` (A) into L, with the damper R_d, C_d or without it."""
    l, r_l, c_pin = _positive("L", l), _positive("R_L", r_l), _positive("C_pin", c_pin)
    current, threshold = _positive("release current", current), _positive("threshold", threshold)
    if (r_damp is None) != (c_damp is None):
        raise DamperError("give both R and C of the damper, or neither")
    if r_damp is not None:
        r_damp, c_damp = _positive("R", r_damp), _positive("C", c_damp)

    # Solve the network by its modes
    matrix, start = _network(l, r_l, c_pin, current, r_damp, c_damp)
    rates, vectors = np.linalg.eig(matrix)
    if np.any(rates.real >= 0):
        raise DamperError("the network does not decay")
    amplitudes = vectors[0] * np.linalg.solve(vectors, start.astype(complex))

    def b(t: float) -> float:
        return float((np.exp(rates * t) @ amplitudes).real)

    # Bound the scan: past `horizon` every mode is under threshold / modes
    horizon = max((math.log(len(rates) * abs(a) / threshold) / -rate.real
                   for rate, a in zip(rates, amplitudes) if abs(a) * len(rates) > threshold), default=0.0)
    fastest = max(np.abs(rates))
    step = 2 * math.pi / fastest / 64

    # Scan in blocks for the largest excursion and the last sample outside the band
    best, best_time, last = 0.0, 0.0, None
    count = int(math.ceil(horizon / step)) + 1
    for first in range(0, count, CHUNK):
        times = np.arange(first, min(first + CHUNK, count)) * step
        values = np.abs((np.exp(np.outer(times, rates)) @ amplitudes).real)
        index = int(np.argmax(values))
        if values[index] > best:
            best, best_time = float(values[index]), float(times[index])
        outside = np.nonzero(values >= threshold)[0]
        if outside.size:
            last = float(times[outside[-1]])

    # Refine both between samples
    low, high = max(best_time - step, 0.0), best_time + step
    found = minimize_scalar(lambda t: -abs(b(t)), bounds=(low, high), method="bounded",
                            options={"xatol": step * 1e-6})
    peak_time = float(found.x) if -found.fun > best else best_time
    peak = max(-float(found.fun), best)
    settle = 0.0 if last is None else brentq(lambda t: abs(b(t)) - threshold, last, last + step, xtol=1e-15)
    return Ring(rates, amplitudes, peak, peak_time, float(settle))


def _value(text: str, name: str) -> float:
    try:
        return spice_number(text)
    except ValueError:
        raise DamperError(f"--{name} {text!r} is not a number (write e.g. 14k, 4p, 6u)") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m timflip.damper", description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="source case, e.g. spec/reference.toml")
    parser.add_argument("--r", default="14k", help="damper resistance (Ohm), default 14k")
    parser.add_argument("--c", default="4p", help="damper capacitance (F), default 4p")
    parser.add_argument("--i", default="6u", help="release current into L (A), default 6u")
    args = parser.parse_args(argv)
    try:
        spec = load(args.spec)
        r_damp, c_damp, current = _value(args.r, "r"), _value(args.c, "c"), _value(args.i, "i")
        for name, value in (("R", r_damp), ("C", c_damp), ("release current", current)):
            _positive(name, value)
        bare = ring(spec.l, spec.r_l, spec.c_pin, current)
        damped = ring(spec.l, spec.r_l, spec.c_pin, current, r_damp, c_damp)
    except (SpecError, DamperError) as err:
        print(f"timflip.damper: {err}", file=sys.stderr)
        return 1

    # Print the ring of L and C_pin, then the table
    z0 = math.sqrt(spec.l / spec.c_pin)
    frequency = 1 / (2 * math.pi * math.sqrt(spec.l * spec.c_pin))
    print(f"damper: {spec.path}: L {spec.l * 1e6:g} uH, R_L {spec.r_l:g} Ohm, C_pin {spec.c_pin * 1e12:g} pF, "
          f"release {current * 1e6:g} uA")
    print(f"damper: L with C_pin rings at {frequency / 1e6:.2f} MHz, Z0 {z0 / 1e3:.1f} kOhm, "
          f"I Z0 {current * z0 * 1e3:.1f} mV, decay 2L/R_L {2 * spec.l / spec.r_l * 1e6:.0f} us")
    print(f"{'case':<28} {'peak (mV)':>10} {'within 1 mV after (us)':>23}")
    print(f"{'L and C_pin alone':<28} {bare.peak * 1e3:>10.1f} {bare.settle * 1e6:>23.1f}")
    label = f"damper {r_damp / 1e3:g} kOhm, {c_damp * 1e12:g} pF"
    print(f"{label:<28} {damped.peak * 1e3:>10.1f} {damped.settle * 1e6:>23.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
