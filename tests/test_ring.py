"""Ring figures of the cmp bench's delivery part"""

import ast
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from timflip import ring
from timflip.ring import main, read_data, read_release

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "ring"
HEADER = " time            v(b)            v(xsrc.t)      "

# synthetic run: release at 10 us, t ramps at 0.1 mV/us through -12 mV there
S = 10e-6
P = -12.3
STEP = 5e-9
OMEGA = 2 * math.pi * 1e6
TAU = 1e-6
A = 42.6e-3


def t_ramp(time):
    return -13e-3 + 100 * time


def damped(time, amplitude=A, tau=TAU):
    x = time - S
    return amplitude * math.exp(-x / tau) * math.sin(OMEGA * x) if x > 0 else 0.0


def synthetic(end=S + 25e-6, offset=damped):
    rows = []
    for k in range(round(end / STEP) + 1):
        time = k * STEP
        rows.append((time, t_ramp(time) + offset(time), t_ramp(time)))
    return rows


def write_run(folder, rows, release_lines=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = [HEADER] + ["".join(f"{value: .8e} " for value in row) for row in rows]
    (folder / "ring_n.dat").write_text("\n".join(text) + "\n")
    if release_lines is None:
        release_lines = [f"cmp: ring_n: release {S:e} s, release point {P:e} mV"]
    (folder / "run.log").write_text("\n".join(["cmp: delivery: done", *release_lines, "tdlv_n_us = 41.2"]) + "\n")
    return folder


def figures_of(folder, capsys):
    capsys.readouterr()
    rc = main([str(folder)])
    lines = capsys.readouterr().out.splitlines()
    found = {}
    for line in lines:
        if " = " in line and not line.startswith("ring:"):
            name, value = line.split(" = ")
            found[name] = float(value)
    print(f"  exit {rc}: {found or lines[-1]}")
    assert not [line for line in lines if "error" in line and not line.startswith("ring: error: ")]
    return rc, lines, found


def failure(folder, capsys):
    rc, lines, found = figures_of(folder, capsys)
    assert rc == 1 and len(lines) == 1 and lines[0].startswith("ring: error: ") and not found
    return lines[0]


@pytest.fixture(autouse=True)
def no_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


# known ring
def test_damped_ring_by_hand(tmp_path, capsys):
    # Lowest B, on the ring's first negative lobe, where tan(w x) = w tau:
    #   phi = atan(2 pi 1 MHz * 1 us) = 1.41297 rad, sin(phi) = 0.98757
    #   x = (pi + phi) / w = 0.724880 us, exp(-x / tau) = 0.484383
    #   B - t = -42.6 mV * 0.484383 * 0.98757 = -20.3782 mV
    #   t = -12 mV + 0.1 mV/us * 0.724880 us = -11.9275 mV, so B = -32.3057 mV
    #   ring_n_mv = -12.3 mV + 32.3057 mV = 20.0057 mV
    # The 5 ns grid misses x by at most 2.5 ns, which raises the sampled minimum by half the
    # curvature (8.1e11 V/s2) times 2.5 ns squared, 2.5 uV.
    # Settling: 42.6 mV exp(-dt / 1 us) = 1 mV gives dt = ln(42.6) us = 3.75185 us. A was chosen so
    # that this lands just past the peak of |sin| at 3.75 us, so the last sample at or over 1 mV
    # lies within one sample spacing of it.
    rc, lines, found = figures_of(write_run(tmp_path, synthetic()), capsys)
    assert rc == 0
    assert found["ring_n_mv"] == pytest.approx(20.0057, abs=0.003)
    assert abs(found["settle_n_us"] - 3.75185) <= 1e6 * STEP
    assert lines[0].startswith("ring: 7001 samples")
    assert sum(line.startswith("ring: ") for line in lines) == 3


def test_ring_that_never_settles_fails(tmp_path, capsys):
    # end on a peak of the sine, 25.25 us after the release, with tau at 50 us
    rows = synthetic(end=S + 25.25e-6, offset=lambda time: damped(time, tau=50e-6))
    says = failure(write_run(tmp_path, rows), capsys)
    assert "never settles" in says and "ring_n.dat" in says


def test_no_ring_settles_at_zero(tmp_path, capsys):
    rc, _, found = figures_of(write_run(tmp_path, synthetic(offset=lambda time: 0.0)), capsys)
    assert rc == 0 and found["settle_n_us"] == 0
    assert found["ring_n_mv"] == pytest.approx(P + 12.0, abs=1e-6)


# bound of 1 mV
@pytest.mark.parametrize("blip_mv, settle_us", [(1.001, 8.0), (0.999, 3.75)])
def test_blip_just_past_and_just_inside_the_bound(tmp_path, capsys, blip_mv, settle_us):
    def offset(time):
        return -blip_mv * 1e-3 if abs(time - S - 8e-6) < STEP / 2 else damped(time)
    rc, _, found = figures_of(write_run(tmp_path, synthetic(offset=offset)), capsys)
    assert rc == 0 and found["settle_n_us"] == pytest.approx(settle_us, abs=1e-6)


# deeper of two minima
@pytest.mark.parametrize("first_mv, second_mv", [(40.0, 30.0), (30.0, 40.0)])
def test_deeper_of_two_minima(tmp_path, capsys, first_mv, second_mv):
    def offset(time):
        dip = lambda centre, depth: -depth * 1e-3 * math.exp(-((time - centre) / 0.3e-6) ** 2)
        return dip(S + 3e-6, first_mv) + dip(S + 12e-6, second_mv)
    rc, lines, found = figures_of(write_run(tmp_path, synthetic(offset=offset)), capsys)
    deeper = S + (3e-6 if first_mv > second_mv else 12e-6)
    assert rc == 0
    assert found["ring_n_mv"] == pytest.approx(P + 40.0 - 1e3 * t_ramp(deeper), abs=1e-4)
    assert f"at {1e6 * deeper:.6g} us" in next(line for line in lines if line.startswith("ring: lowest B"))


# inputs that cannot be used
def test_missing_files_fail(tmp_path, capsys):
    folder = write_run(tmp_path, synthetic())
    (folder / "ring_n.dat").unlink()
    assert "ring_n.dat: no such file" in failure(folder, capsys)
    (folder / "run.log").unlink()
    assert "run.log: no such file" in failure(folder, capsys)


@pytest.mark.parametrize("lines, says", [
    ([], "run.log: no line 'cmp: ring_n: release"),
    (["cmp: ring_n: release 1e-05 s, release point -12.3 mV"] * 2, "run.log: 2 release lines"),
    (["cmp: ring_n: release 1.0.0e-05 s, release point -12.3 mV"], "run.log: line 2:"),
    (["cmp: ring_n: release 1e-05 s, release point -12.3x mV"], "run.log: line 2:"),
])
def test_bad_release_line_fails(tmp_path, capsys, lines, says):
    assert says in failure(write_run(tmp_path, synthetic(), lines), capsys)


@pytest.mark.parametrize("change, says", [
    (lambda line: line.replace("e-", "e-e", 1), "line 101: '"),
    (lambda line: line.replace("e", "x", 1), "is not a number"),
    (lambda line: " ".join(line.split()[:2]), "line 101: 2 columns, 3 expected"),
    (lambda line: line + " 0", "line 101: 4 columns, 3 expected"),
    (lambda line: " nan " + " ".join(line.split()[1:]), "'nan' is not a number"),
], ids=["exponent", "letter", "two columns", "four columns", "nan"])
def test_garbled_data_fails(tmp_path, capsys, change, says):
    folder = write_run(tmp_path, synthetic())
    path = folder / "ring_n.dat"
    lines = path.read_text().splitlines()
    lines[100] = change(lines[100])
    path.write_text("\n".join(lines) + "\n")
    assert says in failure(folder, capsys)


def test_time_going_back_fails(tmp_path, capsys):
    rows = synthetic()
    rows[50], rows[51] = rows[51], rows[50]
    assert "line 53: time" in failure(write_run(tmp_path, rows), capsys)


def test_repeated_time_is_read(tmp_path, capsys):
    # a breakpoint's time written twice, as ngspice does, leaves the figures as they were
    rows = synthetic()
    rc_once, _, once = figures_of(write_run(tmp_path / "once", rows), capsys)
    rows.insert(51, rows[50])
    rc_twice, _, twice = figures_of(write_run(tmp_path / "twice", rows), capsys)
    assert rc_once == rc_twice == 0 and twice == once


def test_header_is_needed(tmp_path, capsys):
    folder = write_run(tmp_path, synthetic())
    path = folder / "ring_n.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    assert "line 1:" in failure(folder, capsys)


@pytest.mark.parametrize("end, release, says", [
    (S + 19.9e-6, S, "before the release"),
    (S + 25e-6, 40e-6, "outside the data"),
])
def test_short_window_and_release_outside_fail(tmp_path, capsys, end, release, says):
    line = f"cmp: ring_n: release {release:e} s, release point {P} mV"
    assert says in failure(write_run(tmp_path, synthetic(end=end), [line]), capsys)


def test_window_ending_exactly_at_twenty_us(tmp_path, capsys):
    rc, _, _ = figures_of(write_run(tmp_path, synthetic(end=S + 20e-6)), capsys)
    assert rc == 0


# file written by ngspice
def test_ngspice_file_parses(tmp_path, capsys):
    # tests/cases/ring/ring_n.sp wrote ring_n.dat and, as its output, run.txt (ngspice 45, -b)
    shutil.copy(CASE / "ring_n.dat", tmp_path / "ring_n.dat")
    shutil.copy(CASE / "run.txt", tmp_path / "run.log")
    assert (CASE / "ring_n.dat").read_text().splitlines()[0] == HEADER
    rows = read_data(tmp_path / "ring_n.dat")
    assert len(rows) == 268 and rows[-1][0] == 24e-6
    assert read_release(tmp_path / "run.log") == (2e-6, -4.99498)

    # lowest B -38.6053904 mV at 2.04188 us; last |b - t| over 1 mV at 2.28095237 us
    rc, _, found = figures_of(tmp_path, capsys)
    assert rc == 0
    assert found["ring_n_mv"] == pytest.approx(-4.99498 + 38.6053904, abs=1e-3)
    assert found["settle_n_us"] == pytest.approx(0.28095237, abs=1e-5)


# plain script
def test_standard_library_only():
    tree = ast.parse(Path(ring.__file__).read_text())
    names = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    names |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    print(f"  imports {sorted(names)}")
    assert names <= set(sys.stdlib_module_names)


def test_runs_as_a_script_in_signoff_dir(tmp_path):
    folder = write_run(tmp_path / "run", synthetic())
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    done = subprocess.run([sys.executable, "src/timflip/ring.py"], cwd=ROOT, capture_output=True, text=True,
                          env=environment | {"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0 and "ring_n_mv = " in done.stdout and "settle_n_us = " in done.stdout
    (folder / "run.log").unlink()
    done = subprocess.run([sys.executable, "src/timflip/ring.py", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, env={key: value for key, value in environment.items() if key != "SIGNOFF_DIR"})
    assert done.returncode == 1 and done.stdout.startswith("ring: error: ") and done.stdout.count("\n") == 1
