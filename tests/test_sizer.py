"""timflip.sizer: a known optimum, an infeasible case, each term against a hand calculation, each
constraint just past its bound, worst corners in both orders, bad inputs, and the schematic it writes.

Most cases run on synthetic gm/ID tables (constant Ron W, Cgg and leakage per um, written here) so that
the answer is known in closed form; the re-sizing of the committed schematic and the infeasible guard
run on the real tables of the session (tests/conftest.py).
"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from timflip import cmpchar, gmid, sizer
from timflip import equations as eq
from timflip.spec import load as load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizer"
SPEC = ROOT / "spec" / "reference.toml"
SETUP = ROOT / "spec" / "sizer.toml"
MAP = ROOT / "xschem" / "sizes.toml"
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"

RON_W = {"nfet": 2000.0, "pfet": 2000.0}      # Ohm um, every VGS; equal, so that both loops come out alike
CGG_W = 1e-15                                  # F/um, every bias
LEAK_W = 1e-12                                 # A/um at VGS 0, every VDS


def synthetic_tables(folder: Path, corners: dict[str, float]) -> Path:
    """Tables with constant figures; corners maps a name to a factor on Ron W."""
    folder.mkdir(parents=True, exist_ok=True)
    shape = (len(gmid.L_UM), len(gmid.VDS_GRID), len(gmid.VGS_GRID))
    for name, k in corners.items():
        arrays = {}
        for d in gmid.DEVICES:
            arrays[f"{d}_id_w"] = np.full(shape, LEAK_W)
            arrays[f"{d}_cgg_w"] = np.full(shape, CGG_W)
            for q in ("gm_id", "gm_gds", "ft", "vdsat"):
                arrays[f"{d}_{q}"] = np.ones(shape)
            arrays[f"{d}_ron_w"] = np.full((len(gmid.L_UM), len(gmid.VGS_GRID)), RON_W[d] * k)
        np.savez(folder / f"{name}.npz", **arrays)
    return folder


def char(corners, delay_ns=0.0, iq_ua=0.4, trip_mv=-10.0):
    return {"run": "synthetic", "bias_l_um": 18.0,
            "points": {(c, v): {"trip_off_n_mv": trip_mv, "delay_n_ns": delay_ns, "iq_n_en_ua": iq_ua}
                       for c in corners for v in sizer.VDDS}}


def model(tmp_path, corners=None, delay_ns=0.0, **setup_changes):
    corners = corners or {"tt": 1.0}
    setup = dict(sizer.load_setup(SETUP), **setup_changes)
    tab = synthetic_tables(tmp_path / "tables", corners)
    return sizer.Model(load_spec(SPEC), setup, sizer.load_limits(LIMITS), tab, list(corners),
                       char(corners, delay_ns)), setup


X = {"i_cmp": 0.4, "w_d1_flip": 600.0, "w_d1_dlv": 2.0, "w_d2_flip": 200.0, "w_d2_dlv": 1.0, "w_sw1": 600.0, "w_sw2": 200.0}


# ---- a known optimum and an infeasible case -------------------------------------------------

def test_known_optimum(tmp_path):
    """One corner, constant devices, no comparator delay: power rises with the mean eta_F of the two
    flip directions, so the guard binds: VRECT at 200 kOhm = v_guard gives that mean in closed form, and
    each loop's eta_F follows from its width by the RLC relation (R_L + r_wire + 2 Ron W / w, the flip and
    delivery segments together as wide as the switch). How the mean splits between the two loops moves
    the objective only through gate charge, nW here, so only the mean is checked. The delivery segments
    sit on the release bound (w = Ron W Ip / (10 |release point|), the release point scaled with the
    bias); the bias on its lower bound (it costs power and, with no delay, buys nothing)."""
    m, setup = model(tmp_path)
    s = m.spec
    ev, _ = sizer.search(m, dict(setup, starts=3), progress=lambda *a: None)
    lo, _ = sizer.bounds(m, setup)["i_cmp"]
    v_rel = 10e-3 * (lo / m.i_char) ** setup["comparator.release_exponent"]
    vg = setup["guard.v_low_v"]
    g = 2 * s.ip / math.pi / vg - 1 / s.r_max
    eta = 1 - (g - 1 / s.rp) / (2 * s.fp * s.cp)
    etas = []
    for d, sw, flip, dlv in (("nfet", "w_sw2", "w_d2_flip", "w_d2_dlv"), ("pfet", "w_sw1", "w_d1_flip", "w_d1_dlv")):
        assert ev.sizes[dlv] == pytest.approx(RON_W[d] * (s.ip / 10) / v_rel, rel=0.005)
        assert ev.sizes[flip] + ev.sizes[dlv] == pytest.approx(ev.sizes[sw], rel=1e-6)
        r_loop = s.r_l + setup["loop.r_wire_ohm"] + 2 * RON_W[d] / ev.sizes[sw]
        etas.append(math.exp(-math.pi * r_loop / (2 * math.sqrt(s.l / s.cp))))
    assert sum(etas) / 2 == pytest.approx(eta, abs=1e-3)
    assert ev.checks["guard"]["value"] == pytest.approx(vg, rel=1e-3)
    assert ev.sizes["i_cmp"] == pytest.approx(lo, rel=1e-3)


def test_infeasible_spec_is_an_error(tmp_path):
    """A guard under the VRECT that the flip-efficiency bound alone forces at the top of the load range."""
    m, setup = model(tmp_path, **{"guard.v_low_v": 3.0})
    with pytest.raises(sizer.SizerError, match="no size meets the specification.*(guard|eta_f)"):
        sizer.search(m, dict(setup, starts=2), progress=lambda *a: None)


def test_reference_case_with_guard_at_5v0_is_infeasible(tables, tmp_path):
    """The real tables: with the guard's lowest trip at 5.0 V (the bottom of architecture 3.1's range)
    no size holds eta_F >= 0.6 at ss 125 C and VRECT <= 5.0 V at 200 kOhm at ff -40 C."""
    text = SETUP.read_text().replace("v_low_v = 5.2", "v_low_v = 5.0").replace("starts = 8", "starts = 2")
    (tmp_path / "sizer.toml").write_text(text.replace('char = "spec/', f'char = "{ROOT}/spec/'))
    with pytest.raises(sizer.SizerError, match="no size meets the specification"):
        sizer.size(SPEC, tmp_path / "sizer.toml", MAP, tables, LIMITS, progress=lambda *a: None)


# ---- each term against a hand calculation ---------------------------------------------------

def test_gate_charge_term_against_hand(tmp_path):
    """Cgg 1 fF/um at every bias: each gate draws Cgg W V^2 from VRECT per on-off cycle, once a source
    cycle; drivers add 33 %. X holds 1,603 um: 1.33 * 1603e-15 F * 4.0^2 V^2 * 200 Hz = 6.822 nW."""
    m, _ = model(tmp_path)
    hand = 1.33 * 1603e-15 * 4.0 ** 2 * 200
    assert m.gate_power("tt", 4.0, X) == pytest.approx(hand, rel=1e-3)
    assert hand == pytest.approx(6.822e-9, rel=1e-3)


def test_conduction_loss_against_hand(tmp_path):
    """With Cp V (1 - eta_F) = Ip/omega the delivery starts at theta0 = pi/2: each segment carries
    Ip sin over a quarter cycle of the two, mean R Ip^2 / 8."""
    m, _ = model(tmp_path)
    s = m.spec
    eta = 0.7
    v = s.ip / (2 * math.pi * s.fp * s.cp * (1 - eta))
    hand = (RON_W["pfet"] / X["w_d1_dlv"] + RON_W["nfet"] / X["w_d2_dlv"]) * s.ip ** 2 / 8
    assert m.conduction("tt", v, X, (eta, eta)) == pytest.approx(hand, rel=1e-6)


def test_flip_efficiency_against_the_equations(tmp_path):
    """No comparator delay: eta_F is the RLC relation of timflip.equations at the loop's resistance."""
    m, setup = model(tmp_path)
    f = m.flip("tt", 4.0, X, "np", 1.0)
    r = m.spec.r_l + setup["loop.r_wire_ohm"] + RON_W["nfet"] / (X["w_d2_flip"] + X["w_d2_dlv"]) + RON_W["nfet"] / X["w_sw2"]
    assert f["r_loop"] == pytest.approx(r, rel=1e-9)
    assert f["eta"] == pytest.approx(eq.eta_f_from_r_loop(r, m.spec.l, m.spec.cp), rel=1e-9)


