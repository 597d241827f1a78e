"""Run a bench deck once on behavioural stand-ins (shared by the bench tests)"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)
LIB = re.compile(r"^\.lib .*$", re.M)


def run_bench(tmp_path, bench, cells, lib=""):
    """Run benches/BENCH.sp in a copy of the tree and return (exit code, output, figures).

    cells maps a cell name to its stand-in in tests/cases, or to None for a netlist without the
    cell. The deck's .lib line is replaced by lib (no models are loaded). Figures are the deck's
    "name = number" lines, without ngspice's own meas results (m_...)."""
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

    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text(SPICEINIT)
    print(f"{bench} bench: {', '.join(str(s) for s in cells.values())}", flush=True)
    proc = subprocess.run(["ngspice", "-b", f"../benches/{bench}.sp"], cwd=run, capture_output=True,
                          text=True, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    out = proc.stdout + proc.stderr
    (run / "run.log").write_text(out)

    figures = {name: float(value) for name, value in LINE.findall(proc.stdout) if not name.startswith("m_")}
    print(f"{bench} bench: exit {proc.returncode}, {len(figures)} figures", flush=True)
    return proc.returncode, out, figures
