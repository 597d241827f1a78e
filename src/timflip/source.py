"""The transducer model: a current source Ip parallel to Cp and Rp, L and R_L in series to pin B,
the other terminal pin A, C_pin from each pin to VSS (architecture, section 1).

    python3 -m timflip.source spec/reference.toml [-o build/source/transducer.spice] [--phase 0]
                              [--name transducer]

One class, Transducer, emits one SPICE subcircuit `transducer A B VSS` through a jinja2 template
(templates/transducer.spice.j2). Every bench includes that file and reads nothing else of the
source: its values come from the spec file only.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from timflip.spec import Spec, SpecError, load

TEMPLATE = "transducer.spice.j2"
_ENV = jinja2.Environment(loader=jinja2.PackageLoader("timflip", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
_SUFFIXES = ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"),
             (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def spice_value(x: float) -> str:
    """A positive number in SPICE's scale suffixes, six significant digits: 7e-05 -> '70u'."""
    if not math.isfinite(x) or x <= 0:
        raise ValueError(f"not a positive number: {x!r}")
    for scale, suffix in _SUFFIXES:
        if x >= scale * (1 - 1e-12):
            return f"{x / scale:.6g}{suffix}"
    return f"{x:.6g}"


@dataclass(frozen=True)
class Transducer:
    """The source model in SI units. phase_deg sets where the sine starts: 0 as in the reference
    paper: the operating point sees no current, and Cp's open-circuit voltage starts from rest with
    an offset of Voc that decays with Rp Cp (25 ms here); 90 for a cosine, which, in a transient
    started with uic (every node at 0 V), puts Cp's voltage on its steady path from the start."""
    ip: float
    fp: float
    cp: float
    rp: float
    l: float
    r_l: float
    c_pin: float
    phase_deg: float = 0.0
    origin: str = "values given in code"

    def __post_init__(self):
        for name in ("ip", "fp", "cp", "rp", "l", "r_l", "c_pin"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"Transducer: {name} must be a number greater than zero, got {value!r}")
        if not math.isfinite(self.phase_deg):
            raise ValueError(f"Transducer: phase_deg must be finite, got {self.phase_deg!r}")

    @classmethod
    def from_spec(cls, spec: Spec, phase_deg: float = 0.0) -> "Transducer":
        return cls(ip=spec.ip, fp=spec.fp, cp=spec.cp, rp=spec.rp, l=spec.l, r_l=spec.r_l,
                   c_pin=spec.c_pin, phase_deg=phase_deg, origin=spec.path)

    def subckt(self, name: str = "transducer", command: str | None = None) -> str:
        """The subcircuit text `.subckt NAME A B VSS ... .ends`."""
        if not name.isidentifier():
            raise ValueError(f"Transducer: subcircuit name {name!r} is not a plain name")
        if command is None:
            command = f"python3 -m timflip.source {self.origin}"
            if self.phase_deg:
                command += f" --phase {self.phase_deg:g}"
            if name != "transducer":
                command += f" --name {name}"
        vals = {k: spice_value(getattr(self, k)) for k in ("ip", "fp", "cp", "rp", "l", "r_l", "c_pin")}
        return _ENV.get_template(TEMPLATE).render(name=name, origin=self.origin, command=command,
                                                  phase=f"{self.phase_deg:g}", **vals)

    def write(self, path, name: str = "transducer") -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.subckt(name))
        return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="timflip.source", description=__doc__.splitlines()[0])
    ap.add_argument("spec", help="source case, e.g. spec/reference.toml")
    ap.add_argument("-o", "--out", default="build/source/transducer.spice",
                    help="subcircuit file to write (default build/source/transducer.spice)")
    ap.add_argument("--phase", type=float, default=0.0, help="phase of the sine, degrees (default 0)")
    ap.add_argument("--name", default="transducer", help="name of the subcircuit (default transducer)")
    args = ap.parse_args(argv)
    try:
        src = Transducer.from_spec(load(args.spec), phase_deg=args.phase)
        path = src.write(args.out, name=args.name)
    except (SpecError, ValueError) as err:
        print(f"timflip.source: {err}", file=sys.stderr)
        return 1
    print(f"source {args.spec}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