def test_late_release_lowers_eta(tmp_path):
    """A comparator 2 us late (no early release: release point ~0): eta_F times cos(omega0 * 2 us)."""
    corners = {"tt": 1.0}
    setup = sizer.load_setup(SETUP)
    tab = synthetic_tables(tmp_path / "tables", corners)
    m = sizer.Model(load_spec(SPEC), setup, sizer.load_limits(LIMITS), tab, ["tt"], char(corners, 2000.0, 0.4, -1e-9))
    f = m.flip("tt", 4.0, X, "np", 1.0)
    w0 = 1 / math.sqrt(m.spec.l * m.spec.cp)
    frac = setup["comparator.delay_fraction"]
    assert f["late_s"] == pytest.approx(2e-6, rel=1e-6)
    assert f["eta"] == pytest.approx(f["eta_rlc"] * math.cos(w0 * 2e-6), rel=1e-6)
    assert m.cmp("tt", 4.0, 2.0)["delay_s"] == pytest.approx(2e-6 * (1 - frac + frac / 2), rel=1e-9)


def test_iq_against_hand(tmp_path):
    """Enabled comparator 0.4 uA, leakage 1 pA/um of the worse state (D1 and SW1: 1,202 um against
    D2 and SW2: 401 um), 0.2 uA for the rest."""
    m, _ = model(tmp_path)
    assert m.iq("tt", 5.0, X, 1.0) == pytest.approx(0.4e-6 + 1202 * 1e-12 + 0.2e-6, rel=1e-9)


