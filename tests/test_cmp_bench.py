"""cmp bench on behavioural stand-ins"""

import math
import re

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from benchrun import LIB, ROOT, SOURCES, run_bench, run_post
from timflip.damper import ring
from timflip.spec import load

DECK = ROOT / "benches" / "cmp.sp"
POST = "python3 src/timflip/ring.py"
STANDIN = "adiode_n_standin.spice"
CG_NOTE = re.compile(r"largest excursion of xdut\.cg (\S+) mV")
DLV_NOTE = re.compile(r"turn-on at (\S+) and release at (\S+) degrees")
FLIP_NOTE = re.compile(r"peak current (\S+) mA, .*\(eta_F (\S+)\)")

TRIP = ("trip_on_n_mv", "trip_off_n_mv", "offset_n_mv")
DELAY = ("delay_n_on_ns", "delay_n_off_ns", "delay_n_ns", "delay_n_low_ns")
IQ = ("iq_n_idle_ua", "iq_n_en_ua")
DLV = ("dlv_edges_n", "i_rel_n_ua", "v_b_min_n_mv", "tdlv_n_us")
STEP = ("vstep_on_n",)
RING = ("ring_n_mv", "settle_n_us")
FLIP = ("b_flip_n_mv", "gf_flip_n_ns", "flip_end_n_ns", "b_swing_n_mv")
FIGURES = TRIP + DELAY + IQ + DLV + STEP + RING + FLIP

# transducer, from the spec file that the deck's transducer_n is written from
SOURCE = load(ROOT / "spec" / "reference.toml")
W = 2 * math.pi * SOURCE.fp

# bench: VRECT, B's start and release in the delivery, Cdl while the transducer is on B, SW2, Rtr
VRECT, B_START, T_FREE, C_DL, R_SW2, R_TR = 3.7, 0.4 * 3.7, 2e-6, 1e-15, 13.0, 1e-3
# flip part: FON's length, the window of b_flip_n_mv, B's swing window
T_FON, T_BFLIP, T_SWING = 1e-6, 500e-9, 1.5e-6

# adiode_n_standin.spice, its flip switch and body diode at 27 C
TRIP_ON, TRIP_OFF, T_ON, T_OFF, RON, R_FLIP = -9e-3, -4e-3, 100e-9, 200e-9, 2.5e3, 12.0
IS, VT = 1e-14, 1.380649e-23 * 300.15 / 1.602176634e-19
# damper_standin.spice
R_DAMP, C_DAMP = 14e3, 4e-12
# flip_ctrl_standin.spice: HON's length
T_HON = 4e-6

# Gates and switches of the stand-ins: 1 kOhm into 1 pF behind a level detector at VRECT/2; a
# switch closes above 0.3 VRECT and opens below 0.2 VRECT. The bench's logic edges take 1 ns, so
# a gate driven from them starts 0.5 ns into the edge.
T_HALF = math.log(2) * 1e-9
T_CLOSE = math.log(1 / 0.7) * 1e-9
T_OPEN = math.log(5) * 1e-9
EDGE = 0.5e-9

# capacitance on B apart from the damper, in the delivery and flip parts
C_B = SOURCE.c_pin + C_DL


def run_deck(tmp_path, standin, models="corner", control="flip_ctrl_standin.spice",
             damper="damper_standin.spice", without=(), source=True):
    """Run the deck and its post script once on stand-ins; return (exit code, output, figures, post's exit code).

    models "corner" or "mismatch" replaces the deck's .lib line by MC_MM_SWITCH = 0 or 1, as signoff's
    header sets it. A cell given as None gets a netlist without it, a cell in without no file at all."""
    print(f"cmp bench: {models} run", flush=True)
    cells = {"adiode_n": standin, "flip_ctrl": control, "damper": damper}
    cells = {cell: netlist for cell, netlist in cells.items() if cell not in without}
    rc, out, fig = run_bench(tmp_path, "cmp", cells, ".param MC_MM_SWITCH=%d" % (models == "mismatch"), source)
    post_rc, post_out, post_fig = run_post(tmp_path, POST)
    return rc, out + post_out, fig | post_fig, post_rc


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("standin"), STANDIN)


