"""Convergence of a bench deck's figures."""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from timflip.netlist import pdk_root

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = ("present", "gear3", "default")
GEAR3 = "option method=gear reltol=1e-3"
LIMIT = 0.02
FLOOR = 1e-9
_FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S*)")
_ECHO = re.compile(r'^\s*echo\s+"([a-z][a-z0-9_]*) = ', re.M)


class ConvergeError(Exception):
    """A deck, a netlist or an output that cannot be used; the message is one line."""


def option_index(lines: list[str]) -> int:
    """Index of the deck's one `option` line inside .control."""
    inside, found = False, []
    for k, line in enumerate(lines):
        word = line.strip().lower()
        inside = (inside or word.startswith(".control")) and not word.startswith(".endc")
        if inside and line.lstrip().startswith("option "):
            found.append(k)
    if len(found) != 1:
        raise ConvergeError(f"the deck holds {len(found)} `option` lines inside .control, exactly 1 is needed")
    return found[0]


def rewrite(text: str, setting: str, process: str, temp: float, vdd: float, netlists: Path,
            base: Path | None = None) -> str:
    """The deck for one run: setting, corner, temperature, vdd and the netlists' absolute paths.
    Other relative includes are taken from base, the deck's own folder."""
    lines = text.splitlines()
    k = option_index(lines)
    if setting == "gear3":
        lines[k] = GEAR3
    elif setting == "default":
        del lines[k]
    libs = [k for k, line in enumerate(lines) if re.match(r"\.lib\s+\S+\s+\S+\s*$", line, re.I)]
    params = [k for k, line in enumerate(lines) if re.match(r"\.param\s+vdd\s*=", line, re.I)]
    if len(libs) != 1 or len(params) != 1:
        raise ConvergeError(f"the deck holds {len(libs)} `.lib FILE CORNER` and {len(params)} `.param vdd=` lines, "
                            "exactly 1 of each is needed")
    lines[params[0]] = f".param vdd={vdd:g}"
    for k, line in enumerate(lines):
        cell = re.match(r"\.include\s+\S*build/netlist/(\w+)\.spice\s*$", line, re.I)
        if cell:
            path = (netlists / f"{cell.group(1)}.spice").resolve()
            if not path.is_file():
                raise ConvergeError(f"{path}: netlist not found")
            lines[k] = f".include {path}"
            continue
        other = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if other and base is not None and not Path(other.group(1)).is_absolute():
            path = (base / other.group(1)).resolve()
            if not path.is_file():
                raise ConvergeError(f"{path}: included file not found")
            lines[k] = f".include {path}"
    lines[libs[0]] = " ".join(lines[libs[0]].split()[:2] + [process])
    lines.insert(libs[0] + 1, f".temp {temp:g}")
    return "\n".join(lines) + "\n"


def deck_figures(text: str) -> set[str]:
    """Names of the figures a deck echoes as `name = ...`."""
    # Keep to the echoed names, because ngspice prints every meas result in the same form.
    return set(_ECHO.findall(text))


def figures(text: str, names: set[str]) -> dict[str, float]:
    """The `name = number` lines of a run's output whose names the deck echoes."""
    out = {}
    for num, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise ConvergeError(f"line {num}: {name} = {value!r} is not a number")
        if name in out:
            raise ConvergeError(f"line {num}: {name} printed twice")
        out[name] = number
    return out


def judge(code: int, text: str, names: set[str]) -> tuple[dict[str, float], str | None]:
    """(figures, reason the run failed or None) of one finished run."""
    try:
        found = figures(text, names)
    except ConvergeError as err:
        return {}, str(err)
    errors = [line for line in text.splitlines() if line.startswith("cmp: error")]
    if errors:
        return found, errors[0]
    if code != 0:
        return found, f"exit {code}"
    return found, None if found else "no figure printed"


def compare(ref: dict[str, float], other: dict[str, float]) -> tuple[float, str, list[str]]:
    """(largest relative difference, the figure giving it, figures missing) against the reference."""
    largest, worst = 0.0, ""
    for name, x_ref in ref.items():
        if name in other:
            diff = abs(other[name] - x_ref) / max(abs(x_ref), FLOOR)
            if diff > largest or not worst:
                largest, worst = diff, name
    return largest, worst, [name for name in ref if name not in other]


def state(failed: bool, largest: float, missing: list[str]) -> str:
    if failed:
        return "failed"
    if missing:
        return "missing figures: " + ", ".join(missing)
    return "over 2 %" if largest > LIMIT else "ok"


def cheapest(cpu: dict[str, float], good: dict[str, bool]) -> str | None:
    """The setting with the least total CPU-s among those within the limit everywhere."""
    fits = [name for name in cpu if good[name]]
    return min(fits, key=lambda name: cpu[name]) if fits else None