def test_area_against_hand(tmp_path):
    """XMPF of the run the estimate was fitted on: W 300 um in 30 fingers, 33.78 x 17.48 um."""
    setup = sizer.load_setup(SETUP)
    assert sizer.device_area(300, 30, setup) == pytest.approx(33.78 * 17.48, rel=0.005)


# ---- constraints just past their bounds, worst corners in both orders ----------------------

@pytest.mark.parametrize("name", sizer.CONSTRAINTS)
def test_constraint_just_past_its_bound(tmp_path, name):
    m, setup = model(tmp_path, delay_ns=300.0)
    value = m.evaluate(X).checks[name]["value"]
    sense = m.evaluate(X).checks[name]["sense"]
    for past, expect in ((1e-4, False), (-1e-4, True)):
        # move the bound just past the value (or just short of it)
        bound = value * (1 + past) if sense == "min" else value * (1 - past)
        if name == "eta_f":
            m.limits = dict(m.limits, flip_eff=bound)
        elif name == "guard":
            m.s = dict(setup, **{"guard.v_low_v": bound})
        elif name == "release":
            m.spec = type(m.spec)(**{**m.spec.__dict__, "ip": bound * 10e-6})
            # Ip moves the flips too; judge only the release check
        else:
            m.limits = dict(m.limits, **{name: bound})
        c = m.evaluate(X).checks[name]
        assert (c["margin"] >= 0) is expect, (name, past, c)
        if not expect:
            assert not m.evaluate(X).feasible


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_both_orders(tmp_path, order):
    """ss_hot's devices 1.5 times worse: it holds the least eta_F; the better corner, tt, holds the
    greatest VRECT at the top of the range and the greatest release current."""
    factors = {"tt": 1.0, "ss_hot": 1.5}
    m, _ = model(tmp_path, corners={c: factors[c] for c in order})
    ev = m.evaluate(X)
    assert ev.checks["eta_f"]["corner"] == "ss_hot"
    assert ev.checks["guard"]["corner"] == "tt"
    assert ev.checks["release"]["corner"].startswith("tt")


# ---- bad inputs ---------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(sizer.SizerError, match="no table for corner"):
        sizer.Model(load_spec(SPEC), sizer.load_setup(SETUP), sizer.load_limits(LIMITS), tmp_path, ["tt"], char(["tt"]))


def test_garbled_spec_fails(tmp_path):
    with pytest.raises(sizer.SizerError, match="not a TOML file"):
        sizer.size(ROOT / "tests" / "cases" / "spec" / "garbled.toml", SETUP, MAP, tmp_path, LIMITS, progress=lambda *a: None)


@pytest.mark.parametrize("case,words", [
    ("setup_unknown_key.toml", "loop.r_wires_ohm: unknown key"),
    ("setup_missing_key.toml", "guard.v_low_v: missing"),
    ("setup_not_a_number.toml", "loop.r_wire_ohm: must be float"),
    ("setup_bad_bounds.toml", "bounds.w_flip_um: must be"),
])
def test_bad_setup_fails(case, words):
    with pytest.raises(sizer.SizerError, match=words):
        sizer.load_setup(CASES / case)


