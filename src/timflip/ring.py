"""Ring on B after a release"""

# The sign-off tool runs this file as a plain script with the system python, so it imports the
# standard library only.
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DATA = "ring_n.dat"
LOG = "run.log"
WINDOW = 20e-6
BOUND = 1e-3

# Let the data end up to 1 ps short of the window, because S + 20 us in binary floating point can
# fall just past a deck's stop time that equals it.
SLACK = 1e-12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RELEASE_MARK = "cmp: ring_n: release"
RELEASE = re.compile(rf"cmp: ring_n: release ({NUMBER}) s, release point ({NUMBER}) mV")


class RingError(Exception):
    """Inputs from which the figures cannot be computed; the message is one line."""


@dataclass
class Ring:
    release: float
    ring_mv: float
    settle_us: float
    lowest: tuple[float, float]
    largest: tuple[float, float]


def number(text: str) -> float | None:
    value = float(text) if re.fullmatch(NUMBER, text) else math.nan
    return value if math.isfinite(value) else None


def read_release(path: Path) -> tuple[float, float]:
    """Release time (s) and release point (mV) from the deck's one release line."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise RingError(f"{path}: no such file") from None

    # find the one release line
    found = [(index, line.strip()) for index, line in enumerate(lines, start=1)
             if line.strip().startswith(RELEASE_MARK)]
    if not found:
        raise RingError(f"{path}: no line '{RELEASE_MARK} S s, release point P mV'")
    if len(found) > 1:
        raise RingError(f"{path}: {len(found)} release lines (lines {', '.join(str(k) for k, _ in found)}), one expected")

    # read its numbers
    index, line = found[0]
    match = RELEASE.fullmatch(line)
    values = [number(match[1]), number(match[2])] if match else [None]
    if None in values:
        raise RingError(f"{path}: line {index}: '{line}' is not '{RELEASE_MARK} S s, release point P mV'")
    return values[0], values[1]


def read_data(path: Path) -> list[tuple[float, float, float]]:
    """Rows (time, b, t) of a file written by wrdata with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise RingError(f"{path}: no such file") from None

    # check the column names
    names = lines[0].split() if lines else []
    if len(names) != 3 or names[0] != "time":
        raise RingError(f"{path}: line 1: '{lines[0].strip() if lines else ''}' is not three column names "
                        "beginning with time (wrdata needs wr_singlescale and wr_vecnames)")

    # read the rows
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 3:
            raise RingError(f"{path}: line {index}: {len(words)} columns, 3 expected")
        values = [number(word) for word in words]
        if None in values:
            bad = words[values.index(None)]
            raise RingError(f"{path}: line {index}: '{bad}' is not a number")
        # ngspice may write one time twice at a breakpoint, so only a step back is refused
        if rows and values[0] < rows[-1][0]:
            raise RingError(f"{path}: line {index}: time {words[0]} s goes back")
        rows.append(tuple(values))
    if not rows:
        raise RingError(f"{path}: no data after the column names")
    return rows


def measure(rows: list[tuple[float, float, float]], release: float, point_mv: float, source: str = DATA) -> Ring:
    """Ring and settling of B after the release, from rows (time, b, t)."""
    first, last = rows[0][0], rows[-1][0]
    if not first <= release <= last:
        raise RingError(f"{source}: the release at {release:g} s lies outside the data ({first:g} to {last:g} s)")
    if last < release + WINDOW - SLACK:
        raise RingError(f"{source}: the data ends at {last:g} s, before the release at {release:g} s plus 20 us")

    # find the lowest B within 20 us
    window = [row for row in rows if release <= row[0] <= release + WINDOW + SLACK]
    if not window:
        raise RingError(f"{source}: no sample within 20 us after the release at {release:g} s")
    time_low, b_low, _ = min(window, key=lambda row: row[1])

    # find the last sample at or over 1 mV
    after = [row for row in rows if row[0] >= release]
    swing = [abs(b - t) for _, b, t in after]
    over = [index for index, value in enumerate(swing) if value >= BOUND]
    if over and over[-1] == len(after) - 1:
        raise RingError(f"{source}: |b - t| is {1e3 * swing[-1]:.4g} mV at the last sample ({last:g} s), "
                        "so the ring never settles under 1 mV in the run")
    settle = after[over[-1]][0] - release if over else 0.0

    # find the largest |b - t| after the release
    top = max(range(len(after)), key=swing.__getitem__)
    return Ring(release, point_mv - 1e3 * b_low, 1e6 * settle,
                (time_low, b_low), (after[top][0], swing[top]))


def report(ring: Ring) -> list[str]:
    time_low, b_low = ring.lowest
    time_top, swing_top = ring.largest
    return [f"ring_n_mv = {ring.ring_mv:.6g}",
            f"settle_n_us = {ring.settle_us:.6g}",
            f"ring: lowest B {1e3 * b_low:.6g} mV at {1e6 * time_low:.6g} us, "
            f"{1e6 * (time_low - ring.release):.6g} us after the release",
            f"ring: largest |b - t| after the release {1e3 * swing_top:.6g} mV at {1e6 * time_top:.6g} us"]


def run(folder: Path) -> list[str]:
    folder = Path(folder)
    release, point_mv = read_release(folder / LOG)
    rows = read_data(folder / DATA)
    ring = measure(rows, release, point_mv, str(folder / DATA))
    head = (f"ring: {len(rows)} samples from {1e6 * rows[0][0]:.6g} to {1e6 * rows[-1][0]:.6g} us, "
            f"release at {1e6 * release:.6g} us, release point {point_mv:.6g} mV")
    return [head] + report(ring)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else ".")
    try:
        lines = run(Path(folder))
    except RingError as err:
        print(f"ring: error: {err}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
