"""benches/cmp.sp measures what it says: run on behavioural stand-ins of adiode_n (tests/cases/).

1. adiode_n_standin.spice: trips at -9 mV (on) and -4 mV (off), gates 100 ns (on) and 200 ns (off)
   after the trip, 1 uA from VRECT with EN high; pass switch 2.5 kOhm from B to VSS while gd is high,
   body diode; the delivery rule with FEN low (one turn-on, 200 us minimum on-time, release, held off
   until EN falls). The deck must report trips, delays and iq within 5 %, each on its own edge (a
   swapped edge or a factor 2 fails), at VRECT 3.7 V and 1.7 V, and the delivery figures of the hand
   calculations below.
2. adiode_n_gfslow.spice, adiode_n_gdslow.spice: unequal gates and edges in both orders (gf slower and
   the off edge worse; gd slower and the on edge worse): the deck must pick the worse gate and edge.
3. adiode_n_chatter.spice (no delivery rule): dlv_edges_n > 1, so a row holding it at 1 fails.
4. adiode_n_nodlv.spice (delivery gate never turns on), adiode_n_stuck.spice (never releases),
   adiode_n_dead.spice (never switches), and a netlist without adiode_n: the deck must exit non-zero,
   say 'cmp: error:' (or ngspice its own error) and print no figure of the part that failed.

Each case copies the deck into a temporary tree (benches/cmp.sp, build/netlist/adiode_n.spice = the
stand-in) and runs `ngspice -b` once in its own folder, one thread; .spiceinit sets hsa and skips model
checks. Case 1 runs the deck unchanged: its .lib line loads the sky130 models from /opt/pdk (unused by
the stand-ins, about 10 CPU-s). The other cases replace that line by `.param MC_MM_SWITCH=0` (corner
run) or `=1` (mismatch run), as signoff's header supplies it, and take about 1 CPU-s each.
"""

import math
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
LIB = re.compile(r"^\.lib .*$", re.M)
DLV = ("dlv_edges_n", "i_rel_n_ua", "v_b_min_n_mv")
FIGURES = ("trip_on_n_mv", "trip_off_n_mv", "offset_n_mv", "delay_n_on_ns", "delay_n_off_ns",
           "delay_n_ns", "delay_n_low_ns", "iq_n_idle_ua", "iq_n_en_ua") + DLV

# Delivery part of the deck: 70 uA peak half-sine at 200 Hz out of B, 2 pF on B, VRECT 3.7 V.
IP, F, C = 70e-6, 200.0, 2e-12
# Stand-in: trips -9 mV (on) and -4 mV (off), on delay 100 ns, pass switch 2.5 kOhm.
TRIP_ON, TRIP_OFF, T_ON, RON = -9e-3, -4e-3, 100e-9, 2.5e3


def run_deck(tmp_path, standin, models="kit"):
    """Run the deck on one stand-in; return (exit code, output, {name: float} of 'name = number' lines).

    models: "kit" keeps the deck's .lib line; "corner" or "mismatch" replace it by
    .param MC_MM_SWITCH=0 or 1 (what signoff's header sets)."""
    (tmp_path / "benches").mkdir()
    deck = DECK.read_text()
    if models != "kit":
        deck, n = LIB.subn(".param MC_MM_SWITCH=%d" % (models == "mismatch"), deck)
        assert n == 1, "the deck's .lib line was not found"
    (tmp_path / "benches" / "cmp.sp").write_text(deck)
    netlist = tmp_path / "build" / "netlist"
    netlist.mkdir(parents=True)
    if standin is None:
        (netlist / "adiode_n.spice").write_text("* no adiode_n here\n")
    else:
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