@pytest.mark.parametrize("case,words", [
    ("map_unknown_variable.toml", "unknown variable 'w_sw3'"),
    ("map_missing_variable.toml", "no \\[\\[map\\]\\] for w_sw2"),
    ("map_wrong_param.toml", "param must be W"),
])
def test_bad_map_fails(case, words):
    with pytest.raises(sizer.SizerError, match=words):
        sizer.load_map(CASES / case)


def test_char_without_a_corner_fails(tmp_path):
    c = char(["tt"])
    with pytest.raises(sizer.SizerError, match="no figures for ss_hot 3.7 V"):
        sizer.Model(load_spec(SPEC), sizer.load_setup(SETUP), sizer.load_limits(LIMITS),
                    synthetic_tables(tmp_path, {"tt": 1, "ss_hot": 1}), ["tt", "ss_hot"], c)


def test_cmp_log_missing_or_garbled_fails(tmp_path):
    (tmp_path / "a.log").write_text("trip_off_n_mv = -15\ndelay_n_ns = 300\n")
    with pytest.raises(cmpchar.CharError, match="no iq_n_en_ua"):
        cmpchar.read_log(tmp_path / "a.log")
    (tmp_path / "b.log").write_text("trip_off_n_mv = -15\ndelay_n_ns = abc\niq_n_en_ua = 0.4\n")
    with pytest.raises(cmpchar.CharError, match="not a number"):
        cmpchar.read_log(tmp_path / "b.log")
    with pytest.raises(cmpchar.CharError, match="no such log"):
        cmpchar.read_log(tmp_path / "c.log")


def test_committed_char_reads_whole():
    c = cmpchar.load(ROOT / "spec" / "adiode_n.cmp.toml")
    assert len(c["points"]) == 10 and c["bias_l_um"] == 18


# ---- rounding and the schematic -------------------------------------------------------------

def test_rounding_to_the_grid(tmp_path):
    m, setup = model(tmp_path)
    x = dict(X, w_d2_flip=163.0, w_d2_dlv=0.613)
    options = sizer.drawn(x, sizer.load_map(MAP), m, setup)
    flips = sorted({p["w_d2_flip"]["W"] for _, p in options})
    assert flips == [160.0, 170.0]
    assert {p["w_d2_flip"]["nf"] for _, p in options} == {16, 17}
    assert sorted({p["w_d2_dlv"]["W"] for _, p in options}) == [0.61, 0.62]


def test_write_schematic(tmp_path):
    sch = tmp_path / "cell.sch"
    shutil.copy(ROOT / "xschem" / "adiode_n.sch", sch)
    assert sizer.write_schematic(sch, {"MPF": {"W": 220.0, "nf": 22}}, "timflip size x.toml")
    text = sch.read_text()
    assert "name=MPF\nW=220\nL=0.5\nnf=22\n" in text
    assert text.count(sizer.MARK) == 1 and "timflip size x.toml" in text
    assert not sizer.write_schematic(sch, {"MPF": {"W": 220.0, "nf": 22}}, "timflip size x.toml")
    with pytest.raises(sizer.SizerError, match="no instance MXX"):
        sizer.write_schematic(sch, {"MXX": {"W": 1.0}}, "timflip size x.toml")


def test_rerun_reproduces_the_committed_schematic(tables, tmp_path):
    """The sizer on the session's tables writes xschem/adiode_n.sch byte for byte."""
    src = tmp_path / "xschem"
    src.mkdir()
    shutil.copy(ROOT / "xschem" / "adiode_n.sch", src / "adiode_n.sch")
    (src / "adiode_n.sch").write_text((src / "adiode_n.sch").read_text().replace("W=160\n", "W=300\n"))
    setup = tmp_path / "sizer.toml"
    setup.write_text(SETUP.read_text().replace('char = "spec/', f'char = "{ROOT}/spec/'))
    doc = sizer.size(SPEC, setup, MAP, tables, LIMITS, progress=lambda *a: None)
    sizer.write_all(doc, src, "timflip size spec/reference.toml", progress=lambda *a: None)
    assert (src / "adiode_n.sch").read_bytes() == (ROOT / "xschem" / "adiode_n.sch").read_bytes()


# ---- what a failed sizing says ----------------------------------------------------------------

