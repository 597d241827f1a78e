"""gm/ID tables of the 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) at the specification's corners.

    python3 -m timflip.gmid [--corners tt ss_cold ...] [--jobs N] [--kit sky130A] [--out build/tables]
    timflip tables ...                                   the same

One ngspice process and one model load per corner (templates/gmid.sp.j2): both devices at width
W_UM (one finger) and each length of L_UM, VSB 0, VGS swept over VGS_GRID at each VDS of VDS_GRID.
Each corner is written to OUT/CORNER.npz with OUT/CORNER.json (the command, the kit and its
versions, ngspice's version, the corner, the grids, the CPU-seconds). Quantities, per device, length,
VDS and VGS:
    id_w    drain current per width, A/um          gm_id   gm/ID, 1/V
    gm_gds  intrinsic gain                         cgg_w   gate capacitance per width, F/um
    ft      gm/(2 pi Cgg), Hz                      vdsat   saturation voltage, V
    ron_w   VDS/ID times W at VDS = 50 mV, Ohm um (one value per VGS; VDS must not be given)
A pfet's voltages are magnitudes: VGS here is its source-gate voltage, VDS its source-drain.

lookup(device, corner, quantity, L=..., VDS=..., VGS=... or gm_id=...) interpolates the tables
(log of the quantity against VGS, log L and VDS) and raises GmidError outside them; worst() picks
the worst corner. Every fault (no ngspice, a kit that is not installed, a garbled or missing output,
a point outside a table) is a GmidError with one line.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from timflip.netlist import pdk_root

DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
W_UM = 10.0
DIFF_UM = 0.29                    # source/drain diffusion length of the kit's xschem symbols
L_UM = (0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
VGS_STEP = 0.01
VGS_GRID = tuple(round(VGS_STEP * k, 4) for k in range(501))       # 0 to 5 V
VDS_GRID = (0.05, 0.1, 0.25, 0.5, 1.0, 1.85, 2.5, 3.7, 5.0)
RON_VDS = 0.05
PARAMS = ("id", "gm", "gds", "cgg", "vdsat")
QUANTITIES = ("id_w", "gm_id", "gm_gds", "cgg_w", "ft", "vdsat", "ron_w")
LIMITS = Path("signoff/rectifier.limits.toml")
TABLES = Path("build/tables")

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("timflip", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class GmidError(Exception):
    """A table that cannot be built or read, or a point outside it; the message is one line."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


def corners(limits: Path = LIMITS) -> list[Corner]:
    """The specification's corners, from the locked limits file."""
    try:
        doc = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise GmidError(f"{limits}: no such limits file") from None
    except tomllib.TOMLDecodeError as err:
        raise GmidError(f"{limits}: not a TOML file: {err}") from None
    out = []
    for c in doc.get("corner", []):
        try:
            out.append(Corner(name=c["name"], process=c["process"], temp=float(c["temp"])))
        except (KeyError, TypeError, ValueError):
            raise GmidError(f"{limits}: a [[corner]] lacks name, process or temp: {c}") from None
    if not out:
        raise GmidError(f"{limits}: no [[corner]]")
    return out


def kit_paths(kit: str) -> tuple[Path, Path, dict]:
    """(combined model library, ngspice spinit, versions) of an installed kit."""
    root = pdk_root() / kit
    if not root.is_dir():
        raise GmidError(f"kit '{kit}' not found under {pdk_root()}")
    lib = root / "libs.tech" / "combined" / "sky130.lib.spice"
    spinit = root / "libs.tech" / "ngspice" / "spinit"
    for p in (lib, spinit):
        if not p.is_file():
            raise GmidError(f"kit '{kit}' has no {p.relative_to(root)}")
    versions = {}
    info = root / ".config" / "nodeinfo.json"
    if info.is_file():
        doc = json.loads(info.read_text())
        versions = {"open_pdks": doc.get("build", {}).get("open_pdks"),
                    "sky130_fd_pr": doc.get("reference", {}).get("sky130_fd_pr")}
    return lib, spinit, versions