# hand calculations
def delivery_by_hand(trip_on=TRIP_ON, trip_off=TRIP_OFF, t_on=T_ON, t_off=T_OFF, r_on=RON):
    """Turn-on, release, lowest B and release current of a stand-in in the deck's delivery.

    L is a short at 200 Hz, so B follows Cp's node t: from its release at 0.4 VRECT,
    C dB/dt = -IP sin(w t) + (VRECT - B) / Rp - B / r_on (the last term once the pass switch is
    closed), where C is Cp with the pin, Cdl and the damper's capacitance."""
    capacitance = SOURCE.cp + C_B + C_DAMP
    options = {"method": "LSODA", "rtol": 1e-10, "atol": 1e-12, "dense_output": True}

    def rate(t, v, conductance):
        return [(-SOURCE.ip * math.sin(W * t) + (VRECT - v[0]) / SOURCE.rp - conductance * v[0]) / capacitance]

    def through(level, direction):
        def event(t, v, conductance):
            return v[0] - level
        event.terminal, event.direction = True, direction
        return event

    # fall to the on trip, then the gate's delay
    free = solve_ivp(rate, (T_FREE, 5e-3), [B_START], args=(0.0,), events=through(trip_on, -1), **options)
    t_trip = free.t_events[0][0]
    turn_on = t_trip + t_on + T_HALF
    close = t_trip + t_on + T_CLOSE

    # switch closed until B rises through the off trip
    held = solve_ivp(rate, (close, 5e-3), free.sol(close), args=(1 / r_on,), events=through(trip_off, 1), **options)
    release = held.t_events[0][0] + t_off + T_HALF

    # release current 50 ns before gd's fall, as the deck reads it
    return {"turn_on": turn_on, "release": release, "v_b_min": free.sol(turn_on)[0],
            "i_rel": -held.sol(release - 50e-9)[0] / r_on}


def flip_by_hand(r_switch=R_FLIP, trip_off=TRIP_OFF, t_off=T_OFF, gf_half=T_HALF):
    """Zero of the loop current, gf's fall and B at 500 ns in the deck's flip, with the switch closed.

    The loop is R_L, SW2, the flip switch and Rtr in series with L and Cp, Cp starting at -VRECT, so
    i = VRECT / (w_d L) exp(-a t) sin(w_d t) from the bench's switch edge; it comes back through zero
    at pi / w_d. The comparator releases when r_switch i falls to the off trip, and gf falls t_off later."""
    resistance = SOURCE.r_l + R_SW2 + r_switch + R_TR
    alpha = resistance / (2 * SOURCE.l)
    omega = math.sqrt(1 / (SOURCE.l * SOURCE.cp) - alpha ** 2)

    def current(t):
        return VRECT / (omega * SOURCE.l) * math.exp(-alpha * t) * math.sin(omega * t)

    zero = math.pi / omega
    peak = math.atan(omega / alpha) / omega
    release = brentq(lambda t: trip_off + r_switch * current(t), peak, zero, xtol=1e-15)
    fall = release + t_off + gf_half
    return {"zero": zero, "release": release, "fall": fall, "flip_end": fall - zero,
            "b_flip": -r_switch * current(T_BFLIP - EDGE), "peak": current(peak),
            "eta": math.exp(-alpha * zero)}


def loop_rates(t, y, closed):
    """The flip loop with B's own node: y = [i from B into L, Cp's voltage, B, the damper's node].
    Ip (about 1 uA this early in its cycle) and Rp are left out."""
    current, v_cp, v_b, v_damper = y
    diode = IS * math.expm1(min(-v_b / VT, 100.0))
    return [(v_b - (SOURCE.r_l + R_SW2 + R_TR) * current - v_cp) / SOURCE.l,
            current / SOURCE.cp,
            (diode - current - closed * v_b / R_FLIP - (v_b - v_damper) / R_DAMP) / C_B,
            (v_b - v_damper) / (R_DAMP * C_DAMP)]


def loop(y, start, stop, closed, event=None):
    return solve_ivp(loop_rates, (start, stop), y, args=(float(closed),), method="LSODA", rtol=1e-8,
                     atol=[1e-10, 1e-9, 1e-9, 1e-9], events=event, dense_output=True)


def crossing(index, level, direction):
    def event(t, y, closed):
        return y[index] - level
    event.terminal, event.direction = True, direction
    return event


START = [0.0, -VRECT, 0.0, 0.0]