def run(folder: Path) -> tuple[int, float, str]:
    """(exit code, CPU-s, output) of ngspice on folder/deck.sp, on one thread."""
    with open(folder / "run.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime, (folder / "run.log").read_text(errors="replace")


def corner(text: str) -> tuple[str, float]:
    process, _, temp = text.partition(":")
    try:
        if re.fullmatch(r"[a-z]+", process):
            return process, float(temp)
    except ValueError:
        pass
    raise argparse.ArgumentTypeError(f"corner {text!r} is not PROCESS:TEMP, e.g. tt:27")


def converge(deck: Path, corners: list, vdds: list[float], jobs: int, out: Path, netlists: Path) -> int:
    # check tools and inputs
    if shutil.which("ngspice") is None:
        raise ConvergeError("ngspice not found on PATH")
    spinit = pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not spinit.is_file():
        raise ConvergeError(f"{spinit}: spinit of the kit not found")
    try:
        text = deck.read_text()
    except OSError:
        raise ConvergeError(f"{deck}: deck not found") from None
    names = deck_figures(text)
    if not names:
        raise ConvergeError(f'{deck}: no `echo "name = ..."` figure line in the deck')

    # write one folder per run
    points = [(process, temp, vdd) for process, temp in corners for vdd in vdds]
    runs = {}
    for setting in SETTINGS:
        for process, temp, vdd in points:
            body = rewrite(text, setting, process, temp, vdd, netlists, deck.resolve().parent)
            folder = out / f"{setting}_{process}_{temp:g}_{vdd:g}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(body)
            shutil.copy(spinit, folder / ".spiceinit")
            runs[setting, process, temp, vdd] = folder

    # run them, jobs at once
    done = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(run, folder): key for key, folder in runs.items()}
        for count, future in enumerate(as_completed(futures), start=1):
            key = futures[future]
            code, cpu, log = future.result()
            found, reason = judge(code, log, names)
            done[key] = {"folder": str(runs[key]), "exit": code, "cpu_s": round(cpu, 2), "failed": reason,
                         "figures": found}
            print(f"converge: [{count}/{len(runs)}] {key[0]} {key[1]}:{key[2]:g} {key[3]:g} V: exit {code}, "
                  f"{cpu:.1f} CPU-s, {len(found)} figures" + (f", failed ({reason})" if reason else ""), flush=True)

    # compare every point with the reference
    rows = ["| setting | corner | vdd (V) | CPU-s | largest difference (%) | figure | state |",
            "|---|---|---|---|---|---|---|"]
    good = {setting: True for setting in SETTINGS}
    for setting in SETTINGS:
        for process, temp, vdd in points:
            ref, this = done[SETTINGS[0], process, temp, vdd], done[setting, process, temp, vdd]
            largest, worst, missing = compare(ref["figures"], this["figures"])
            verdict = state(bool(ref["failed"] or this["failed"]), largest, missing)
            good[setting] &= verdict == "ok"
            shown = f"{100 * largest:.3g} | {worst}"
            if setting == SETTINGS[0] or verdict == "failed":
                shown = "reference | " if setting == SETTINGS[0] else " | "
            rows.append(f"| {setting} | {process}:{temp:g} | {vdd:g} | {this['cpu_s']:.1f} | {shown} | {verdict} |")
    cpu = {setting: sum(done[setting, *point]["cpu_s"] for point in points) for setting in SETTINGS}
    rows.append("")
    rows += [f"{setting}: {cpu[setting]:.1f} CPU-s in all, " + ("within 2 %" if good[setting] else "not within 2 %")
             + " at every point" for setting in SETTINGS]
    rows.append(f"cheapest setting within 2 % at every point: {cheapest(cpu, good) or 'none'}")

    # report
    table = "\n".join(rows) + "\n"
    print(table, end="")
    (out / "convergence.md").write_text(f"# Convergence of {deck.name}\n\n" + table)
    (out / "convergence.json").write_text(json.dumps(
        [{"setting": s, "process": p, "temp_c": t, "vdd_v": v, **done[s, p, t, v]} for s, p, t, v in done], indent=1))
    return 0 if all(not done[SETTINGS[0], *point]["failed"] for point in points) else 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m timflip.converge", description=__doc__.splitlines()[0])
    ap.add_argument("deck", type=Path, help="bench deck, e.g. benches/cmp.sp")
    ap.add_argument("--corner", type=corner, action="append", required=True,
                    help="process and temperature, e.g. tt:27 (repeat for more)")
    ap.add_argument("--vdd", type=float, action="append", required=True, help="supply in V (repeat for more)")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (default 1)")
    ap.add_argument("--out", type=Path, default=Path("build/converge"), help="output folder (default build/converge)")
    ap.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted",
                    help="cells from build/extracted (default) or build/netlist")
    args = ap.parse_args(argv)
    netlists = ROOT / "build" / ("extracted" if args.netlist == "extracted" else "netlist")
    try:
        return converge(args.deck, args.corner, args.vdd, args.jobs, args.out, netlists)
    except ConvergeError as err:
        print(f"converge: error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