def deck(corner: Corner, lib: Path, command: str) -> str:
    devices = [{"inst": f"x{kind[0]}{k}", "kind": kind, "model": model, "l": l}
               for kind, model in DEVICES.items() for k, l in enumerate(L_UM)]
    return _ENV.get_template("gmid.sp.j2").render(
        corner=corner.name, process=corner.process, temp=f"{corner.temp:g}", command=command, lib=lib,
        w=f"{W_UM:g}", ad=f"{W_UM * DIFF_UM:.6g}", pd=f"{2 * (W_UM + DIFF_UM):.6g}",
        lengths=", ".join(f"{l:g}" for l in L_UM), vgs_max=f"{VGS_GRID[-1]:g}", vgs_step=f"{VGS_STEP:g}",
        vds_list=" ".join(f"{v:g}" for v in VDS_GRID), devices=devices, params=PARAMS)


def read_sweep(path: Path, corner: str, vds: float) -> dict[tuple[str, float, str], np.ndarray]:
    """{(kind, L, param): values over VGS_GRID} from one wrdata file; GmidError if garbled."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise GmidError(f"{path}: no such sweep output (ngspice stopped before VDS {vds:g} V)") from None
    if not lines:
        raise GmidError(f"{path}: empty")
    names = lines[0].split()
    want = [f"@m.x{kind[0]}{k}.m{model}[{q}]" for kind, model in DEVICES.items()
            for k in range(len(L_UM)) for q in PARAMS]
    if names[1:] != want:
        raise GmidError(f"{path}: header does not name the expected {len(want)} vectors")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as err:
        raise GmidError(f"{path}: a value is not a number ({err})") from None
    if data.shape != (len(VGS_GRID), len(names)) or not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: {data.shape[0] if data.ndim == 2 else 0} rows, {len(VGS_GRID)} expected, "
                        "or a value that is not finite")
    if not np.allclose(data[:, 0], VGS_GRID, atol=1e-6):
        raise GmidError(f"{path}: the sweep's VGS column is not 0 to 5 V in {VGS_STEP} V")
    out, col = {}, 1
    for kind in DEVICES:
        for l in L_UM:
            for q in PARAMS:
                out[(kind, l, q)] = np.abs(data[:, col])
                col += 1
    return out


def tables_from_sweeps(sweeps: dict[float, dict]) -> dict[str, np.ndarray]:
    """Arrays DEVICE_QUANTITY of shape (L, VDS, VGS), and DEVICE_ron_w of shape (L, VGS)."""
    out = {}
    for kind in DEVICES:
        raw = {q: np.array([[sweeps[v][(kind, l, q)] for v in VDS_GRID] for l in L_UM]) for q in PARAMS}
        idd = np.maximum(raw["id"], 1e-30)
        cgg = np.maximum(raw["cgg"], 1e-30)
        out[f"{kind}_id_w"] = idd / W_UM
        out[f"{kind}_gm_id"] = raw["gm"] / idd
        out[f"{kind}_gm_gds"] = raw["gm"] / np.maximum(raw["gds"], 1e-30)
        out[f"{kind}_cgg_w"] = cgg / W_UM
        out[f"{kind}_ft"] = raw["gm"] / (2 * math.pi * cgg)
        out[f"{kind}_vdsat"] = raw["vdsat"]
        k = VDS_GRID.index(RON_VDS)
        out[f"{kind}_ron_w"] = RON_VDS / idd[:, k, :] * W_UM
    return out


def ngspice_version() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise GmidError("ngspice not found on PATH")
    proc = subprocess.run([exe, "-v"], capture_output=True, text=True)
    line = next((ln for ln in proc.stdout.splitlines() if "ngspice-" in ln), "")
    return line.strip(" *") or "unknown"


def build_corner(corner: Corner, kit: str, out: Path, command: str) -> dict:
    """Run one corner's deck and write OUT/CORNER.npz and .json; returns the metadata."""
    lib, spinit, versions = kit_paths(kit)
    version = ngspice_version()
    folder = out / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spinit, folder / ".spiceinit")
    (folder / "gmid.sp").write_text(deck(corner, lib, command))
    with open(folder / "run.out", "w") as fh:
        proc = subprocess.Popen([shutil.which("ngspice"), "-b", "gmid.sp"], cwd=folder, stdout=fh,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if proc.returncode != 0:
        raise GmidError(f"{corner.name}: ngspice exit {proc.returncode} (see {folder / 'run.out'})")
    sweeps = {v: read_sweep(folder / f"vds_{v:g}", corner.name, v) for v in VDS_GRID}
    arrays = tables_from_sweeps(sweeps)
    np.savez_compressed(out / f"{corner.name}.npz", **arrays)
    meta = {"corner": corner.name, "process": corner.process, "temp_c": corner.temp, "kit": kit,
            "kit_versions": versions, "library": str(lib), "ngspice": version, "command": command,
            "date": time.strftime("%Y-%m-%d"), "w_um": W_UM, "l_um": list(L_UM), "vds_v": list(VDS_GRID),
            "vgs_v": [VGS_GRID[0], VGS_GRID[-1], VGS_STEP], "ron_vds_v": RON_VDS, "cpu_s": round(cpu, 2),
            "devices": DEVICES}
    (out / f"{corner.name}.json").write_text(json.dumps(meta, indent=1))
    return meta


def build(names: list[str] | None = None, kit: str = "sky130A", out: Path = TABLES, jobs: int = 1,
          limits: Path = LIMITS, command: str = "python3 -m timflip.gmid") -> list[dict]:
    """Every corner asked for (all of the specification's by default), jobs at once, progress shown."""
    kit_paths(kit)
    ngspice_version()
    known = {c.name: c for c in corners(limits)}
    names = list(known) if not names else names
    unknown = [n for n in names if n not in known]
    if unknown:
        raise GmidError(f"corner(s) {', '.join(unknown)} not in {limits} (known: {', '.join(known)})")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    metas, t0 = [], time.time()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {pool.submit(build_corner, known[n], kit, out, command): n for n in names}
        for k, fut in enumerate(as_completed(futs), start=1):
            meta = fut.result()
            metas.append(meta)
            print(f"[tables {k}/{len(names)}] {meta['corner']}: {meta['cpu_s']:.1f} CPU-s -> "
                  f"{out / (meta['corner'] + '.npz')}", flush=True)
    print(f"[tables] {len(names)} corners in {time.time() - t0:.0f} s", flush=True)
    return metas


# ---- lookup ---------------------------------------------------------------------------------

_CACHE: dict[tuple[str, str], dict] = {}


def load(corner: str, tables: Path = TABLES) -> dict[str, np.ndarray]:
    key = (str(Path(tables).resolve()), corner)
    if key not in _CACHE:
        path = Path(tables) / f"{corner}.npz"
        if not path.is_file():
            raise GmidError(f"{path}: no table for corner '{corner}' (build it with `timflip tables`)")
        with np.load(path) as z:
            _CACHE[key] = {k: z[k] for k in z.files}
    return _CACHE[key]


def _bracket(grid: tuple, x: float, name: str, unit: str) -> tuple[int, int, float]:
    """Indices around x in grid and the weight of the upper one; GmidError outside."""
    if not grid[0] <= x <= grid[-1]:
        raise GmidError(f"{name} {x:g} {unit} is outside the table's {grid[0]:g} to {grid[-1]:g} {unit}")
    k = int(np.searchsorted(grid, x, side="right")) - 1
    k = min(k, len(grid) - 2)
    return k, k + 1, (x - grid[k]) / (grid[k + 1] - grid[k])


def _curve(tab: dict, device: str, quantity: str, L: float, VDS: float | None) -> np.ndarray:
    """The quantity against VGS at L and VDS: the log of the value interpolated in log L and in VDS."""
    arr = tab[f"{device}_{quantity}"]
    i0, i1, _ = _bracket(L_UM, L, "L", "um")
    wl = (math.log(L) - math.log(L_UM[i0])) / (math.log(L_UM[i1]) - math.log(L_UM[i0]))
    if quantity == "ron_w":
        row0, row1 = np.log(arr[i0]), np.log(arr[i1])
    else:
        j0, j1, wv = _bracket(VDS_GRID, VDS, "VDS", "V")
        row0 = np.log(arr[i0, j0]) * (1 - wv) + np.log(arr[i0, j1]) * wv
        row1 = np.log(arr[i1, j0]) * (1 - wv) + np.log(arr[i1, j1]) * wv
    return np.exp(row0 * (1 - wl) + row1 * wl)


def _known(device: str, quantity: str) -> None:
    if device not in DEVICES:
        raise GmidError(f"device '{device}' unknown (known: {', '.join(DEVICES)})")
    if quantity not in QUANTITIES:
        raise GmidError(f"quantity '{quantity}' unknown (known: {', '.join(QUANTITIES)})")


def curve(device: str, corner: str, quantity: str, *, L: float, VDS: float | None = None,
          tables: Path = TABLES) -> tuple[np.ndarray, np.ndarray]:
    """(VGS grid, the quantity over it) of one device at one corner, at L (um) and VDS (V; none
    for ron_w): for a caller that looks up many VGS at once."""
    _known(device, quantity)
    if (quantity == "ron_w") != (VDS is None):
        raise GmidError("give VDS, except for ron_w" if VDS is None else f"ron_w is tabled at VDS {RON_VDS:g} V only; give no VDS")
    return np.asarray(VGS_GRID), _curve(load(corner, tables), device, quantity, L, VDS)


def lookup(device: str, corner: str, quantity: str, *, L: float, VDS: float | None = None,
           VGS: float | None = None, gm_id: float | None = None, tables: Path = TABLES) -> float:
    """A quantity of one device at one corner, at L (um), VDS (V; not for ron_w) and either VGS (V)
    or gm_id (1/V, on the side of the curve above its peak: moderate to strong inversion)."""
    _known(device, quantity)
    if (VGS is None) == (gm_id is None):
        raise GmidError("give exactly one of VGS and gm_id")
    if quantity == "ron_w":
        if VDS is not None:
            raise GmidError(f"ron_w is tabled at VDS {RON_VDS:g} V only; give no VDS")
        if gm_id is not None:
            raise GmidError("ron_w is looked up by VGS")
    elif VDS is None:
        raise GmidError("give VDS")
    tab = load(corner, tables)
    ys = _curve(tab, device, quantity, L, VDS)
    vgs = np.asarray(VGS_GRID)
    if gm_id is not None:
        g = _curve(tab, device, "gm_id", L, VDS)
        k = int(np.argmax(g))
        gs, vs = g[k:][::-1], vgs[k:][::-1]       # rising gm/ID against falling VGS past the peak
        if not gs[0] <= gm_id <= gs[-1]:
            raise GmidError(f"gm/ID {gm_id:g} 1/V is outside the table's {gs[0]:.3g} to {gs[-1]:.3g} 1/V "
                            f"({device}, {corner}, L {L:g} um, VDS {VDS:g} V)")
        VGS = float(np.interp(gm_id, gs, vs))
    _bracket(VGS_GRID, VGS, "VGS", "V")
    return float(np.exp(np.interp(VGS, vgs, np.log(ys))))


def worst(values: dict[str, float], sense: str) -> tuple[str, float]:
    """The worst corner of {corner: value}: the least for sense 'min' (a figure that must stay
    high), the greatest for 'max'; ties go to the first corner given."""
    if sense not in ("min", "max"):
        raise GmidError(f"sense must be 'min' or 'max', got {sense!r}")
    if not values:
        raise GmidError("no corner to pick from")
    pick = min if sense == "min" else max
    name = pick(values, key=lambda c: values[c])
    return name, values[name]


# A shared machine keeps cores for others: at most MAX_JOBS corners at once unless --jobs says more.
MAX_JOBS = 4


def default_jobs(count: int) -> int:
    """Corners at once by default: min(count, MAX_JOBS, available cores), at least 1."""
    return max(1, min(count, MAX_JOBS, len(os.sched_getaffinity(0))))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="timflip tables", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="*", help="corner names (default: every corner of the specification)")
    ap.add_argument("--kit", default=os.environ.get("PDK", "sky130A"), help="PDK name (default $PDK or sky130A)")
    ap.add_argument("--out", default=str(TABLES), help=f"folder of the tables (default {TABLES})")
    ap.add_argument("--jobs", type=int, help=f"corners at once, one ngspice each (default: the corners, "
                                               f"{MAX_JOBS} or the cores, whichever is least)")
    ap.add_argument("--limits", default=str(LIMITS), help=f"specification with its corners (default {LIMITS})")
    args = ap.parse_args(argv)
    command = "python3 -m timflip.gmid" + (f" --corners {' '.join(args.corners)}" if args.corners else "") + \
              (f" --kit {args.kit}" if args.kit != "sky130A" else "")
    try:
        jobs = args.jobs or default_jobs(len(args.corners or corners(Path(args.limits))))
        build(args.corners, args.kit, Path(args.out), jobs, Path(args.limits), command)
    except GmidError as err:
        print(f"timflip tables: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
