"""benches/cmp.sp measures what it says: run on behavioural stand-ins of adiode_n (tests/cases/).

1. adiode_n_standin.spice: trips at -9 mV (on) and -4 mV (off), gates 100 ns (on) and 200 ns (off)
   after the trip, 1 uA from VRECT with EN high. The deck must report those within 5 %, each on its
   own edge (a swapped edge or a factor 2 fails), at VRECT 3.7 V and 1.7 V.
2. adiode_n_dead.spice: gates never switch. The deck must exit non-zero, say 'cmp: error:' and print
   no trip, delay or iq figure.

Each case copies the deck unchanged into a temporary tree (benches/cmp.sp, build/netlist/adiode_n.spice
= the stand-in) and runs `ngspice -b` once in its own folder, one thread. The deck's .lib line loads
the sky130 models from /opt/pdk (unused by the stand-ins); .spiceinit sets hsa and skips model checks.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cmp.sp"
CASES = ROOT / "tests" / "cases"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)
FIGURES = ("trip_on_n_mv", "trip_off_n_mv", "offset_n_mv", "delay_n_on_ns", "delay_n_off_ns",
           "delay_n_ns", "delay_n_low_ns", "iq_n_idle_ua", "iq_n_en_ua")


def run_deck(tmp_path, standin):
    """Run the deck on one stand-in; return (exit code, output, {name: float} of 'name = number' lines)."""
    (tmp_path / "benches").mkdir()
    shutil.copy(DECK, tmp_path / "benches" / "cmp.sp")
    netlist = tmp_path / "build" / "netlist"
    netlist.mkdir(parents=True)
    shutil.copy(CASES / standin, netlist / "adiode_n.spice")
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text(SPICEINIT)
    proc = subprocess.run(["ngspice", "-b", "../benches/cmp.sp"], cwd=run, capture_output=True,
                          text=True, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    out = proc.stdout + proc.stderr
    (run / "run.log").write_text(out)
    figures = {}
    for name, value in LINE.findall(proc.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return proc.returncode, out, figures


def test_known_trips_delays_and_iq(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_standin.spice")
    assert rc == 0, out[-3000:]
    assert "cmp: error" not in out
    assert fig["trip_on_n_mv"] == pytest.approx(-9.0, abs=0.1)
    assert fig["trip_off_n_mv"] == pytest.approx(-4.0, abs=0.1)
    assert fig["offset_n_mv"] == fig["trip_off_n_mv"]
    assert fig["delay_n_on_ns"] == pytest.approx(100.0, rel=0.05)
    assert fig["delay_n_off_ns"] == pytest.approx(200.0, rel=0.05)
    assert fig["delay_n_ns"] == pytest.approx(200.0, rel=0.05)
    assert fig["delay_n_low_ns"] == pytest.approx(200.0, rel=0.05)
    assert fig["iq_n_en_ua"] == pytest.approx(1.0, rel=0.01)
    assert abs(fig["iq_n_idle_ua"]) < 1e-3
    # row 'delay' reads cmp.delay_ns: it must stay unprinted until both diodes exist
    assert "delay_ns" not in fig and "offset_mv" not in fig


def test_dead_cell_fails(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_dead.spice")
    assert rc != 0
    assert "cmp: error:" in out
    assert not set(FIGURES) & set(fig), f"figures printed for a dead cell: {set(FIGURES) & set(fig)}"