def test_least_ip_against_hand(tmp_path):
    """Release rule: a tenth of Ip carries the release current of the narrowest delivery segment at the
    least comparator current. By hand, synthetic tables (Ron W 2000 Ohm um), trip -10 mV, L_char 18 um,
    longest bias resistor 20 um, exponents 1.18 and 0.40, narrowest segment 0.42 um:
    r = (18/20)^1.18 = 0.88308; |release| = 10 mV r^0.40 = 9.5147 mV; I_rel = 9.5147 mV / (2000/0.42 Ohm)
    = 1.99809 uA; least Ip = 19.981 uA."""
    m, setup = model(tmp_path)
    ip, where = sizer.least_ip(m, setup)
    print(f"least Ip {ip * 1e6:.3f} uA at {where}, 19.981 uA by hand")
    assert ip == pytest.approx(19.981e-6, rel=2e-4)


@pytest.mark.parametrize("order", ["fast first", "slow first"])
def test_least_ip_takes_the_worse_corner_in_both_orders(tmp_path, order):
    """Two corners, Ron W 2000 and 3000 Ohm um: the lower resistance carries the larger release current."""
    corners = {"tt": 1.0, "ss": 1.5} if order == "fast first" else {"ss": 1.5, "tt": 1.0}
    m, setup = model(tmp_path, corners)
    ip, where = sizer.least_ip(m, setup)
    print(f"{order}: least Ip {ip * 1e6:.3f} uA at {where}")
    assert where.startswith("tt ") and ip == pytest.approx(19.981e-6, rel=2e-4)


def test_failed_sizing_names_what_would_meet_each_bound(tmp_path):
    """An iq bound under the comparator's own current: the message names the current that would meet it
    and the least Ip of the release rule when that fails too."""
    m, setup = model(tmp_path)
    m.limits = dict(m.limits, iq=0.1)
    with pytest.raises(sizer.SizerError) as info:
        sizer.search(m, dict(setup, starts=2), progress=lambda *a: None)
    text = str(info.value)
    print(text)
    assert "no size meets the specification" in text and "\n  iq: " in text


def test_vrect_outside_the_characterised_range_is_said(tmp_path):
    m, setup = model(tmp_path)
    ev = m.evaluate(X)
    ev.corners["tt"]["v_best_v"] = 4.0
    inside = sizer.vrect_outside(m, ev)
    ev.corners["tt"]["v_best_v"] = 1.7
    below = sizer.vrect_outside(m, ev)
    ev.corners["tt"]["v_best_v"] = 5.5
    above = sizer.vrect_outside(m, ev)
    print(f"at 4.0 V: {inside}; at 1.7 V: {below}; at 5.5 V: {above}")
    assert inside == []
    assert below and "under the 3.7 V" in below[0] and "1.700" in below[0]
    assert above and "over the 5 V" in above[0]


def test_no_write_leaves_every_file_alone(tables, tmp_path, capsys):
    """timflip size --no-write on the session's tables prints the report and writes nothing: every
    file and folder under tmp_path (the build folder with tables and an earlier predict.json, the
    schematics and the setup) is the same before and after."""
    build = tmp_path / "build"
    shutil.copytree(tables, build / "tables")
    (build / "predict.json").write_text("{}\n")
    src = tmp_path / "xschem"
    src.mkdir()
    (src / "adiode_n.sch").write_text((ROOT / "xschem" / "adiode_n.sch").read_text().replace("W=160\n", "W=300\n"))
    setup = tmp_path / "sizer.toml"
    setup.write_text(SETUP.read_text().replace('char = "spec/', f'char = "{ROOT}/spec/').replace("starts = 8", "starts = 2"))

    def listing():
        return {str(p.relative_to(tmp_path)): (p.read_bytes() if p.is_file() else None) for p in tmp_path.rglob("*")}

    before = listing()
    print(f"timflip size --no-write with {len(before)} files and folders under {tmp_path}")
    rc = sizer.main([str(SPEC), "--setup", str(setup), "--map", str(MAP), "--tables", str(build / "tables"),
                     "--limits", str(LIMITS), "--src", str(src), "--out", str(build / "predict.json"), "--no-write"])
    out = capsys.readouterr().out
    assert rc == 0
    assert "sizes for" in out and "constraint" in out
    assert listing() == before


