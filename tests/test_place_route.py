"""Placer geometry (layout/place_route.py): function groups, bands, met3 crossings, sub-cells."""

import sys
from pathlib import Path

import pytest

from timflip.layout import build as build_layout

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "adiode_small.spice"
GROUPS = CASES / "adiode_small_groups.floorplan.toml"
sys.path.insert(0, str(ROOT / "layout"))
import place_route as pr  # noqa: E402

import klayout.db as db  # noqa: E402


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """adiode_small drawn once in groups and two bands: its cell JSON, devices and GDS."""
    work = tmp_path_factory.mktemp("small")
    out = work / "adiode_n.gds"
    print(f"drawing adiode_small in groups into {work}")
    summary = build_layout("adiode_n", netlist=SMALL, floorplan=GROUPS, out=out, work=work, say=print)
    return {"work": work, "json": work / "adiode_n.json", "devices": work / "devices" / "adiode_n",
            "gds": out, "summary": summary}


def plan(tmp_path, text):
    path = tmp_path / "plan.toml"
    path.write_text(text)
    return path


def place(small, tmp_path, text, name="x.gds"):
    out = tmp_path / name
    return pr.build(small["json"], plan(tmp_path, text), small["devices"], out), out


def devices(small):
    import json
    return json.loads(small["json"].read_text())["devices"]


# ---- floorplan faults: one line each

@pytest.mark.parametrize("text, message", [
    ('above = ["XM1", "XM99"]\nbelow = ["*"]\n', "instance XM99 is not in the netlist, nor a group"),
    ('[groups]\ng = ["XM1", "XM77"]\n[[band]]\nabove = ["g"]\nbelow = ["*"]\n',
     "group g: instance XM77 is not in the netlist"),
    ('[groups]\ng = "XM1"\n[[band]]\nabove = ["g"]\nbelow = ["*"]\n', "group g: expected a list of instance names"),
    ('[groups]\ng = ["XM1"]\nh = ["XM1", "XM2"]\n[[band]]\nabove = ["g", "h"]\nbelow = ["*"]\n',
     "instance XM1 stands in groups g and h"),
    ('[groups]\ng = ["XM1", "XM2"]\n[[band]]\nabove = ["g", "XM5"]\nbelow = ["g", "*"]\n',
     "group g is placed twice"),
    ('[groups]\ng = ["XM1", "XM2"]\n[[band]]\nabove = ["g", "XM1"]\nbelow = ["*"]\n',
     r"instance XM1 is placed twice \(in group g and alone"),
    ('[groups]\ng = ["XM1", "XM3"]\n[[band]]\nabove = ["g"]\nbelow = ["*"]\n', "group g mixes NMOS and PMOS"),
    ('solo_nets = ["B"]\nabove = ["*"]\n', "XM4 has a terminal on B but no second ring"),
    ('rings = ["XM4", "XMD", "XMF"]\nring_net = "VRECT"\n[groups]\ng = ["XM3", "XM4"]\n[[band]]\nabove = ["g"]\n'
     'below = ["*"]\n', "XM4 has a second ring, so it stands alone, not in group g"),
    ('rings = ["XM2"]\nabove = ["*"]\n', r"ring_net_p '' \(second ring of XM2\) is no net of the cell"),
    ('above = ["*"]\nplacement = 3\n', "unknown key 'placement'"),
    ('above = ["XM1", "*"]\n[at]\nXM99 = 3.0\n', "at: XM99 is placed in no row"),
    ('above = ["*"]\napart = [["o1", "st"]]\n', r"apart \['o1', 'st'\]: expected two nets of the cell"),
    ('[[band]]\nabove = ["XM1"]\nbelow = ["*"]\n[[band]]\nabove = ["XM1"]\n', "instance XM1 is placed twice"),
    ('above = ["XM1", "XM2", "XM5", "XM7", "XM3", "XM4", "XM6"]\nbelow = ["XMD", "XMF"]\n',
     "instances or groups not placed .*XM8"),
])
def test_floorplan_fault_is_one_line(small, tmp_path, text, message):
    print(f"floorplan fault: expecting '{message}'")
    with pytest.raises(pr.LayoutFault, match=message) as info:
        pr.load_floorplan(plan(tmp_path, text), devices(small))
    assert "\n" not in str(info.value)


