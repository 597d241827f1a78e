"""cmp bench on behavioural stand-ins"""

import math
import re
from pathlib import Path

import pytest

from benchrun import LIB, ROOT, run_bench

DECK = ROOT / "benches" / "cmp.sp"
CG_NOTE = re.compile(r"largest excursion of xdut\.cg (\S+) mV")

TRIP = ("trip_on_n_mv", "trip_off_n_mv", "offset_n_mv")
DELAY = ("delay_n_on_ns", "delay_n_off_ns", "delay_n_ns", "delay_n_low_ns")
IQ = ("iq_n_idle_ua", "iq_n_en_ua")
DLV = ("dlv_edges_n", "i_rel_n_ua", "v_b_min_n_mv", "tdlv_n_us")
STEP = ("vstep_on_n",)
FIGURES = TRIP + DELAY + IQ + DLV + STEP

# delivery stimulus of the deck
IP, FREQ, CB, THETA0 = 70e-6, 200.0, 25e-9 + 2e-12, math.radians(70)
# adiode_n_standin.spice
TRIP_ON, TRIP_OFF, T_ON, T_OFF, RON = -9e-3, -4e-3, 100e-9, 200e-9, 2.5e3
# gates and switch of the stand-in: 1 kOhm into 1 pF, switch closed above 0.3 VRECT
T_HALF = math.log(2) * 1e-9
T_CLOSE = math.log(1 / 0.7) * 1e-9


def run_deck(tmp_path, standin, models="corner", control="flip_ctrl_standin.spice"):
    """Run the deck once on a stand-in of adiode_n and the flip_ctrl stand-in.

    models "corner" or "mismatch" replaces the deck's .lib line by MC_MM_SWITCH = 0 or 1, as signoff's
    header sets it. standin or control None places a netlist without that cell."""
    print(f"cmp bench: {models} run", flush=True)
    return run_bench(tmp_path, "cmp", {"adiode_n": standin, "flip_ctrl": control},
                     ".param MC_MM_SWITCH=%d" % (models == "mismatch"))


def delivery_by_hand():
    """Turn-on, release and lowest B of adiode_n_standin.spice in the deck's delivery.

    B is free on 25 nF + 2 pF from the release of Vb (t = 0), with IP sin(THETA0 + w t) drawn from it.
    Until the pass switch closes, B = -(IP / (w C)) (cos THETA0 - cos(THETA0 + w t)). With the switch
    closed, C dB/dt = -IP sin(THETA0 + w t) - B / RON, whose solution is the sinusoidal response plus
    a decay with tau = RON C from the closing."""
    w = 2 * math.pi * FREQ
    tau = RON * CB

    def b_open(t):
        return -(IP / (w * CB)) * (math.cos(THETA0) - math.cos(THETA0 + w * t))

    def b_steady(t):
        phase = THETA0 + w * t
        return -IP * RON / (1 + (w * tau) ** 2) * (math.sin(phase) - w * tau * math.cos(phase))

    def solve(f, low, high):
        for _ in range(100):
            middle = (low + high) / 2
            if f(middle) > 0:
                low = middle
            else:
                high = middle
        return low

    t_trip = solve(lambda t: b_open(t) - TRIP_ON, 0, 20e-6)
    t_on = t_trip + T_ON + T_HALF
    t_close = t_trip + T_ON + T_CLOSE
    decay = b_open(t_close) - b_steady(t_close)

    def b_closed(t):
        return b_steady(t) + decay * math.exp(-(t - t_close) / tau)

    # B falls towards the steady response, passes its lowest point and rises through TRIP_OFF
    step = 1e-6
    t = t_close
    while b_closed(t + step) < b_closed(t):
        t += step
    while b_closed(t) < TRIP_OFF:
        t += step
    t_release = solve(lambda x: TRIP_OFF - b_closed(x), t - step, t) + T_OFF + T_HALF
    return {"t_on": t_on, "t_release": t_release, "v_b_min": b_open(t_on), "b_closed": b_closed}


def test_deck_has_the_lines_signoff_replaces():
    deck = DECK.read_text()
    assert deck.startswith("* "), "the first line must be the deck's title"
    assert len(LIB.findall(deck)) == 1
    includes = re.findall(r"^\.include (\S+)$", deck, re.M)
    assert sorted(Path(p).name for p in includes) == ["adiode_n.spice", "flip_ctrl.spice"]
    assert re.search(r"^xdut\s+bp EN FEN FON HON HOFF ON vdn 0 adiode_n$", deck, re.M)
    assert re.search(r"^xfc\s+ON ARM HON HOFF 0 0 hon_p hoff_p VRECT 0 flip_ctrl$", deck, re.M)
    assert len(re.findall(r"^option ", deck, re.M)) == 1


