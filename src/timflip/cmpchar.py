"""The comparator's measured figures, per corner and VRECT, from one sign-off run's cmp bench.

    python3 -m timflip.cmpchar build/signoff/rectifier --run-name "NAME OF THE RUN" [-o spec/adiode_n.cmp.toml]

Reads RUN/spec/cmp/CORNER_vdd_V/run.log of every corner of the specification at 3.7 and 5.0 V, the
mismatch samples RUN/spec/cmp/tt_sample_K/run.log, and the drawn length of the bias resistor (XMR1 in
build/netlist/adiode_n.spice), and writes a TOML file that the sizer (timflip.sizer) scales from: per
corner the release point trip_off_n_mv, the delay delay_n_ns, the enabled current iq_n_en_ua, and the
flip part's flip_end_n_ns and b_swing_n_mv; over the samples the mean and sigma of the delay and of
the release point. A missing folder, log or figure, or a value that is not a number, fails with one
line; nothing is left out.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from timflip.gmid import GmidError, corners

FIGURES = ("trip_off_n_mv", "delay_n_ns", "iq_n_en_ua")
FLIP = ("flip_end_n_ns", "b_swing_n_mv")
SPREAD = ("delay_n_ns", "trip_off_n_mv")
MIN_SAMPLES = 10
VDDS = (3.7, 5.0)
_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


class CharError(Exception):
    """A characterisation that cannot be read or written; the message is one line."""


def read_log(path: Path, figures: tuple[str, ...] = FIGURES) -> dict[str, float]:
    """The given figures in one cmp log; CharError if one is missing or not a number."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharError(f"{path}: no such log") from None
    found: dict[str, float] = {}
    for line in text.splitlines():
        mt = _LINE.match(line)
        if mt and mt.group(1) in figures:
            try:
                value = float(mt.group(2))
            except ValueError:
                raise CharError(f"{path}: {mt.group(1)} = {mt.group(2)} is not a number") from None
            if not math.isfinite(value):
                raise CharError(f"{path}: {mt.group(1)} is not finite")
            found[mt.group(1)] = value
    missing = [f for f in figures if f not in found]
    if missing:
        raise CharError(f"{path}: no {', '.join(missing)} (the run did not finish its cmp bench)")
    return found


def bias_length(netlist: Path) -> float:
    """L (um) of XMR1, the first device of the bias resistor, in a netlist built from the schematic."""
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise CharError(f"{netlist}: no such netlist (run `make netlists`)") from None
    mt = re.search(r"^XMR1 .*?\bL=([0-9.]+)", text, re.M)
    if not mt:
        raise CharError(f"{netlist}: no XMR1 with L=")
    return float(mt.group(1))


def collect(run: Path, limits: Path, netlist: Path) -> dict:
    try:
        names = [c.name for c in corners(limits)]
    except GmidError as err:
        raise CharError(str(err)) from None
    table = {}
    for name in names:
        for vdd in VDDS:
            table[f"{name}_{vdd:g}"] = read_log(Path(run) / "spec" / "cmp" / f"{name}_vdd_{vdd:.1f}" / "run.log",
                                                FIGURES + FLIP)
    return {"bias_l_um": bias_length(netlist), "points": table, "mismatch": spread(Path(run))}


def spread(run: Path) -> dict[str, float]:
    """Mean and sample sigma of SPREAD over every tt_sample_K log of the run."""
    logs = sorted((run / "spec" / "cmp").glob("tt_sample_*/run.log"))
    if len(logs) < MIN_SAMPLES:
        raise CharError(f"{run}: {len(logs)} mismatch samples (tt_sample_K), at least {MIN_SAMPLES} are needed")
    values = {f: [] for f in SPREAD}
    for log in logs:
        for f, v in read_log(log, SPREAD).items():
            values[f].append(v)
    out = {"samples": len(logs)}
    for f, vs in values.items():
        mean = sum(vs) / len(vs)
        out[f"{f}_mean"] = mean
        out[f"{f}_sigma"] = math.sqrt(sum((v - mean) ** 2 for v in vs) / (len(vs) - 1))
    return out