def test_align_on_a_net_the_other_has_not_fails(small, tmp_path):
    text = 'above = ["XM1", "XM2", "XM5", "XM7"]\nbelow = ["XM3", "*"]\n[align]\nXM3 = "XM1:gd"\n'
    with pytest.raises(pr.LayoutFault, match="align XM3 = XM1:gd: XM1 has no column of gd"):
        place(small, tmp_path, text)


# ---- the shared ring of a group

def test_ring_clearance_at_and_just_past_the_bound():
    centre = pr.Box(0, 0, 20000, 10000)
    inner = 145 + pr.TAP_DIFF_SP
    at_bound = pr.Box(inner, inner, 20000 - inner, 10000 - inner)
    print(f"diffusion {pr.TAP_DIFF_SP} nm from the tap passes; 5 nm nearer fails, on each side")
    pr.check_group("g", centre, [("XA", at_bound)])
    for side in range(4):
        edges = [at_bound.x0, at_bound.y0, at_bound.x1, at_bound.y1]
        edges[side] += -5 if side < 2 else 5
        with pytest.raises(pr.LayoutFault, match=f"XB's diffusion lies {pr.TAP_DIFF_SP - 5} nm from the ring's tap"):
            pr.check_group("g", centre, [("XA", at_bound), ("XB", pr.Box(*edges))])
    outside = pr.Box(-100, inner, 1000, 2000)
    assert pr.ring_clearance(centre, [outside]) < 0


