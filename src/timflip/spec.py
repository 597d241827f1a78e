"""Read a source case (spec/*.toml): the transducer, the inductor, the pins and the load range.

    python3 -m timflip.spec spec/reference.toml     prints the case in SI units, or one error line

Every value is a string with its unit, e.g. ip = "70 uA". A missing file, a file that is not TOML,
a missing or unknown field, a value without its unit or with the wrong one, and a value that is
zero or negative each fail with SpecError, whose message is one line naming the file and the
field. Nothing is guessed and nothing has a default.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

# (table, key) -> (attribute, unit, meaning); every one must be present and greater than zero
FIELDS = {
    ("source", "ip"): ("ip", "A", "transducer current, amplitude of a sine"),
    ("source", "fp"): ("fp", "Hz", "vibration frequency"),
    ("source", "cp"): ("cp", "F", "transducer capacitance"),
    ("source", "rp"): ("rp", "Ohm", "transducer leakage resistance"),
    ("inductor", "l"): ("l", "H", "series inductor"),
    ("inductor", "r_l"): ("r_l", "Ohm", "inductor series resistance"),
    ("pins", "c_pin"): ("c_pin", "F", "capacitance of each pin to VSS"),
    ("load", "r_min"): ("r_min", "Ohm", "low end of the load range"),
    ("load", "r_max"): ("r_max", "Ohm", "high end of the load range"),
}
TOP_KEYS = {"title"}  # optional free text

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "\u00b5": 1e-6, "m": 1e-3, "": 1.0,
          "k": 1e3, "M": 1e6, "G": 1e9}
_VALUE = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*(\S*)\s*$")


class SpecError(Exception):
    """A spec file that cannot be used; the message is one line naming the file and the field."""


@dataclass(frozen=True)
class Spec:
    """A source case in SI units (A, Hz, F, Ohm, H)."""
    path: str
    title: str
    ip: float
    fp: float
    cp: float
    rp: float
    l: float
    r_l: float
    c_pin: float
    r_min: float
    r_max: float

    def values(self) -> dict[str, float]:
        return {f.name: getattr(self, f.name) for f in fields(self) if f.name not in ("path", "title")}


def parse_value(text, unit: str) -> float:
    """'70 uA' with unit 'A' -> 7e-05. ValueError with a short reason if it is not a positive
    number followed by a known prefix and this unit (the unit's letters in any case)."""
    if isinstance(text, bool) or not isinstance(text, (str, int, float)):
        raise ValueError(f"{text!r} is not a value with a unit")
    if not isinstance(text, str):
        raise ValueError(f"{text!r} has no unit: write it as a string with its unit, e.g. \"{text} {unit}\"")
    mt = _VALUE.match(text)
    if not mt:
        raise ValueError(f"\"{text}\" is not a number followed by a unit")
    number, suffix = float(mt.group(1)), mt.group(2)
    if not suffix:
        raise ValueError(f"\"{text}\" has no unit: write e.g. \"{mt.group(1)} {unit}\"")
    if not suffix.lower().endswith(unit.lower()):
        raise ValueError(f"\"{text}\" is not in {unit}")
    prefix = suffix[: len(suffix) - len(unit)]
    if prefix not in PREFIX:
        raise ValueError(f"\"{text}\": unknown prefix '{prefix}' (known: f p n u m k M G)")
    value = number * PREFIX[prefix]
    if not math.isfinite(value):
        raise ValueError(f"\"{text}\" is not a finite number")
    if value <= 0:
        raise ValueError(f"\"{text}\" must be greater than zero")
    return value


def load(path) -> Spec:
    """Read and check one spec file; SpecError on the first fault found."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{path}: no such spec file") from None
    except OSError as err:
        raise SpecError(f"{path}: cannot be read: {err.strerror}") from None
    try:
        doc = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path}: not a TOML file: {err}") from None

    tables = {t for t, _ in FIELDS}
    for key, val in doc.items():
        if key in TOP_KEYS:
            if not isinstance(val, str):
                raise SpecError(f"{path}: {key}: must be a string")
        elif key not in tables:
            raise SpecError(f"{path}: {key}: unknown field (known: {', '.join(sorted(tables | TOP_KEYS))})")
        elif not isinstance(val, dict):
            raise SpecError(f"{path}: {key}: must be a table [{key}]")
        else:
            known = sorted(k for t, k in FIELDS if t == key)
            for sub in val:
                if (key, sub) not in FIELDS:
                    raise SpecError(f"{path}: {key}.{sub}: unknown field (known in [{key}]: {', '.join(known)})")

    values: dict[str, float] = {}
    for (table, key), (attr, unit, meaning) in FIELDS.items():
        name = f"{table}.{key}"
        if table not in doc or key not in doc[table]:
            raise SpecError(f"{path}: {name}: missing ({meaning}, in {unit})")
        try:
            values[attr] = parse_value(doc[table][key], unit)
        except ValueError as err:
            raise SpecError(f"{path}: {name}: {err}") from None
    if values["r_min"] >= values["r_max"]:
        raise SpecError(f"{path}: load.r_min: must be below load.r_max "
                        f"({doc['load']['r_min']} against {doc['load']['r_max']})")
    return Spec(path=str(path), title=doc.get("title", path.stem), **values)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="timflip.spec", description=__doc__.splitlines()[0])
    ap.add_argument("spec")
    args = ap.parse_args(argv)
    try:
        spec = load(args.spec)
    except SpecError as err:
        print(f"timflip.spec: {err}", file=sys.stderr)
        return 1
    print(f"{spec.path}: {spec.title}")
    for (table, key), (attr, unit, meaning) in FIELDS.items():
        print(f"  {table + '.' + key:16s} {getattr(spec, attr):.6g} {unit:4s}  {meaning}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