def write(doc: dict, out: Path, run_name: str, command: str) -> None:
    lines = ["# Comparator of adiode_n as measured by the cmp bench of one sign-off run (extracted cell).",
             "# Written by timflip.cmpchar; do not edit: write it again with",
             f"#   {command}",
             f"# Run: {run_name}.",
             "# Read by timflip.sizer, which scales these figures with the bias current (spec/sizer.toml, [comparator]).",
             f'run = "{run_name}"',
             f"bias_l_um = {doc['bias_l_um']:g}          # drawn length of each of MR1-MR3 in that run", "",
             "[mismatch]          # tt, 3.7 V, over the run's mismatch samples (sigma of the sample)",
             f"samples = {doc['mismatch']['samples']}"]
    lines += [f"{k} = {v:.6g}" for k, v in doc["mismatch"].items() if k != "samples"]
    lines.append("")
    for key, figs in doc["points"].items():
        name, vdd = key.rsplit("_", 1)
        lines.append(f"[{name}.\"{vdd}\"]")
        lines += [f"{f} = {figs[f]:.6g}" for f in FIGURES + FLIP]
        lines.append("")
    Path(out).write_text("\n".join(lines))


def load(path: Path) -> dict:
    """{'run', 'bias_l_um', 'mismatch': {...} or None, 'flip': whether the points hold FLIP,
    'points': {(corner, vdd): {figure: value}}}; CharError if incomplete."""
    try:
        doc = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: no such characterisation (write it with python3 -m timflip.cmpchar)") from None
    except tomllib.TOMLDecodeError as err:
        raise CharError(f"{path}: not a TOML file: {err}") from None
    try:
        out = {"run": str(doc["run"]), "bias_l_um": float(doc["bias_l_um"]), "points": {}}
    except (KeyError, TypeError, ValueError):
        raise CharError(f"{path}: needs run and bias_l_um") from None
    # a characterisation written before the mismatch and flip figures holds neither; the sizer says so
    keys = [f"{f}_{m}" for f in SPREAD for m in ("mean", "sigma")]
    out["mismatch"] = None
    if "mismatch" in doc:
        try:
            out["mismatch"] = {k: float(doc["mismatch"][k]) for k in keys}
            out["mismatch"]["samples"] = int(doc["mismatch"]["samples"])
        except (KeyError, TypeError, ValueError):
            raise CharError(f"{path}: [mismatch] needs samples and {', '.join(keys)} "
                            "(write it again with timflip.cmpchar)") from None
    with_flip = set()
    for corner, by_vdd in doc.items():
        if not isinstance(by_vdd, dict) or corner == "mismatch":
            continue
        for vdd, figs in by_vdd.items():
            names = FIGURES + tuple(f for f in FLIP if f in figs)
            try:
                out["points"][(corner, float(vdd))] = {f: float(figs[f]) for f in names}
            except (KeyError, TypeError, ValueError):
                raise CharError(f"{path}: [{corner}.\"{vdd}\"] lacks one of {', '.join(FIGURES)} "
                                "or has a value that is not a number") from None
            with_flip.add(all(f in figs for f in FLIP))
    if with_flip == {True, False}:
        raise CharError(f"{path}: {', '.join(FLIP)} at some corners only (write it again with timflip.cmpchar)")
    out["flip"] = with_flip == {True}
    if not out["points"]:
        raise CharError(f"{path}: no corner")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="timflip.cmpchar", description=__doc__.splitlines()[0])
    ap.add_argument("run", help="a sign-off run folder, e.g. build/signoff/rectifier")
    ap.add_argument("--run-name", required=True, help="how the docs name that run")
    ap.add_argument("-o", "--out", default="spec/adiode_n.cmp.toml",
                    help="characterisation to write (default spec/adiode_n.cmp.toml)")
    ap.add_argument("--limits", default="signoff/rectifier.limits.toml",
                    help="specification with its corners (default signoff/rectifier.limits.toml)")
    ap.add_argument("--netlist", default="build/netlist/adiode_n.spice",
                    help="adiode_n netlist with the bias resistor XMR1 (default build/netlist/adiode_n.spice)")
    args = ap.parse_args(argv)
    command = f"python3 -m timflip.cmpchar {args.run} --run-name \"{args.run_name}\" -o {args.out}"
    try:
        write(collect(Path(args.run), Path(args.limits), Path(args.netlist)), Path(args.out), args.run_name, command)
    except CharError as err:
        print(f"timflip.cmpchar: {err}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
