"""Netlists from xschem schematics, built by xschem in batch mode.

    python3 -m timflip.schematic adiode_n [--kit sky130A] [--out build/netlist]

reads xschem/CELL.sch and writes build/netlist/CELL.spice as a .subckt (top_is_subckt),
then reads the netlist back (timflip.netlist) so that a device the kit lacks, or a
line that cannot be read, fails here with one clear line and a non-zero exit.
xschem wants ~/.xschem; where HOME has none (an empty HOME in CI), it runs with a HOME
of its own under the output folder.
"""

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from timflip.netlist import NetlistError, parse, pdk_root


class SchematicError(Exception):
    """A schematic that cannot be netlisted; the message is one line."""


def xschemrc(kit: str) -> Path:
    """The kit's xschemrc; a kit that is not installed fails."""
    root = pdk_root()
    if not (root / kit).is_dir():
        raise SchematicError(f"kit '{kit}' not found under {root}")
    rc = root / kit / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise SchematicError(f"kit '{kit}' has no xschemrc at {rc}")
    return rc


def _home_for_xschem(out: Path) -> dict[str, str]:
    env = dict(os.environ)
    home = Path(env.get("HOME", ""))
    if not home.is_dir() or not (home / ".xschem").is_dir():
        home = out / ".xschem_home"
        (home / ".xschem").mkdir(parents=True, exist_ok=True)
        env["HOME"] = str(home)
    return env


def build(cell: str, kit: str = "sky130A", src: Path = Path("xschem"),
          out: Path = Path("build/netlist")) -> Path:
    """Netlist xschem/CELL.sch to OUT/CELL.spice; returns the path."""
    sch = Path(src) / f"{cell}.sch"
    if not sch.is_file():
        raise SchematicError(f"schematic {sch} not found")
    rc = xschemrc(kit)
    exe = shutil.which("xschem")
    if exe is None:
        raise SchematicError("xschem not found on PATH")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    net = out / f"{cell}.spice"
    if net.exists():
        net.unlink()
    cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc),
           "--tcl", "set top_is_subckt 1; set undo_type memory",
           "-o", str(out.resolve()), "-N", net.name, str(sch.resolve())]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=_home_for_xschem(out))
    if proc.returncode != 0 or not net.is_file():
        tail = " | ".join((proc.stdout + proc.stderr).strip().splitlines()[-3:])
        raise SchematicError(f"xschem wrote no netlist for {sch} (exit {proc.returncode}): {tail}")
    try:
        parse(net, kit=kit, subckt=cell)
    except NetlistError as err:
        raise SchematicError(f"netlist of {sch}: {err}") from None
    return net


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="timflip.schematic", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", help="cell names, e.g. adiode_n (reads SRC/CELL.sch)")
    ap.add_argument("--kit", default=os.environ.get("PDK", "sky130A"), help="PDK name (default $PDK or sky130A)")
    ap.add_argument("--src", default="xschem", help="folder of the schematics (default xschem)")
    ap.add_argument("--out", default="build/netlist", help="folder of the netlists (default build/netlist)")
    args = ap.parse_args(argv)
    for cell in args.cells:
        try:
            net = build(cell, args.kit, Path(args.src), Path(args.out))
        except SchematicError as err:
            print(f"timflip.schematic: {err}", file=sys.stderr)
            return 1
        print(f"netlist {cell}: {net}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