def test_known_standin(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_standin.spice")
    assert rc == 0, out[-3000:]
    assert "cmp: error" not in out
    assert "cmp: corner run" in out
    assert set(fig) == set(FIGURES), f"figures: {sorted(fig)}"
    # row delay reads cmp.delay_ns, so it must wait for both diodes
    assert "delay_ns" not in fig and "offset_mv" not in fig

    print("cmp bench: trip points, delays, iq", flush=True)
    assert fig["trip_on_n_mv"] == pytest.approx(TRIP_ON * 1e3, abs=0.05)
    assert fig["trip_off_n_mv"] == pytest.approx(TRIP_OFF * 1e3, abs=0.05)
    assert fig["offset_n_mv"] == fig["trip_off_n_mv"]
    assert fig["delay_n_on_ns"] == pytest.approx((T_ON + T_HALF) * 1e9, rel=0.01)
    assert fig["delay_n_off_ns"] == pytest.approx((T_OFF + T_HALF) * 1e9, rel=0.01)
    assert fig["delay_n_ns"] == fig["delay_n_off_ns"]
    assert fig["delay_n_low_ns"] == pytest.approx((T_OFF + T_HALF) * 1e9, rel=0.01)
    assert fig["iq_n_en_ua"] == pytest.approx(1.0, rel=0.01)
    assert abs(fig["iq_n_idle_ua"]) < 1e-3

    print("cmp bench: delivery against the hand calculation", flush=True)
    hand = delivery_by_hand()
    assert fig["dlv_edges_n"] == 1
    assert fig["v_b_min_n_mv"] == pytest.approx(hand["v_b_min"] * 1e3, abs=0.05)
    assert fig["tdlv_n_us"] == pytest.approx((hand["t_release"] - hand["t_on"]) * 1e6, abs=1.0)
    # read 50 ns before gd's fall, 150 ns after the comparator released at TRIP_OFF
    assert fig["i_rel_n_ua"] == pytest.approx(abs(TRIP_OFF) / RON * 1e6, rel=0.03)

    print("cmp bench: VRECT step", flush=True)
    assert fig["vstep_on_n"] == 0
    assert float(CG_NOTE.search(out).group(1)) == pytest.approx(0, abs=0.01)


def test_mismatch_run(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_standin.spice", models="mismatch")
    assert rc == 0, out[-3000:]
    assert "cmp: mismatch run" in out
    assert "VRECT 1.7 V" not in out
    assert not ({"delay_n_low_ns"} | set(IQ)) & set(fig)
    assert fig["delay_n_ns"] == pytest.approx((T_OFF + T_HALF) * 1e9, rel=0.01)
    assert fig["dlv_edges_n"] == 1
    assert fig["i_rel_n_ua"] == pytest.approx(abs(TRIP_OFF) / RON * 1e6, rel=0.03)
    assert fig["vstep_on_n"] == 0


@pytest.mark.parametrize("standin, on, off", [
    # gf 49.9 ns behind gd on both edges, off edge worse
    ("adiode_n_gfslow.spice", 150.0, 250.0),
    # gd 49.9 ns behind gf on both edges, on edge worse
    ("adiode_n_gdslow.spice", 350.0, 250.0),
])
def test_worse_gate_and_edge_in_both_orders(tmp_path, standin, on, off):
    rc, out, fig = run_deck(tmp_path, standin)
    assert rc == 0, out[-3000:]
    assert fig["delay_n_on_ns"] == pytest.approx(on, rel=0.01)
    assert fig["delay_n_off_ns"] == pytest.approx(off, rel=0.01)
    assert fig["delay_n_ns"] == pytest.approx(max(on, off), rel=0.01)
    assert fig["delay_n_low_ns"] == pytest.approx(max(on, off), rel=0.01)


def test_early_release(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_early.spice")
    assert rc == 0, out[-3000:]
    assert fig["dlv_edges_n"] == 1
    # a one-shot of 1 us: a row asking 10 us or more fails
    assert fig["tdlv_n_us"] == pytest.approx(1.0, abs=0.05)
    assert fig["tdlv_n_us"] < 10


def test_vrect_step_turns_on(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_vstep.spice")
    assert rc == 0, out[-3000:]
    assert fig["trip_on_n_mv"] == pytest.approx(TRIP_ON * 1e3, abs=0.05)
    # cg follows 1 pF from VRECT into 100 kOhm: 100 ns times 0.1 V/us is 10 mV, against a 5 mV margin
    assert float(CG_NOTE.search(out).group(1)) == pytest.approx(10.0, rel=0.05)
    assert fig["vstep_on_n"] >= 1


def test_chatter_counts_every_edge(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_chatter.spice")
    assert rc == 0, out[-3000:]
    assert "cmp: error" not in out
    assert fig["dlv_edges_n"] > 1
    assert fig["dlv_edges_n"] == int(fig["dlv_edges_n"])


@pytest.mark.parametrize("standin, says, failed", [
    ("adiode_n_nodlv.spice", "cmp: error: delivery: gd never rose", DLV),
    ("adiode_n_stuck.spice", "cmp: error: delivery: gd still high at the end", DLV),
    ("adiode_n_onlow.spice", "cmp: error: VRECT step: ON did not rise", STEP),
])
def test_part_that_cannot_be_measured_fails(tmp_path, standin, says, failed):
    rc, out, fig = run_deck(tmp_path, standin)
    assert rc == 1
    assert says in out
    assert not set(failed) & set(fig), f"figures of the failed part printed: {set(failed) & set(fig)}"
    assert set(fig) == set(FIGURES) - set(failed)


def test_dead_cell_fails(tmp_path):
    rc, out, fig = run_deck(tmp_path, "adiode_n_dead.spice")
    assert rc == 1
    assert "cmp: error: VRECT 3.7 V: coarse ramp" in out
    assert "cmp: error: delivery:" in out
    assert not set(FIGURES) & set(fig), f"figures printed for a dead cell: {set(FIGURES) & set(fig)}"


@pytest.mark.parametrize("standin, control", [
    (None, "flip_ctrl_standin.spice"),
    ("adiode_n_standin.spice", None),
])
def test_missing_cell_fails(tmp_path, standin, control):
    rc, out, fig = run_deck(tmp_path, standin, control=control)
    # ngspice refuses the netlist before the deck's own checks can run
    assert rc != 0
    assert "unknown subckt" in out
    assert not set(FIGURES) & set(fig)