def flip_start_by_hand(close=None):
    """Lowest B in the first 500 ns when the flip switch closes late: at close, or 100 ns after B
    falls through the on trip. Until then the loop current charges B's own capacitance and the damper,
    and B falls onto the body diode. Returns (lowest B, time of gf rising through VRECT/2)."""
    if close is None:
        early = loop(START, 0, T_BFLIP, False, crossing(2, TRIP_ON, -1))
        trip = early.t_events[0][0]
        close, gf = trip + T_ON + T_CLOSE, trip + T_ON + T_HALF
        lowest = [early.y[2].min()]
        opened = loop(early.y_events[0][0], trip, close, False)
    else:
        gf, lowest = None, []
        opened = loop(START, 0, close, False)
    held = loop(opened.y[:, -1], close, T_BFLIP - EDGE, True)
    return min(lowest + [opened.y[2].min(), held.y[2].min()]), gf


def flip_end_by_hand(open_at, fall):
    """Time from the loop current's zero to gf's fall when the flip switch opens before the zero:
    from then the body diode carries the loop current to its zero."""
    held = loop(START, T_CLOSE, open_at, True)
    diode = loop(held.y[:, -1], open_at, 14e-6, False, crossing(0, 0.0, -1))
    return fall - diode.t_events[0][0]


def swing_by_hand(hand):
    """B's largest value within 1.5 us after gf's fall, once the switch has opened after the zero."""
    open_at = hand["release"] + T_OFF + T_OPEN
    held = loop(START, T_CLOSE, open_at, True)
    ring_on_b = loop(held.y[:, -1], open_at, hand["fall"] + T_SWING, False)
    times = np.linspace(open_at, hand["fall"] + T_SWING, 30001)
    return ring_on_b.sol(times)[2].max()


# deck
def test_deck_has_the_lines_signoff_replaces():
    deck = DECK.read_text()
    assert deck.startswith("* "), "the first line must be the deck's title"
    assert len(LIB.findall(deck)) == 1
    includes = re.findall(r"^\.include (\S+)$", deck, re.M)
    assert sorted(includes) == ["../build/netlist/adiode_n.spice", "../build/netlist/damper.spice",
                                "../build/netlist/flip_ctrl.spice", "../build/source/transducer_n.spice"]
    assert re.search(r"^xdut\s+bp EN FEN FON HON HOFF ON vdn 0 adiode_n$", deck, re.M)
    assert re.search(r"^xfc\s+ON ARM HON HOFF 0 0 hon_p hoff_p VRECT 0 flip_ctrl$", deck, re.M)
    assert re.search(r"^xdmp\s+B 0 damper$", deck, re.M)
    assert re.search(r"^Xsrc\s+af\s+bt 0 transducer_n$", deck, re.M)
    assert len(re.findall(r"^option ", deck, re.M)) == 1

    # the bench elements that the hand calculations take
    print("cmp bench: SW2, Rtr and Cdl as the hand calculations take them", flush=True)
    assert re.search(r"^Bsw2\s+af\s+0 I = v\(af\)/13\*v\(s2c\)$", deck, re.M)
    assert len(re.findall(r"^alter rtr = 1m$", deck, re.M)) == 2
    assert len(re.findall(r"^alter cdl = 1f$", deck, re.M)) == 2


def test_sources_are_staged_as_make_writes_them():
    makefile = (ROOT / "Makefile").read_text()
    for name, options in SOURCES.items():
        rule = rf"^build/source/{re.escape(name)}:.*\n\t\$\(PYTHON\) -m timflip\.source \$\(SPEC\) (.*)-o \$@$"
        found = re.search(rule, makefile, re.M)
        assert found, f"no make rule for build/source/{name}"
        assert found[1].split() == options


# known stand-in
def test_known_standin_trips_delays_iq(standin_run):
    rc, out, fig, post_rc = standin_run
    assert rc == 0, out[-3000:]
    assert post_rc == 0, out[-1000:]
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

    print("cmp bench: VRECT step", flush=True)
    assert fig["vstep_on_n"] == 0
    assert float(CG_NOTE.search(out).group(1)) == pytest.approx(0, abs=0.01)


def test_known_standin_delivery_through_the_transducer(standin_run):
    rc, out, fig, _ = standin_run
    hand = delivery_by_hand()
    print(f"cmp bench: delivery by hand: turn-on {hand['turn_on'] * 1e6:.3f} us, release {hand['release'] * 1e6:.3f} us, "
          f"lowest B {hand['v_b_min'] * 1e3:.4f} mV, {hand['i_rel'] * 1e6:.4f} uA", flush=True)
    turn_on, release = (float(x) for x in DLV_NOTE.search(out).groups())

    # 0.003 degrees is 42 ns, under the 100 ns that a swapped pair of gate delays moves the turn-on
    assert turn_on == pytest.approx(hand["turn_on"] * 360 * SOURCE.fp, abs=0.003)
    assert release == pytest.approx(hand["release"] * 360 * SOURCE.fp, abs=0.03)
    assert fig["dlv_edges_n"] == 1
    assert fig["v_b_min_n_mv"] == pytest.approx(hand["v_b_min"] * 1e3, abs=0.05)
    assert fig["i_rel_n_ua"] == pytest.approx(hand["i_rel"] * 1e6, rel=0.03)
    assert fig["tdlv_n_us"] == pytest.approx((hand["release"] - hand["turn_on"]) * 1e6, abs=0.3)


