"""Read what an ngspice deck of the project printed: `name = value` figures and `cycle = k ...` rows.

A deck prints each figure as `name = number` at the start of a line, and per-cycle figures as one
line `cycle = K name = number name = number ...`. read() returns them; it fails (ReadoutError, one
line naming the file) on a missing file, on a run that printed no figure at all, on a figure line
whose value is not a number (ngspice prints `name = ` when the vector behind it was never made),
and on a required figure or per-cycle figure that is absent. Lines of another form (ngspice's own
messages, `meas` results with from= and to=) are not figures and are left alone.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

_NAME = r"[a-z][a-z0-9_]*"
_FIGURE = re.compile(rf"^({_NAME})\s*=(.*)$")
_PAIR = re.compile(rf"({_NAME})\s*=\s*(\S*)")
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class ReadoutError(Exception):
    """An output that cannot be used; the message is one line."""


@dataclass
class Readout:
    source: str
    figures: dict[str, float] = field(default_factory=dict)
    cycles: list[dict[str, float]] = field(default_factory=list)

    def need(self, *names: str) -> None:
        missing = [n for n in names if n not in self.figures]
        if missing:
            raise ReadoutError(f"{self.source}: figure(s) not printed: {', '.join(missing)}")

    def need_cycles(self, count: int, *names: str) -> None:
        if len(self.cycles) != count:
            raise ReadoutError(f"{self.source}: {len(self.cycles)} cycle rows printed, {count} expected")
        for row in self.cycles:
            missing = [n for n in names if n not in row]
            if missing:
                raise ReadoutError(f"{self.source}: cycle {row.get('cycle', '?'):g} lacks {', '.join(missing)}")


def _number(text: str, source: str, where: str) -> float:
    text = text.strip()
    if not _NUMBER.match(text):
        raise ReadoutError(f"{source}: {where}: value {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReadoutError(f"{source}: {where}: value {text!r} is not finite")
    return value


def parse(text: str, source: str = "output") -> Readout:
    """Figures and cycle rows of one run's printed output."""
    out = Readout(source=source)
    for num, line in enumerate(text.splitlines(), start=1):
        mt = _FIGURE.match(line)
        if not mt:
            continue
        name, rest = mt.group(1), mt.group(2)
        where = f"line {num}"
        if name == "cycle":
            pairs = _PAIR.findall(line)
            row = {key: _number(val, source, f"{where} ({key})") for key, val in pairs}
            out.cycles.append(row)
            continue
        if "from=" in rest or " at=" in rest or rest.strip().startswith("failed"):
            continue  # a meas result line of ngspice's own, not a figure of the deck
        out.figures[name] = _number(rest, source, f"{where} ({name})")
    if not out.figures and not out.cycles:
        raise ReadoutError(f"{source}: no figure printed")
    return out


def read(path) -> Readout:
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise ReadoutError(f"{path}: no such output file") from None
    return parse(text, str(path))
