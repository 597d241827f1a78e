"""timflip.gmid: the tables against a second simulation, against the on-resistance measured earlier
on this machine, and their failures (no ngspice, kit 'nokit', garbled output, points outside).

The tables are built once for the session into a temporary folder (tests/conftest.py) (five corners, one ngspice
process each, about 10 CPU-s a corner). The second simulation: per corner, one ngspice process
runs the operating point of a sized nfet (W 30 um in 3 fingers, L 0.68 um, VGS 1.234 V, VDS 1.85 V)
and a sized pfet (W 40 um in 4 fingers, L 2.5 um, |VGS| 1.567 V, |VDS| 2.5 V): L and VGS between the
tables' points, width and fingers unlike the tables'; ID, gm and Cgg must match within 2 %.
"""

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from timflip import gmid

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"
CORNERS = [c.name for c in gmid.corners(LIMITS)]
POINTS = {"nfet": dict(w=30, nf=3, l=0.68, vgs=1.234, vds=1.85), "pfet": dict(w=40, nf=4, l=2.5, vgs=1.567, vds=2.5)}


def op_point(corner, folder):
    """ID, gm, Cgg of both sized devices at one corner, by a direct ngspice operating point."""
    c = next(c for c in gmid.corners(LIMITS) if c.name == corner)
    lib, spinit, _ = gmid.kit_paths("sky130A")
    folder.mkdir(parents=True)
    shutil.copy(spinit, folder / ".spiceinit")
    n, p = POINTS["nfet"], POINTS["pfet"]
    lines = [f"* op check {corner}", f".lib {lib} {c.process}", f".temp {c.temp:g}",
             f"Vgn gn 0 {n['vgs']}", f"Vdn dn 0 {n['vds']}", f"Vgp gp 0 {-p['vgs']}", f"Vdp dp 0 {-p['vds']}",
             f"XN dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={n['w']} L={n['l']} nf={n['nf']}",
             f"XP dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 W={p['w']} L={p['l']} nf={p['nf']}",
             ".control", "set num_threads=1", "op"]
    for inst, model in (("xn", gmid.DEVICES["nfet"]), ("xp", gmid.DEVICES["pfet"])):
        for q in ("id", "gm", "cgg"):
            lines.append(f"print @m.{inst}.m{model}[{q}]")
    lines += ["quit", ".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    proc = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert proc.returncode == 0, proc.stdout[-2000:]
    vals = {}
    for line in proc.stdout.splitlines():
        if line.startswith("@m.") and "=" in line:
            name, value = line.split("=")
            inst = "nfet" if name.startswith("@m.xn.") else "pfet"
            vals[(inst, name.strip().split("[")[1].rstrip("]"))] = abs(float(value))
    assert len(vals) == 6, proc.stdout[-2000:]
    return vals


def test_tables_against_direct_operating_points(tables, tmp_path):
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        ops = dict(zip(CORNERS, pool.map(lambda c: op_point(c, tmp_path / c), CORNERS)))
    for corner, vals in ops.items():
        for dev, pt in POINTS.items():
            kw = dict(L=pt["l"], VDS=pt["vds"], VGS=pt["vgs"], tables=tables)
            idd = gmid.lookup(dev, corner, "id_w", **kw) * pt["w"]
            gm = gmid.lookup(dev, corner, "gm_id", **kw) * idd
            cgg = gmid.lookup(dev, corner, "cgg_w", **kw) * pt["w"]
            assert idd == pytest.approx(vals[(dev, "id")], rel=0.02), (corner, dev, "id")
            assert gm == pytest.approx(vals[(dev, "gm")], rel=0.02), (corner, dev, "gm")
            assert cgg == pytest.approx(vals[(dev, "cgg")], rel=0.02), (corner, dev, "cgg")


def test_on_resistance_measured_earlier(tables):
    # Ron W at |VGS| 3.7 V, tt, L 0.5 um, VDS 50 mV: 2.0 kOhm um (nfet) and 6.3 kOhm um (pfet)
    assert gmid.lookup("nfet", "tt", "ron_w", L=0.5, VGS=3.7, tables=tables) == pytest.approx(2.0e3, rel=0.05)
    assert gmid.lookup("pfet", "tt", "ron_w", L=0.5, VGS=3.7, tables=tables) == pytest.approx(6.3e3, rel=0.05)


def test_lookup_on_grid_and_by_gm_id(tables):
    tab = gmid.load("tt", tables)
    k_vgs, k_l, k_vds = gmid.VGS_GRID.index(1.5), gmid.L_UM.index(1.0), gmid.VDS_GRID.index(1.85)
    raw = tab["nfet_id_w"][k_l, k_vds, k_vgs]
    assert gmid.lookup("nfet", "tt", "id_w", L=1.0, VDS=1.85, VGS=1.5, tables=tables) == pytest.approx(raw, rel=1e-9)
    g = gmid.lookup("nfet", "tt", "gm_id", L=1.0, VDS=1.85, VGS=1.5, tables=tables)
    assert gmid.lookup("nfet", "tt", "id_w", L=1.0, VDS=1.85, gm_id=g, tables=tables) == pytest.approx(raw, rel=1e-3)
    # gm/ID falls as VGS rises past the peak; ID/W rises
    assert gmid.lookup("nfet", "tt", "gm_id", L=1.0, VDS=1.85, VGS=2.0, tables=tables) < g
    # fT is gm/(2 pi Cgg) at the same point
    ft = gmid.lookup("nfet", "tt", "ft", L=1.0, VDS=1.85, VGS=1.5, tables=tables)
    cgg = gmid.lookup("nfet", "tt", "cgg_w", L=1.0, VDS=1.85, VGS=1.5, tables=tables)
    assert ft == pytest.approx(g * raw / (2 * np.pi * cgg), rel=1e-6)


@pytest.mark.parametrize("kw, words", [
    (dict(L=0.4, VDS=1.85, VGS=1.0), "L 0.4 um is outside"),
    (dict(L=4.5, VDS=1.85, VGS=1.0), "L 4.5 um is outside"),
    (dict(L=1.0, VDS=5.1, VGS=1.0), "VDS 5.1 V is outside"),
    (dict(L=1.0, VDS=0.04, VGS=1.0), "VDS 0.04 V is outside"),
    (dict(L=1.0, VDS=1.85, VGS=5.01), "VGS 5.01 V is outside"),
    (dict(L=1.0, VDS=1.85, VGS=-0.01), "VGS -0.01 V is outside"),
    (dict(L=1.0, VDS=1.85, gm_id=60.0), "gm/ID 60 1/V is outside"),
    (dict(L=1.0, VDS=1.85, gm_id=0.1), "gm/ID 0.1 1/V is outside"),
    (dict(L=1.0, VDS=1.85), "exactly one of VGS and gm_id"),
    (dict(L=1.0, VDS=1.85, VGS=1.0, gm_id=10.0), "exactly one of VGS and gm_id"),
])
def test_lookup_outside_fails(tables, kw, words):
    with pytest.raises(gmid.GmidError, match=words.replace("(", r"\(")):
        gmid.lookup("nfet", "tt", "id_w", tables=tables, **kw)


def test_lookup_bad_names_fail(tables):
    with pytest.raises(gmid.GmidError, match="device 'nmos' unknown"):
        gmid.lookup("nmos", "tt", "id_w", L=1, VDS=1, VGS=1, tables=tables)
    with pytest.raises(gmid.GmidError, match="quantity 'idw' unknown"):
        gmid.lookup("nfet", "tt", "idw", L=1, VDS=1, VGS=1, tables=tables)
    with pytest.raises(gmid.GmidError, match="no table for corner 'sf'"):
        gmid.lookup("nfet", "sf", "id_w", L=1, VDS=1, VGS=1, tables=tables)
    with pytest.raises(gmid.GmidError, match="give no VDS"):
        gmid.lookup("nfet", "tt", "ron_w", L=1, VDS=1, VGS=3.7, tables=tables)


def test_worst_corner_both_orders():
    ron = {"tt": 2009.0, "ss_hot": 2786.0, "ff_cold": 1574.0}
    for values in (ron, dict(reversed(list(ron.items())))):
        assert gmid.worst(values, "max") == ("ss_hot", 2786.0)
        assert gmid.worst(values, "min") == ("ff_cold", 1574.0)
    assert gmid.worst({"a": 1.0, "b": 1.0}, "max") == ("a", 1.0)
    with pytest.raises(gmid.GmidError):
        gmid.worst({}, "max")
    with pytest.raises(gmid.GmidError):
        gmid.worst(ron, "worst")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="kit 'nokit' not found"):
        gmid.build(["tt"], "nokit", tmp_path, 1, LIMITS)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gmid.GmidError, match="ngspice not found"):
        gmid.build(["tt"], "sky130A", tmp_path, 1, LIMITS)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="corner\\(s\\) sf not in"):
        gmid.build(["sf"], "sky130A", tmp_path, 1, LIMITS)