def test_known_standin_ring_after_the_release(standin_run):
    rc, out, fig, post_rc = standin_run
    assert post_rc == 0, out[-1000:]
    hand = ring(SOURCE.l, SOURCE.r_l, C_B, fig["i_rel_n_ua"] * 1e-6, R_DAMP, C_DAMP)
    bare = ring(SOURCE.l, SOURCE.r_l, C_B, fig["i_rel_n_ua"] * 1e-6)
    print(f"cmp bench: ring by hand {hand.peak * 1e3:.3f} mV, settled after {hand.settle * 1e6:.4f} us "
          f"(without the damper {bare.peak * 1e3:.2f} mV)", flush=True)

    # ring_n_mv counts from the release point, which lies tens of uV from where the ring starts
    assert fig["ring_n_mv"] == pytest.approx(hand.peak * 1e3, rel=0.03)
    assert fig["settle_n_us"] == pytest.approx(hand.settle * 1e6, abs=0.03)
    assert fig["ring_n_mv"] < 0.7 * bare.peak * 1e3


def test_known_standin_flip(standin_run):
    rc, out, fig, _ = standin_run
    hand = flip_by_hand()
    print(f"cmp bench: flip by hand: zero at {hand['zero'] * 1e6:.4f} us, gf falls {hand['flip_end'] * 1e9:.2f} ns "
          f"after it, B at 500 ns {hand['b_flip'] * 1e3:.2f} mV", flush=True)
    peak, eta = (float(x) for x in FLIP_NOTE.search(out).groups())
    assert peak == pytest.approx(hand["peak"] * 1e3, rel=0.005)
    assert eta == pytest.approx(hand["eta"], rel=0.002)

    assert fig["gf_flip_n_ns"] == pytest.approx((EDGE + T_HALF) * 1e9, abs=0.1)
    assert fig["flip_end_n_ns"] > 0
    assert fig["flip_end_n_ns"] == pytest.approx(hand["flip_end"] * 1e9, abs=10)
    assert fig["b_flip_n_mv"] == pytest.approx(hand["b_flip"] * 1e3, rel=0.05)
    assert fig["b_flip_n_mv"] > -150

    swing = swing_by_hand(hand)
    print(f"cmp bench: B's swing after the flip by hand {(swing - VRECT) * 1e3:.1f} mV over VRECT", flush=True)
    assert fig["b_swing_n_mv"] == pytest.approx((swing - VRECT) * 1e3, rel=0.01)


def test_flip_start_is_read_at_500_ns(standin_run):
    # B falls for the whole window, so its lowest value is the one at 500 ns, within 1 %
    rc, out, fig, _ = standin_run
    assert fig["b_flip_n_mv"] == pytest.approx(flip_by_hand()["b_flip"] * 1e3, rel=0.01)


def test_mismatch_run(tmp_path):
    rc, out, fig, post_rc = run_deck(tmp_path, STANDIN, models="mismatch")
    assert rc == 0, out[-3000:]
    assert post_rc == 0
    assert "cmp: mismatch run" in out
    assert "VRECT 1.7 V" not in out
    assert set(fig) == set(FIGURES) - {"delay_n_low_ns"} - set(IQ)
    assert fig["delay_n_ns"] == pytest.approx((T_OFF + T_HALF) * 1e9, rel=0.01)
    assert fig["dlv_edges_n"] == 1
    assert fig["i_rel_n_ua"] == pytest.approx(delivery_by_hand()["i_rel"] * 1e6, rel=0.03)
    assert fig["vstep_on_n"] == 0
    assert fig["flip_end_n_ns"] == pytest.approx(flip_by_hand()["flip_end"] * 1e9, abs=10)


