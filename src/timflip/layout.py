"""Build a cell's layout from its schematic netlist: Magic draws the devices, klayout.db places and wires.

    python3 -m timflip.layout adiode_n

Steps (one progress line each):
  1. parse build/netlist/CELL.spice (timflip.netlist) on the kit;
  2. write build/layout/CELL.json (ports, devices, drawn cells) and build/layout/CELL.devices.txt;
  3. Magic runs layout/devices.tcl: one GDS per unique device under build/layout/devices/CELL/;
  4. a Python with klayout.db (this one, else $PYTHON_EXE) runs layout/place_route.py with layout/CELL.floorplan.toml: build/gds/CELL.gds.
Every fault raises LayoutError with one clear line (a tool's failure adds its log's tail).
"""

from __future__ import annotations

import importlib.util
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from timflip import netlist as nl

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_KIT = "sky130A"


class LayoutError(Exception):
    """The layout could not be built; the message says why."""


def _tail(path: Path, lines: int = 15) -> str:
    try:
        text = path.read_text(errors="replace").splitlines()
    except OSError:
        return "(no log)"
    return " | ".join(t.strip() for t in text[-lines:] if t.strip())


def _rel(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise LayoutError(f"tool '{name}' not found on PATH")
    return found


def _klayout_python() -> str:
    """This Python if it has the klayout module (the venv pins it); else $PYTHON_EXE."""
    if importlib.util.find_spec("klayout") is not None:
        return sys.executable
    exe = os.environ.get("PYTHON_EXE")
    if exe:
        if not (Path(exe).is_file() and os.access(exe, os.X_OK)):
            raise LayoutError(f"PYTHON_EXE '{exe}' is not an executable file")
        return exe
    raise LayoutError("no Python with the klayout module (pip install the project, or set PYTHON_EXE)")


def _run(cmd: list[str], log: Path, env: dict | None = None, what: str = "") -> float:
    """Run cmd from the project root, output to log; return wall seconds; raise on failure."""
    t0 = time.monotonic()
    with open(log, "w") as fh:
        try:
            rc = subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT, env=env,
                                stdin=subprocess.DEVNULL, timeout=1800).returncode
        except subprocess.TimeoutExpired:
            raise LayoutError(f"{what} timed out after 1800 s; log {log}: {_tail(log)}") from None
    if rc != 0:
        raise LayoutError(f"{what} failed (exit {rc}); log {log}: {_tail(log)}")
    return time.monotonic() - t0


