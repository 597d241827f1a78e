"""Read a source case (spec/*.toml): the transducer, the inductor, the pins and the load range.

    python3 -m timflip.spec spec/reference.toml     prints the case in SI units, or one error line

Every value is a string with its unit, e.g. ip = "70 uA". A missing file, a file that is not TOML,
a missing or unknown field, a value without its unit or with the wrong one, and a value that is
zero or negative each fail with SpecError, whose message is one line naming the file and the
field. Nothing is guessed and nothing has a default.

Two rules catch values that parse but cannot be meant, most often m (milli) written for M (mega)
or the other way round. The flip half period pi sqrt(L Cp) must be at most a twentieth of the
source period 1/fp, and Rp must be at least a tenth of Cp's reactance 1/(2 pi fp Cp). When
swapping the case of an m or M prefix makes the case pass, the message suggests it.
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
PREFIX_NAME = {"m": "milli", "M": "mega"}

FLIP_SHARE = 20   # flip half period over source period, at most 1/FLIP_SHARE
RP_SHARE = 10     # Rp over Cp's reactance, at least 1/RP_SHARE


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
    check_plausible(path, doc, values)
    return Spec(path=str(path), title=doc.get("title", path.stem), **values)


# plausibility
def _si(x: float, unit: str) -> str:
    for prefix in ("G", "M", "k", "", "m", "u", "n", "p", "f"):
        if abs(x) >= PREFIX[prefix] * (1 - 1e-9):
            return f"{x / PREFIX[prefix]:.3g} {prefix}{unit}"
    return f"{x:.3g} {unit}"


def flip_half_period(v: dict[str, float]) -> float:
    return math.pi * math.sqrt(v["l"] * v["cp"])


def cp_reactance(v: dict[str, float]) -> float:
    return 1 / (2 * math.pi * v["fp"] * v["cp"])


def _flip_fits(v: dict[str, float]) -> bool:
    return flip_half_period(v) <= 1 / (FLIP_SHARE * v["fp"])


def _rp_holds(v: dict[str, float]) -> bool:
    return v["rp"] >= cp_reactance(v) / RP_SHARE


RULES = (_flip_fits, _rp_holds)


def _where(attr: str) -> tuple[str, str, str]:
    return next((table, key, unit) for (table, key), (a, unit, _) in FIELDS.items() if a == attr)


def _case_slip(doc: dict, values: dict[str, float], attrs: tuple[str, ...]) -> tuple[str | None, str]:
    """The first of attrs written with m or M that passes every rule with the other case, and the hint."""
    for attr in attrs:
        table, key, unit = _where(attr)
        prefix = _VALUE.match(doc[table][key]).group(2)[: -len(unit)]
        if prefix not in PREFIX_NAME:
            continue
        other = "M" if prefix == "m" else "m"
        trial = dict(values, **{attr: values[attr] * PREFIX[other] / PREFIX[prefix]})
        if all(rule(trial) for rule in RULES):
            return attr, (f"; did you mean {other} ({PREFIX_NAME[other]}) rather than "
                          f"{prefix} ({PREFIX_NAME[prefix]})?")
    return None, ""


def _plain(x: float) -> str:
    if 1e-2 <= abs(x) < 1e4:
        return f"{x:.4g}"
    mantissa, exponent = f"{x:.2e}".split("e")
    return f"{float(mantissa):g}e{int(exponent)}"


def check_plausible(path, doc: dict, values: dict[str, float]) -> None:
    """SpecError for a flip too slow for the source or an Rp far under Cp's reactance."""
    def fail(named: tuple[str, ...], problem: str):
        slip, hint = _case_slip(doc, values, tuple(dict.fromkeys((*named, "cp", "fp"))))
        if slip:
            table, key, _ = _where(slip)
            raise SpecError(f"{path}: {table}.{key} = {doc[table][key]}: {problem}{hint}")
        names = ", ".join(".".join(_where(a)[:2]) for a in named)
        raise SpecError(f"{path}: {names}: {problem}")

    cp, fp = doc["source"]["cp"], doc["source"]["fp"]
    if not _flip_fits(values):
        fail(("l", "cp", "fp"),
             f"the flip half period pi sqrt(L Cp) = {_si(flip_half_period(values), 's')} "
             f"(L {doc['inductor']['l']}, Cp {cp}) is over the source period "
             f"{_si(1 / values['fp'], 's')} / {FLIP_SHARE}")
    if not _rp_holds(values):
        bound = cp_reactance(values) / RP_SHARE
        far = "far " if values["rp"] < bound / 100 else ""
        fail(("rp",),
             f"{_plain(values['rp'])} Ohm is {far}under Cp's reactance {_si(cp_reactance(values), 'Ohm')} "
             f"/ {RP_SHARE} (Cp {cp} at {fp})")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="timflip.spec", description=__doc__.splitlines()[0])
    ap.add_argument("spec", help="source case to check, e.g. spec/reference.toml")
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