def group_rings(gds, name):
    """Tap ring and diffusion of one group's wrapper cell, as drawn."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(f"adiode_n_{name}")
    assert cell is not None, f"no wrapper cell for group {name}"
    # keep the layout alive with the regions, which refer to it
    tap = db.Region(cell.begin_shapes_rec(ly.layer(65, 44)))
    diff = db.Region(cell.begin_shapes_rec(ly.layer(65, 20)))
    return ly, tap, diff


@pytest.mark.parametrize("name", ["pmir", "pdrv", "nmir", "ndrv"])
def test_group_ring_encloses_every_device(small, name):
    _, tap, diff = group_rings(small["gds"], name)
    hole = tap.merged().holes()
    print(f"{name}: {diff.count()} diffusions, tap ring {tap.bbox()}, {hole.count()} hole")
    assert diff.count() >= 1 and hole.count() == 1, "the ring is not one closed ring"
    assert (diff - hole).is_empty(), "a diffusion lies outside its group's ring"
    close = diff.separation_check(tap, pr.TAP_DIFF_SP)
    assert close.is_empty(), f"{close.count()} diffusion edges under {pr.TAP_DIFF_SP} nm from the tap"


def test_two_groups_in_a_row_against_a_hand_sum(tmp_path):
    """Two inverters as a PMOS and an NMOS group side by side in one row: the cell is exactly
    as wide as both groups and the gap between them, so its area is that width times its height."""
    plan_text = ('[groups]\np = ["XP1", "XP2"]\nn = ["XN1", "XN2"]\n[[band]]\n'
                 'rails = { above = "VRECT" }\nabove = ["p", "n"]\n')
    out = tmp_path / "twoinv.gds"
    summary = build_layout("twoinv", netlist=CASES / "twoinv.spice", floorplan=plan(tmp_path, plan_text),
                           out=out, work=tmp_path, say=print)
    cell_json = tmp_path / "twoinv.json"
    devs = __import__("json").loads(cell_json.read_text())["devices"]
    fp = pr.load_floorplan(tmp_path / "plan.toml", devs)
    layout = db.Layout()
    geoms, geoms_ng = {}, {}
    for d in devs:
        cname = d["cell"]["cell"]
        if cname not in geoms:
            geoms[cname] = pr.read_device(layout, tmp_path / "devices" / "twoinv", cname)
            geoms_ng[cname] = pr.read_device(layout, tmp_path / "devices" / "twoinv", f"{cname}_ng",
                                             geoms[cname].ring)
    items = pr.make_items(fp, fp["bands"][0], devs, geoms, geoms_ng, layout)
    wp = items["p"].x1 - items["p"].x0
    wn = items["n"].x1 - items["n"].x0
    hand = wp + fp["gap"] + wn
    width = round(summary["width_um"] * 1000)
    print(f"p {wp} nm + gap {fp['gap']} nm + n {wn} nm = {hand} nm by hand; cell {width} nm wide, "
          f"{summary['area_um2']:.1f} um2")
    assert width == hand
    assert summary["area_um2"] == pytest.approx(hand * summary["height_um"] / 1000, abs=0.5)


def test_group_width_against_a_hand_sum(small, tmp_path):
    """Two devices of one kind in a ring: their drawn widths, SP between them, and the ring."""
    layout = db.Layout()
    d1, d2 = [d for d in devices(small) if d["name"] in ("XM6", "XM8")]
    geo = {}
    for d in (d1, d2):
        cname = d["cell"]["cell"]
        guarded = pr.read_device(layout, small["devices"], cname)
        geo[d["name"]] = pr.read_device(layout, small["devices"], f"{cname}_ng", guarded.ring)
    m1 = pr.Wired(d1, geo["XM6"], {}, False, None, "VSS", grouped=True)
    m2 = pr.Wired(d2, geo["XM8"], {}, False, None, "VSS", grouped=True)
    group = pr.Group("g", [m1, m2], "n", "VSS", "VSS")
    # by hand: member 2 starts SP past member 1; the ring's li runs from member 1's ring edge to
    # member 2's ring edge, and its outermost layer (hvi of a p-tap ring) lies 330 nm past its
    # centre line, which is 85 nm inside the li's outer edge; a member's metal (member 2's
    # source riser) may reach past the ring
    dx2 = (m1.x1 - m1.x0) + pr.SP
    li_x0 = m1.geom.ring.x0 - m1.x0
    li_x1 = dx2 + m2.geom.ring.x1 - m2.x0
    left = min(li_x0 + 85 - 330, 0)
    right = max(li_x1 - 85 + 330, dx2 + m2.x1 - m2.x0)
    hand = right - left
    print(f"group of XM6 and XM8: {group.x1 - group.x0} nm drawn, {hand} nm by hand")
    assert group.x1 - group.x0 == hand


# ---- bands, crossings, ports

def test_two_bands_share_one_rail_and_pin_every_port_at_an_edge(small):
    print(f"adiode_small in groups: {small['summary']}")
    ly = db.Layout()
    ly.read(str(small["gds"]))
    top = ly.cell("adiode_n")
    bb = top.bbox()
    pins = {}
    for s in top.shapes(ly.layer(70, 5)).each():
        if s.is_text():
            pins[s.text.string] = s.text.trans.disp.y
    print(f"pins: {pins}, cell {bb}")
    assert set(pins) == {"B", "VSS", "VRECT", "FLIP_EN"}
    for net, y in pins.items():
        assert min(abs(y - bb.top), abs(y - bb.bottom)) <= pr.PIN_H, f"{net}'s pin is not at an edge"
    # band 1's VSS rail is band 0's: the cell holds two rails, not three
    rails = [b for b in db.Region(top.shapes(ly.layer(68, 20))).merged().each()
             if b.bbox().width() == bb.width() and b.bbox().height() == 1000]
    assert len(rails) == 2
    assert small["summary"]["device_um2"] > 0


def test_second_ring_of_a_pmos_is_a_p_tap(small, tmp_path):
    text = ('rings = ["XM4", "XMD", "XMF", "XM2"]\nring_net = "VRECT"\nring_net_p = "VSS"\n'
            'above = ["XM1", "XM2", "XM5", "XM7"]\nbelow = ["*"]\n')
    summary, out = place(small, tmp_path, text)
    ly = db.Layout()
    ly.read(str(out))
    cell = ly.cell("adiode_n_XM2")
    psdm = db.Region(cell.begin_shapes_rec(ly.layer(94, 20))).merged()
    nwell = db.Region(cell.begin_shapes_rec(ly.layer(64, 20))).merged()
    print(f"XM2 in a p-tap ring: psdm {psdm.bbox()}, n-well {nwell.bbox()}")
    assert psdm.bbox().contains(nwell.bbox().p1) and psdm.bbox().contains(nwell.bbox().p2)
    assert psdm.holes().count() >= 1


def test_sub_cells_are_placed_and_wired(tmp_path):
    """Two made-up sub-cells with met3 pins on their lower edges, joined by one net."""
    def sub(name, pins):
        ly = db.Layout()
        ly.dbu = 0.001
        c = ly.create_cell(name)
        c.shapes(ly.layer(70, 20)).insert(db.Box(0, 0, 6000, 4000))
        for net, x in pins:
            c.shapes(ly.layer(70, 16)).insert(db.Box(x, 0, x + 400, 600))
            c.shapes(ly.layer(70, 5)).insert(db.Text(net, db.Trans(x + 200, 300)))
        path = tmp_path / f"{name}.gds"
        ly.write(str(path))
        return path
    a = sub("suba", [("n1", 1000), ("n2", 3000)])
    b = sub("subb", [("n1", 2000)])
    cell_json = tmp_path / "top.json"
    cell_json.write_text('{"name": "top", "ports": ["n2"], "devices": []}')
    floorplan = plan(tmp_path, f'[cells]\nsuba = "{a}"\nsubb = "{b}"\n[[band]]\nabove = ["cell:suba"]\n'
                               'below = ["cell:subb"]\n')
    out = tmp_path / "top.gds"
    summary = pr.build(cell_json, floorplan, tmp_path, out)
    ly = db.Layout()
    ly.read(str(out))
    names = {c.name for c in ly.each_cell()}
    print(f"assembly: {summary}, cells {sorted(names)}")
    assert {"suba", "subb"} <= names
    via2 = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(69, 44)))
    assert via2.count() >= 3


def test_sub_cell_pin_facing_nowhere_fails(tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("subc")
    c.shapes(ly.layer(70, 16)).insert(db.Box(0, 2000, 400, 2600))
    c.shapes(ly.layer(70, 5)).insert(db.Text("n1", db.Trans(200, 2300)))
    c.shapes(ly.layer(70, 20)).insert(db.Box(0, 0, 3000, 4000))
    path = tmp_path / "subc.gds"
    ly.write(str(path))
    cell_json = tmp_path / "top.json"
    cell_json.write_text('{"name": "top", "ports": [], "devices": []}')
    floorplan = plan(tmp_path, f'[cells]\nsubc = "{path}"\n[[band]]\nabove = ["cell:subc"]\n')
    with pytest.raises(pr.LayoutFault, match="sub-cell subc: pin n1 faces neither the channel nor a rail"):
        pr.build(cell_json, floorplan, tmp_path, tmp_path / "top.gds")


def test_damper_places_as_a_sub_cell(tmp_path):
    """The damper's own layout (layout/damper.tcl) stands in a row; its B and VSS pins reach the channel."""
    from test_layout import run_damper_script
    damper = tmp_path / "damper.gds"
    lines = run_damper_script(CASES / "damper_small.spice", damper)
    assert lines and lines[-1].startswith("DAMPER OK"), lines
    cell_json = tmp_path / "top.json"
    cell_json.write_text('{"name": "top", "ports": ["B", "VSS"], "devices": []}')
    floorplan = plan(tmp_path, f'[cells]\ndamper = "{damper}"\n[[band]]\nabove = ["cell:damper"]\n')
    out = tmp_path / "top.gds"
    summary = pr.build(cell_json, floorplan, tmp_path, out)
    ly = db.Layout()
    ly.read(str(out))
    labels = {s.text.string for s in ly.top_cell().shapes(ly.layer(70, 5)).each() if s.is_text()}
    print(f"damper as a sub-cell: {summary}, pins {labels}")
    assert labels == {"B", "VSS"} and ly.cell("damper") is not None
