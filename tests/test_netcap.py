"""Net capacitance from extracted netlists."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from timflip.netcap import NetcapError, main, net_caps, wiring

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "netcap_small.spice"
SRC = Path(__file__).resolve().parents[1] / "src"


def _netlist(folder: Path, name: str, *cards: str) -> Path:
    path = folder / name
    path.write_text("* netcap test netlist\n.subckt cell x a b\n" + "\n".join(cards) + "\n.ends cell\n")
    return path


def _cli(capsys, argv):
    # Clear the progress lines from capsys first, so that only the CLI output is compared.
    # They are printed again afterwards.
    earlier = capsys.readouterr().out
    status = main(argv)
    captured = capsys.readouterr()
    print(earlier + captured.out + captured.err, end="")
    return status, captured.out.splitlines(), captured.err.strip()


def test_small_case_sums_by_hand():
    print(f"reading {SMALL.name}")
    caps = net_caps(SMALL)

    # A: C0 1.5 + C2 2 to VSS, C1 0.25 to B, C3 500a to g, C5 to itself ignored
    print("checking A, B, g and VSS against hand sums")
    assert caps["A"] == pytest.approx({"VSS": 3.5, "B": 0.25, "g": 0.5})
    assert caps["B"] == pytest.approx({"A": 0.25, "VSS": 3.0})
    assert caps["g"] == pytest.approx({"A": 0.5, "VSS": 1.0})
    assert caps["VSS"] == pytest.approx({"A": 3.5, "g": 1.0, "B": 3.0})
    assert wiring(SMALL, "A") == pytest.approx(4.25)
    assert wiring(SMALL, "VSS") == pytest.approx(7.5)

    # check a net on a device only
    print("checking that quiet, a gate with no capacitor, gives 0 fF")
    assert wiring(SMALL, "quiet") == 0.0


def test_cli_line(capsys):
    print("running the CLI on A and quiet")
    status, lines, _ = _cli(capsys, [str(SMALL), "A", "quiet"])
    assert status == 0
    assert lines == ["netcap: A 4.25 fF (VSS 3.50, g 0.50, B 0.25)", "netcap: quiet 0.00 fF"]


def test_module_runs_as_a_program():
    print("running python -m timflip.netcap on B --top 1")
    environment = {**os.environ, "PYTHONPATH": str(SRC)}
    done = subprocess.run([sys.executable, "-m", "timflip.netcap", str(SMALL), "B", "--top", "1"],
                          capture_output=True, text=True, env=environment, timeout=60)
    print(done.stdout.strip())
    assert done.returncode == 0
    assert done.stdout == "netcap: B 3.25 fF (VSS 3.00)\n"


@pytest.mark.parametrize("cards", [("C0 x a 1.25f", "C1 x b 3.5f"), ("C1 x b 3.5f", "C0 x a 1.25f")])
def test_top_neighbour_is_the_larger(tmp_path, capsys, cards):
    print(f"cards in order {cards}")
    path = _netlist(tmp_path, "order.spice", *cards)
    status, lines, _ = _cli(capsys, [str(path), "x", "--top", "1"])
    assert status == 0
    assert lines == ["netcap: x 4.75 fF (b 3.50)"]


@pytest.mark.parametrize("bound, status", [("0.3", 0), ("0.2999", 1)])
def test_max_bound(tmp_path, capsys, bound, status):
    # Use 0.1 + 0.2 because as floats they add to just over 0.3.
    path = _netlist(tmp_path, "bound.spice", "C0 x a 0.1f", "C1 x b 0.2f")
    print(f"x carries 0.3 fF, bound {bound}, expecting exit {status}")
    code, lines, _ = _cli(capsys, [str(path), "x", "--max", f"x={bound}"])
    assert code == status
    assert lines[0].endswith(f" over {bound} fF") == (status == 1)


@pytest.mark.parametrize("value, femtofarads", [("2", 2e15), ("3p", 3000.0), ("12a", 0.012),
                                                ("1.2e-15", 1.2), ("0.5F", 0.5), ("4n", 4e6),
                                                ("1u", 1e9), ("1m", 1e12)])
def test_suffixes(tmp_path, value, femtofarads):
    print(f"{value} reads as {femtofarads} fF")
    path = _netlist(tmp_path, "suffix.spice", f"C0 x a {value}")
    assert wiring(path, "x") == pytest.approx(femtofarads)


def _fails(capsys, argv, message):
    with pytest.raises(NetcapError, match=message):
        wiring(argv[0], argv[1])
    status, _, error = _cli(capsys, argv)
    assert status == 2
    assert error.startswith("netcap: error: ") and "\n" not in error
    assert re.search(message, error)


def test_missing_file_fails(tmp_path, capsys):
    print("asking for a netlist that is not there")
    _fails(capsys, [str(tmp_path / "nosuch.spice"), "x"], r"nosuch\.spice: netlist not found")


@pytest.mark.parametrize("card, message", [("C1 x b 1.2x", "value '1.2x' is not a number"),
                                           ("C1 x b 3fF", "value '3fF' is not a number"),
                                           ("C1 x b", "has 3 fields")])
def test_garbled_capacitor_fails(tmp_path, capsys, card, message):
    print(f"reading the card '{card}'")
    path = _netlist(tmp_path, "garbled.spice", "C0 x a 1f", card)
    _fails(capsys, [str(path), "x"], rf"garbled\.spice:4: capacitor C1 .*{message}")


def test_unknown_net_fails(capsys):
    print("asking for a net that is in no card")
    _fails(capsys, [str(SMALL), "nowhere"], r"unknown net 'nowhere'")


def test_no_subckt_fails(tmp_path, capsys):
    print("reading capacitors with no .subckt line")
    path = tmp_path / "bare.spice"
    path.write_text("C0 x a 1f\n")
    _fails(capsys, [str(path), "x"], r"no \.subckt line")


def test_ngspice_agrees(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    case = CASES / "netcap_ac.spice"
    shutil.copy(case, tmp_path / case.name)
    netcap_ff = wiring(case, "n1")
    print(f"netcap gives n1 {netcap_ff:.3f} fF")

    # drive n1 with 1 V at 1 MHz and ground every other port
    ports = next(line.split()[2:] for line in case.read_text().splitlines() if line.startswith(".subckt"))
    pins = " ".join(port if port == "n1" else "0" for port in ports)
    deck = tmp_path / "netcap_ac.cir"
    deck.write_text(f"""* netcap cross-check, 1 V AC on n1
.include {case.name}
X1 {pins} acnet
Vsrc n1 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let isrc = mag(vsrc#branch)
print isrc
quit
.endc
.end
""")
    print("running ngspice")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=environment, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    match = re.search(r"^isrc\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert match, done.stdout

    # compare C = |I| / (2 pi f V)
    ngspice_ff = float(match.group(1)) / (2 * math.pi * 1e6 * 1.0) * 1e15
    print(f"ngspice gives n1 {ngspice_ff:.3f} fF")
    assert ngspice_ff == pytest.approx(netcap_ff, rel=0.01)