def build(cell: str, netlist: str | Path | None = None, floorplan: str | Path | None = None,
          out: str | Path | None = None, kit: str = DEFAULT_KIT, say=print,
          work: str | Path | None = None) -> dict:
    """Build build/gds/CELL.gds (work files in build/layout); return a summary (paths, area, times)."""
    netlist = Path(netlist).resolve() if netlist else ROOT / "build" / "netlist" / f"{cell}.spice"
    floorplan = Path(floorplan).resolve() if floorplan else ROOT / "layout" / f"{cell}.floorplan.toml"
    out = Path(out).resolve() if out else ROOT / "build" / "gds" / f"{cell}.gds"
    work = Path(work).resolve() if work else ROOT / "build" / "layout"
    # one device folder a cell, so that `make -j` can build two cells at once
    devdir = work / "devices" / cell

    # 1. netlist
    if not netlist.is_file():
        raise LayoutError(f"{netlist}: schematic netlist not found (run `make netlists` first)")
    try:
        sub = nl.parse(netlist, kit, cell)
    except nl.NetlistError as exc:
        raise LayoutError(str(exc)) from None
    if sub.passives:
        names = ", ".join(f"{p.name} ({p.model})" for p in sub.passives)
        raise LayoutError(f"{netlist}: .subckt {cell} holds {names}, which this MOS flow does not draw; "
                          f"draw the cell with a layout script of its own")
    if not sub.devices:
        raise LayoutError(f"{netlist}: .subckt {cell} holds no device to draw")
    say(f"layout: 1/4 parsed {_rel(netlist)}: "
        f"{len(sub.devices)} devices, ports {' '.join(sub.ports)}")
    if not floorplan.is_file():
        raise LayoutError(f"{floorplan}: floorplan not found")

    # 2. device list and cell description
    work.mkdir(parents=True, exist_ok=True)
    cells = nl.unique_devices(sub)
    data = sub.as_dict()
    for d, dd in zip(sub.devices, data["devices"]):
        dd["cell"] = nl.device_cell(d)
    cell_json = work / f"{cell}.json"
    cell_json.write_text(json.dumps(data, indent=1) + "\n")
    dev_list = work / f"{cell}.devices.txt"
    # each device also without its ring (CELL_ng), for the floorplan's function groups
    drawn = [(c["cell"], c, c["guard"]) for c in cells.values()]
    drawn += [(f"{c['cell']}_ng", c, 0) for c in cells.values()]
    dev_list.write_text("# CELL MODEL W(per finger, um) L(um) NF GUARD\n" + "".join(
        f"{name} {c['model']} {c['w']:g} {c['l']:g} {c['nf']} {guard}\n" for name, c, guard in drawn))
    say(f"layout: 2/4 wrote {_rel(cell_json)} and {_rel(dev_list)}: "
        f"{len(cells)} unique devices, each with and without its ring")

    # 3. Magic: devices
    magic = _tool("magic")
    pdk_root = nl.pdk_root()
    rc = pdk_root / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rc.is_file():
        raise LayoutError(f"{rc}: Magic startup file of the kit not found")
    devdir.mkdir(parents=True, exist_ok=True)
    for name, _, _ in drawn:
        (devdir / f"{name}.gds").unlink(missing_ok=True)
    env = dict(os.environ, TIMFLIP_DEVICES=str(dev_list), TIMFLIP_DEVICE_DIR=str(devdir),
               PDK_ROOT=str(pdk_root), PDK=kit)
    mlog = work / f"{cell}.magic.log"
    t_magic = _run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "devices.tcl")],
                   mlog, env, "magic (layout/devices.tcl)")
    text = mlog.read_text(errors="replace")
    if "DEVICES ERROR" in text or f"DEVICES OK {len(drawn)}" not in text:
        raise LayoutError(f"magic (layout/devices.tcl) did not draw every device; log {mlog}: {_tail(mlog)}")
    missing = [name for name, _, _ in drawn if not (devdir / f"{name}.gds").is_file()]
    if missing:
        raise LayoutError(f"magic wrote no GDS for {', '.join(missing)}; log {mlog}")
    say(f"layout: 3/4 magic drew {len(drawn)} device cells into {_rel(devdir)} ({t_magic:.1f} s)")

    # 4. klayout: place and route
    py = _klayout_python()
    klog = work / f"{cell}.place_route.log"
    out.unlink(missing_ok=True)
    t_pr = _run([py, str(ROOT / "layout" / "place_route.py"), "--cell", str(cell_json),
                 "--floorplan", str(floorplan), "--devices", str(devdir), "--out", str(out)],
                klog, None, "klayout (layout/place_route.py)")
    if not out.is_file():
        raise LayoutError(f"place_route wrote no {out}; log {klog}: {_tail(klog)}")
    summary = {"cell": cell, "gds": str(out), "magic_s": round(t_magic, 2), "place_route_s": round(t_pr, 2)}
    for line in klog.read_text().splitlines():
        if " um2" in line and "wrote" in line:
            summary["area_um2"] = float(line.split("=")[-1].split()[0])
            size = line.split(": ")[-1].split(" um =")[0].split(" x ")
            summary["width_um"], summary["height_um"] = float(size[0]), float(size[1])
        if line.startswith("place_route: device boxes"):
            summary["device_um2"] = float(line.split()[3])
    say(f"layout: 4/4 placed and routed {_rel(out)}: "
        f"{summary.get('area_um2', '?')} um2 ({t_pr:.1f} s)")
    return summary


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m timflip.layout", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", help="cell names, e.g. adiode_n")
    ap.add_argument("--netlist", help="default build/netlist/CELL.spice")
    ap.add_argument("--floorplan", help="default layout/CELL.floorplan.toml")
    ap.add_argument("--out", help="default build/gds/CELL.gds")
    ap.add_argument("--kit", default=DEFAULT_KIT, help=f"PDK name (default {DEFAULT_KIT})")
    args = ap.parse_args(argv)
    if len(args.cells) > 1 and (args.netlist or args.floorplan or args.out):
        ap.error("--netlist, --floorplan and --out name one cell's files")
    for cell in args.cells:
        try:
            build(cell, args.netlist, args.floorplan, args.out, args.kit)
        except LayoutError as exc:
            print(f"layout: error: {exc}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