def header():
    return " v-sweep " + " ".join(f"@m.x{k[0]}{i}.m{m}[{q}]" for k, m in gmid.DEVICES.items()
                                  for i in range(len(gmid.L_UM)) for q in gmid.PARAMS)


def rows(n=len(gmid.VGS_GRID), bad=None):
    cols = 1 + 2 * len(gmid.L_UM) * len(gmid.PARAMS)
    out = []
    for k in range(n):
        vals = [f"{gmid.VGS_GRID[k]:.8e}"] + ["1.0e-06"] * (cols - 1)
        if bad is not None and k == 7:
            vals[3] = bad
        out.append(" ".join(vals))
    return out


@pytest.mark.parametrize("text, words", [
    (lambda: "\n".join([header()] + rows()), None),
    (lambda: "\n".join([header()] + rows(n=100)), "rows"),
    (lambda: "\n".join([header()] + rows(bad="nan")), "not finite"),
    (lambda: "\n".join([header()] + rows(bad="1.0e-0x")), "not a number"),
    (lambda: "\n".join([header().replace("[cgg]", "[cgs]", 1)] + rows()), "header"),
    (lambda: "", "empty"),
])
def test_sweep_output_garbled(tmp_path, text, words):
    path = tmp_path / "vds_1.85"
    path.write_text(text())
    if words is None:
        out = gmid.read_sweep(path, "tt", 1.85)
        assert out[("pfet", 4.0, "vdsat")].shape == (len(gmid.VGS_GRID),)
    else:
        with pytest.raises(gmid.GmidError, match=words):
            gmid.read_sweep(path, "tt", 1.85)
    with pytest.raises(gmid.GmidError, match="no such sweep output"):
        gmid.read_sweep(tmp_path / "vds_5", "tt", 5.0)