def test_no_write_refuses_the_benchmark(tmp_path, capsys):
    """--benchmark runs ngspice under build/study, so with --no-write it is refused before any work."""
    print("timflip size --no-write --benchmark: usage error, nothing under tmp_path")
    with pytest.raises(SystemExit) as err:
        sizer.main([str(SPEC), "--tables", str(tmp_path), "--out", str(tmp_path / "predict.json"),
                    "--no-write", "--benchmark"])
    assert err.value.code == 2 and "cannot go with --no-write" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# ---- the guard's window and the flip loops' drive -----------------------------------------------

def test_window_against_hand(tmp_path):
    """No comparator delay, so the flip ends on time. D2's loop for X: 5 + 1 + 2000/201 + 2000/200 = 25.950
    Ohm; Z0 = sqrt(390 uH / 25 nF) = 124.90 Ohm; eta_F = exp(-pi 25.950 / (2 124.90)) = exp(-0.32636)
    = 0.72155; B's swing over VRECT is 1.5 eta_F - 1 = 0.08233 of it, so the highest trip is
    5.5 / 1.08233 = 5.0816 V."""
    m, setup = model(tmp_path)
    w = m.window(X)
    print(f"highest trip {w['highest_v']:.4f} V, 5.0816 V by hand; eta_F {w['corners']['tt']['eta_np']:.5f}; "
          f"lowest trip {w['lowest_v']:.4f} V")
    assert w["corners"]["tt"]["late_ns"] == 0
    assert w["corners"]["tt"]["eta_np"] == pytest.approx(0.72155, rel=1e-4)
    assert w["highest_v"] == pytest.approx(5.0816, rel=1e-4)
    assert w["lowest_v"] == pytest.approx(m.v_at("tt", X, X["i_cmp"] / m.i_char, m.spec.r_max)[0], rel=1e-12)


@pytest.mark.parametrize("order", ["tt first", "ss first"])
def test_window_ends_take_the_worse_corner_in_both_orders(tmp_path, order):
    """Ron 1.5 times at ss: a lower eta_F there, so both VRECT at the top and B's swing are larger at tt."""
    corners = {"tt": 1.0, "ss": 1.5} if order == "tt first" else {"ss": 1.5, "tt": 1.0}
    m, setup = model(tmp_path, corners)
    w = m.window(X)
    print(f"{order}: lowest {w['lowest_v']:.4f} V at {w['lowest_corner']}, highest {w['highest_v']:.4f} V at "
          f"{w['highest_corner']}")
    assert w["lowest_corner"] == "tt" and w["highest_corner"] == "tt"
    assert w["corners"]["ss"]["trip_max_v"] > w["highest_v"] and w["corners"]["ss"]["v_top_v"] < w["lowest_v"]


def test_regulated_drive_holds_eta_at_the_slowest_corner(tmp_path):
    corners = {"tt": 1.0, "ss": 1.5, "ff": 0.7}
    m, setup = model(tmp_path, corners)
    r = X["i_cmp"] / m.i_char
    slow = m.flip("ss", 4.0, X, "np", r)["eta"]
    m.s = dict(setup, **{"drive.mode": "regulated"})
    etas = {c: m.flip(c, 4.0, X, "np", r)["eta"] for c in corners}
    print(f"regulated drive: eta_F {etas}; ss with VRECT on the gate {slow:.5f}")
    assert all(e == pytest.approx(slow, rel=1e-12) for e in etas.values())


def test_unknown_drive_mode_fails(tmp_path):
    bad = tmp_path / "sizer.toml"
    bad.write_text(SETUP.read_text().replace('mode = "vrect"', 'mode = "boosted"'))
    with pytest.raises(sizer.SizerError, match=r"drive.mode: must be one of vrect, regulated, got 'boosted'"):
        sizer.load_setup(bad)


# ---- mismatch: the delay's margin and the preset ---------------------------------------------

def mismatch_model(tmp_path, **setup_changes):
    """The synthetic model with 30 samples: delay 300 +- 15 ns, release point -10 +- 2 mV."""
    m, setup = model(tmp_path, delay_ns=300.0, **setup_changes)
    m.mismatch = {"samples": 30, "delay_n_ns_mean": 300.0, "delay_n_ns_sigma": 15.0,
                  "trip_off_n_mv_mean": -10.0, "trip_off_n_mv_sigma": 2.0}
    m.constraints = sizer.CONSTRAINTS + ("preset",)
    return m, setup