# delay
@pytest.mark.parametrize("standin, on, off", [
    # off edge worse
    (STANDIN, T_ON, T_OFF),
    # on edge worse
    ("adiode_n_slowon.spice", 300e-9, T_OFF),
])
def test_worse_edge_in_both_orders(tmp_path, standin_run, standin, on, off):
    rc, out, fig, _ = standin_run if standin == STANDIN else run_deck(tmp_path, standin)
    assert rc == 0, out[-3000:]
    on, off = (on + T_HALF) * 1e9, (off + T_HALF) * 1e9
    assert fig["delay_n_on_ns"] == pytest.approx(on, rel=0.01)
    assert fig["delay_n_off_ns"] == pytest.approx(off, rel=0.01)
    assert fig["delay_n_ns"] == pytest.approx(max(on, off), rel=0.01)
    assert fig["delay_n_low_ns"] == pytest.approx(max(on, off), rel=0.01)


def test_slow_flip_gate_is_not_in_the_delay_but_in_the_flip(tmp_path):
    rc, out, fig, _ = run_deck(tmp_path, "adiode_n_gfslow.spice")
    assert rc == 0, out[-3000:]
    print("cmp bench: delays follow gd alone", flush=True)
    assert fig["delay_n_on_ns"] == pytest.approx((T_ON + T_HALF) * 1e9, rel=0.01)
    assert fig["delay_n_off_ns"] == pytest.approx((T_OFF + T_HALF) * 1e9, rel=0.01)

    # gf behind 72 kOhm into 1 pF
    print("cmp bench: flip with gf 72 times slower", flush=True)
    tau = 72e-9
    lowest, _ = flip_start_by_hand(close=tau * math.log(1 / 0.7))
    assert fig["gf_flip_n_ns"] == pytest.approx((EDGE + tau * math.log(2)) * 1e9, abs=0.5)
    assert fig["b_flip_n_mv"] == pytest.approx(lowest * 1e3, abs=10)
    assert fig["b_flip_n_mv"] < -150
    hand = flip_by_hand(gf_half=tau * math.log(2))
    assert fig["flip_end_n_ns"] == pytest.approx(hand["flip_end"] * 1e9, abs=10)


# flip
def test_flip_without_the_force_input_fails_b_flip(tmp_path):
    rc, out, fig, _ = run_deck(tmp_path, "adiode_n_noforce.spice")
    assert rc == 0, out[-3000:]
    lowest, gf = flip_start_by_hand()
    print(f"cmp bench: without FON by hand: B down to {lowest * 1e3:.1f} mV, gf at {(EDGE + gf) * 1e9:.2f} ns", flush=True)
    assert fig["b_flip_n_mv"] == pytest.approx(lowest * 1e3, abs=10)
    assert fig["b_flip_n_mv"] < -150
    assert fig["gf_flip_n_ns"] == pytest.approx((EDGE + gf) * 1e9, abs=2)
    # the comparator still ends the flip
    assert fig["flip_end_n_ns"] == pytest.approx(flip_by_hand()["flip_end"] * 1e9, abs=10)


def test_early_flip_end_is_negative(tmp_path):
    rc, out, fig, _ = run_deck(tmp_path, "adiode_n_flipearly.spice")
    assert rc == 0, out[-3000:]
    assert fig["trip_off_n_mv"] == pytest.approx(TRIP_OFF * 1e3, abs=0.05)

    # release at -44 mV with the switch closed; from the switch's opening the body diode carries
    # the loop current to its zero, which comes earlier than the RLC's
    hand = flip_by_hand(trip_off=TRIP_OFF - 40e-3)
    end = flip_end_by_hand(hand["release"] + T_OFF + T_OPEN, hand["fall"])
    print(f"cmp bench: early release by hand: gf falls {-end * 1e9:.1f} ns before the zero "
          f"({-hand['flip_end'] * 1e9:.1f} ns before the RLC's)", flush=True)
    assert fig["flip_end_n_ns"] < -100
    assert fig["flip_end_n_ns"] == pytest.approx(end * 1e9, abs=10)


# delivery
def test_early_release(tmp_path):
    rc, out, fig, _ = run_deck(tmp_path, "adiode_n_early.spice")
    assert rc == 0, out[-3000:]
    assert fig["dlv_edges_n"] == 1
    # only the minimum on-time of flip_ctrl's stand-in holds it: a row asking 10 us or more fails
    assert fig["tdlv_n_us"] == pytest.approx(T_HON * 1e6, abs=0.05)
    assert fig["tdlv_n_us"] < 10