def test_curve_matches_lookup(tables):
    """curve() gives the whole VGS column that lookup() interpolates."""
    vgs, ron = gmid.curve("pfet", "ss_hot", "ron_w", L=0.5, tables=tables)
    k = gmid.VGS_GRID.index(3.7)
    assert ron[k] == pytest.approx(gmid.lookup("pfet", "ss_hot", "ron_w", L=0.5, VGS=3.7, tables=tables), rel=1e-9)
    _, idw = gmid.curve("nfet", "tt", "id_w", L=0.75, VDS=1.0, tables=tables)
    assert idw[k] == pytest.approx(gmid.lookup("nfet", "tt", "id_w", L=0.75, VDS=1.0, VGS=3.7, tables=tables), rel=1e-9)
    with pytest.raises(gmid.GmidError, match="give VDS"):
        gmid.curve("nfet", "tt", "id_w", L=0.75, tables=tables)


def test_default_jobs_bounded(monkeypatch):
    """timflip tables without --jobs runs min(corners, 4, cores) corners at once."""
    jobs = {}
    monkeypatch.setattr(gmid, "build", lambda names, kit, out, n, limits, command: jobs.setdefault(names and len(names), n))
    assert gmid.main(["--limits", str(LIMITS)]) == 0
    assert gmid.main(["--limits", str(LIMITS), "--corners", "tt"]) == 0
    cores = len(os.sched_getaffinity(0))
    print(f"default jobs: {jobs[None]} for {len(CORNERS)} corners on {cores} cores, {jobs[1]} for one corner")
    assert jobs[None] == min(len(CORNERS), 4, cores) and jobs[None] <= 4
    assert jobs[1] == 1
    assert gmid.default_jobs(100) <= 4