def test_known_trips_delays_iq_and_delivery(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_standin.spice")
    assert rc == 0, out[-3000:]
    assert "cmp: error" not in out
    assert "cmp: corner run" in out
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

    # Delivery, by hand. One turn-on, held 200 us, released, held off: one rising edge.
    assert fig["dlv_edges_n"] == 1
    # Release: after the minimum on-time gd follows the comparator, which releases when B rises past
    # -4 mV; B = -I * RON while the switch is on, so the pass current then is 4 mV / 2.5 kOhm = 1.6 uA.
    # (The source current falls by 70 uA * 2 pi 200 Hz / 2 * 200 ns = 18 nA during the 200 ns off delay.)
    i_rel = abs(TRIP_OFF) / RON * 1e6
    assert i_rel == pytest.approx(1.6)
    assert fig["i_rel_n_ua"] == pytest.approx(i_rel, rel=0.1)
    # Lowest B before the turn-on: B held at 0 V until the half-sine starts, then only the 2 pF takes
    # the current: B = -IP w t^2 / (2 C), w = 2 pi F. It crosses -9 mV at t9 = 0.640 us; the switch
    # closes with gd, 100 ns later: B = -IP w (t9 + 100 ns)^2 / (2 C) = -12.0 mV.
    k = IP * 2 * math.pi * F / (2 * C)
    t9 = math.sqrt(abs(TRIP_ON) / k)
    v_min_mv = -k * (t9 + T_ON) ** 2 * 1e3
    assert v_min_mv == pytest.approx(-12.03, abs=0.01)
    assert fig["v_b_min_n_mv"] == pytest.approx(v_min_mv, abs=0.5)


def test_mismatch_run_skips_the_low_supply_pass(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_standin.spice", models="mismatch")
    assert rc == 0, out[-3000:]
    assert "cmp: mismatch run" in out
    assert "VRECT 1.7 V" not in out
    assert "delay_n_low_ns" not in fig
    assert fig["delay_n_ns"] == pytest.approx(200.0, rel=0.05)
    assert fig["dlv_edges_n"] == 1
    assert fig["i_rel_n_ua"] == pytest.approx(1.6, rel=0.1)


@pytest.mark.parametrize("standin, on, off, worst", [
    # gf 49.9 ns behind gd on both edges; off edge (250) worse than on (150)
    ("adiode_n_gfslow.spice", 150.0, 250.0, 250.0),
    # gd 49.9 ns behind gf on both edges; on edge (350) worse than off (250)
    ("adiode_n_gdslow.spice", 350.0, 250.0, 350.0),
])
def test_worse_gate_and_edge_in_both_orders(tmp_path, standin, on, off, worst):
    rc, out, fig = run_deck(tmp_path, standin, models="corner")
    assert rc == 0, out[-3000:]
    assert fig["delay_n_on_ns"] == pytest.approx(on, rel=0.05)
    assert fig["delay_n_off_ns"] == pytest.approx(off, rel=0.05)
    assert fig["delay_n_ns"] == pytest.approx(worst, rel=0.05)
    assert fig["delay_n_low_ns"] == pytest.approx(worst, rel=0.05)


def test_chatter_counts_every_edge(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_chatter.spice", models="corner")
    assert rc == 0, out[-3000:]
    assert "cmp: error" not in out
    # a row holding dlv_edges_n at exactly 1 must fail on this cell
    assert fig["dlv_edges_n"] > 1
    assert fig["dlv_edges_n"] == int(fig["dlv_edges_n"])


@pytest.mark.parametrize("standin, says", [
    ("adiode_n_nodlv.spice", "cmp: error: delivery: gd never rose"),
    ("adiode_n_stuck.spice", "cmp: error: delivery: gd still high at the half-sine's end"),
])
def test_delivery_that_cannot_be_measured_fails(tmp_path, standin, says):
    rc, out, fig = run_deck(tmp_path, standin, models="corner")
    assert rc == 1
    assert says in out
    assert not set(DLV) & set(fig), f"delivery figures printed: {set(DLV) & set(fig)}"
    # the trip ramps run under the delivery rule too (FEN low after the bias-alive pulse), so a cell
    # whose delivery gate never turns on, or never releases, has no trip point and no delay either
    assert "trip_on_n_mv" not in fig and "delay_n_ns" not in fig


def test_dead_cell_fails(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_dead.spice", models="corner")
    assert rc != 0
    assert "cmp: error:" in out
    assert "cmp: error: delivery:" in out
    assert not set(FIGURES) & set(fig), f"figures printed for a dead cell: {set(FIGURES) & set(fig)}"


def test_missing_cell_prints_no_figure(tmp_path):
    rc, out, fig = run_deck(tmp_path, None, models="corner")
    assert rc != 0
    assert "unknown subckt" in out
    assert not set(FIGURES) & set(fig)