def test_delay_margin_and_preset_against_hand(tmp_path):
    """Delay: the synthetic 300 ns at r = 1 goes as 300 (1 - 0.86 + 0.86 / r) ns, times 1 + 3 x 15/300 = 1.15.
    Preset: |release| = 10 mV r^0.40 over sigma 2 mV; r = 0.4/0.4 = 1 for X, so 5.00 sigma."""
    m, setup = mismatch_model(tmp_path)
    ev = m.evaluate(X)
    print(f"delay {ev.checks['delay']['value']:.2f} ns (345.00 by hand), preset {ev.checks['preset']['value']:.3f} "
          f"sigma (5.000 by hand)")
    assert ev.checks["delay"]["value"] == pytest.approx(345.0, rel=1e-9)
    assert ev.checks["preset"]["value"] == pytest.approx(5.0, rel=1e-9)


def test_preset_just_past_its_bound(tmp_path):
    for sigmas, expect in ((5.0 * (1 - 1e-4), True), (5.0 * (1 + 1e-4), False)):
        m, setup = mismatch_model(tmp_path)
        m.s = dict(m.s, **{"comparator.preset_sigmas": sigmas})
        c = m.evaluate(X).checks["preset"]
        print(f"preset bound {sigmas:.5f} sigma: margin {c['margin']:+.6f}")
        assert (c["margin"] >= 0) is expect


def test_window_rule_just_past_its_bound(tmp_path):
    """B may reach 7 V here, so that X has a window (its lowest trip is 5.48 V)."""
    m, setup = model(tmp_path, **{"guard.rule": "window", "guard.b_max_v": 7.0})
    width = m.window(X)["width_v"]
    assert width > 0
    for spread, expect in ((width * (1 - 1e-4), True), (width * (1 + 1e-4), False)):
        m.s = dict(m.s, **{"guard.trip_spread_v": spread})
        c = m.evaluate(X).checks["guard"]
        print(f"window {width:.4f} V against a spread of {spread:.5f} V: margin {c['margin']:+.6f}")
        assert (c["margin"] >= 0) is expect


def test_characterisation_without_samples_is_said(tmp_path):
    m, setup = model(tmp_path)
    notes = sizer.char_notes(m)
    print(notes)
    assert "preset" not in m.constraints and notes and "no mismatch samples" in notes[0]


def test_cmpchar_spread_against_hand(tmp_path):
    """Three samples, delay 290, 300, 310 ns: mean 300, sample sigma 10; release -9, -10, -11 mV: sigma 1."""
    for k, (d, t) in enumerate(((290, -9), (300, -10), (310, -11)), start=1):
        log = tmp_path / "spec" / "cmp" / f"tt_sample_{k}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"delay_n_ns = {d}\ntrip_off_n_mv = {t}\n")
    old, cmpchar.MIN_SAMPLES = cmpchar.MIN_SAMPLES, 3
    try:
        sp = cmpchar.spread(tmp_path)
    finally:
        cmpchar.MIN_SAMPLES = old
    print(sp)
    assert sp["samples"] == 3 and sp["delay_n_ns_mean"] == pytest.approx(300) and sp["delay_n_ns_sigma"] == pytest.approx(10)
    assert sp["trip_off_n_mv_sigma"] == pytest.approx(1)
    with pytest.raises(cmpchar.CharError, match="3 mismatch samples .* at least 10"):
        cmpchar.spread(tmp_path)


def test_cmpchar_flip_figures_at_some_corners_only_fail(tmp_path):
    text = (ROOT / "spec" / "adiode_n.cmp.toml").read_text()
    part = tmp_path / "part.toml"
    part.write_text(text.replace('[tt."3.7"]\n', '[tt."3.7"]\nflip_end_n_ns = 40\nb_swing_n_mv = 500\n', 1))
    with pytest.raises(cmpchar.CharError, match="flip_end_n_ns, b_swing_n_mv at some corners only"):
        cmpchar.load(part)
    half = tmp_path / "half.toml"
    half.write_text(text.replace('bias_l_um = 18', 'bias_l_um = 18\n\n[mismatch]\nsamples = 30\ndelay_n_ns_mean = 300'))
    with pytest.raises(cmpchar.CharError, match=r"\[mismatch\] needs samples"):
        cmpchar.load(half)
    whole = cmpchar.load(ROOT / "spec" / "adiode_n.cmp.toml")
    print(f"committed characterisation: mismatch {whole['mismatch']}, flip figures {whole['flip']}")
    assert whole["mismatch"] is None and whole["flip"] is False
