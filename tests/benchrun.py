"""Bench runs on stand-ins"""

import re
import shutil
import subprocess
from pathlib import Path

from timflip.source import main as write_source

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "spec" / "reference.toml"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)
LIB = re.compile(r"^\.lib .*$", re.M)
PATH = "/usr/local/bin:/usr/bin:/bin"

# the files of make source, with their options
SOURCES = {"transducer.spice": [], "transducer_n.spice": ["--phase", "180", "--name", "transducer_n"]}


def figures_of(text):
    """The "name = number" lines of an output, without ngspice's own meas results (m_...)."""
    return {name: float(value) for name, value in LINE.findall(text) if not name.startswith("m_")}


def run_bench(tmp_path, bench, cells, lib="", source=True):
    """Run benches/BENCH.sp in a copy of the tree and return (exit code, output, figures).

    cells maps a cell name to its stand-in in tests/cases, or to None for a netlist without the
    cell; a cell left out of cells has no netlist file at all. The deck's .lib line is replaced by
    lib (no models are loaded). source False leaves build/source empty."""
    (tmp_path / "benches").mkdir()
    deck, count = LIB.subn(lib, (ROOT / "benches" / f"{bench}.sp").read_text())
    assert count == 1, "the deck's .lib line was not found"
    (tmp_path / "benches" / f"{bench}.sp").write_text(deck)

    # place the stand-ins where the deck includes the cells
    netlist = tmp_path / "build" / "netlist"
    netlist.mkdir(parents=True)
    for cell, standin in cells.items():
        if standin is None:
            (netlist / f"{cell}.spice").write_text(f"* no {cell} here\n")
        else:
            shutil.copy(CASES / standin, netlist / f"{cell}.spice")

    # write the transducer files as make source does
    folder = tmp_path / "build" / "source"
    folder.mkdir(parents=True)
    if source:
        for name, options in SOURCES.items():
            assert write_source([str(SPEC), *options, "-o", str(folder / name)]) == 0

    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text(SPICEINIT)
    print(f"{bench} bench: {', '.join(str(s) for s in cells.values())}", flush=True)
    proc = subprocess.run(["ngspice", "-b", f"../benches/{bench}.sp"], cwd=run, capture_output=True,
                          text=True, env={"PATH": PATH, "OMP_NUM_THREADS": "1"})
    out = proc.stdout + proc.stderr
    (run / "run.log").write_text(out)

    figures = figures_of(proc.stdout)
    print(f"{bench} bench: exit {proc.returncode}, {len(figures)} figures", flush=True)
    return proc.returncode, out, figures


def run_post(tmp_path, command):
    """Run a bench's post script on the run folder of run_bench, as signoff does after each run:
    from the project's root, with SIGNOFF_DIR set. Returns (exit code, output, figures)."""
    proc = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": PATH, "SIGNOFF_DIR": str(tmp_path / "run")})
    out = proc.stdout + proc.stderr
    figures = figures_of(proc.stdout)
    print(f"post {command}: exit {proc.returncode}, {len(figures)} figures", flush=True)
    return proc.returncode, out, figures