def test_vrect_step_turns_on(tmp_path):
    rc, out, fig, _ = run_deck(tmp_path, "adiode_n_vstep.spice")
    assert rc == 0, out[-3000:]
    assert fig["trip_on_n_mv"] == pytest.approx(TRIP_ON * 1e3, abs=0.05)
    # cg follows 1 pF from VRECT into 100 kOhm: 100 ns times 0.1 V/us is 10 mV, against a 5 mV margin
    assert float(CG_NOTE.search(out).group(1)) == pytest.approx(10.0, rel=0.05)
    assert fig["vstep_on_n"] >= 1


def test_chatter_counts_every_edge(tmp_path):
    rc, out, fig, _ = run_deck(tmp_path, "adiode_n_chatter.spice")
    assert rc == 0, out[-3000:]
    assert "cmp: error" not in out
    assert fig["dlv_edges_n"] > 1
    assert fig["dlv_edges_n"] == int(fig["dlv_edges_n"])


# ring
def test_weak_damper_fails_settle(tmp_path):
    rc, out, fig, post_rc = run_deck(tmp_path, STANDIN, models="mismatch", damper="damper_tinyc.spice")
    assert rc == 0, out[-3000:]
    assert post_rc == 0, out[-1000:]
    hand = ring(SOURCE.l, SOURCE.r_l, C_B, fig["i_rel_n_ua"] * 1e-6, R_DAMP, C_DAMP / 20)
    print(f"cmp bench: ring with 0.2 pF by hand {hand.peak * 1e3:.2f} mV, settled after {hand.settle * 1e6:.2f} us",
          flush=True)
    assert fig["ring_n_mv"] == pytest.approx(hand.peak * 1e3, rel=0.03)
    # Gear's own damping shortens the slow ring by a few percent
    assert fig["settle_n_us"] == pytest.approx(hand.settle * 1e6, rel=0.1)
    assert fig["settle_n_us"] > 2


# failures
@pytest.mark.parametrize("standin, says, failed", [
    ("adiode_n_nodlv.spice", "cmp: error: delivery: gd never rose", DLV + RING),
    ("adiode_n_stuck.spice", "cmp: error: delivery: gd still high at the end", DLV + RING),
    ("adiode_n_onlow.spice", "cmp: error: VRECT step: ON did not rise", STEP),
    ("adiode_n_flipstuck.spice", "cmp: error: flip: gf never fell after FON", FLIP),
])
def test_part_that_cannot_be_measured_fails(tmp_path, standin, says, failed):
    rc, out, fig, post_rc = run_deck(tmp_path, standin)
    assert rc == 1
    assert says in out
    assert not set(failed) & set(fig), f"figures of the failed part printed: {set(failed) & set(fig)}"
    assert set(fig) == set(FIGURES) - set(failed)
    if "ring_n_mv" in failed:
        assert post_rc == 1 and "ring: error:" in out


def test_dead_cell_fails(tmp_path):
    rc, out, fig, post_rc = run_deck(tmp_path, "adiode_n_dead.spice")
    assert rc == 1
    assert post_rc == 1
    assert "cmp: error: VRECT 3.7 V: coarse ramp" in out
    assert "cmp: error: delivery:" in out
    assert set(fig) == set(FLIP), f"figures printed for a dead cell: {sorted(fig)}"

    # FON alone holds gf, so the flip ends when FON falls, long before the current's zero
    end = flip_end_by_hand(T_FON + T_OPEN, T_FON + T_HALF)
    print(f"cmp bench: dead cell's flip ends {-end * 1e6:.3f} us early by hand", flush=True)
    assert fig["flip_end_n_ns"] == pytest.approx(end * 1e9, abs=10)
    assert fig["flip_end_n_ns"] < -100


@pytest.mark.parametrize("standin, control, damper", [
    (None, "flip_ctrl_standin.spice", "damper_standin.spice"),
    (STANDIN, None, "damper_standin.spice"),
    (STANDIN, "flip_ctrl_standin.spice", None),
])
def test_missing_cell_fails(tmp_path, standin, control, damper):
    rc, out, fig, _ = run_deck(tmp_path, standin, control=control, damper=damper)
    # ngspice refuses the netlist before the deck's own checks can run
    assert rc != 0
    assert "unknown subckt" in out
    assert not set(FIGURES) & set(fig)


@pytest.mark.parametrize("missing, file", [
    ({"without": ("damper",)}, "damper.spice"),
    ({"source": False}, "transducer_n.spice"),
])
def test_missing_include_file_fails(tmp_path, missing, file):
    rc, out, fig, _ = run_deck(tmp_path, STANDIN, **missing)
    assert rc != 0
    assert re.search(rf"Could not find include file \S*{re.escape(file)}", out)
    assert not set(FIGURES) & set(fig)
