"""Layout from a netlist (timflip.layout): Magic devices, klayout.db place and route, clear faults."""

from pathlib import Path

import pytest

from timflip.layout import LayoutError, build

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "adiode_small.spice"
PLAN = CASES / "adiode_small.floorplan.toml"


def test_missing_schematic_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match=r"adiode_n\.spice: schematic netlist not found"):
        build("adiode_n", netlist=tmp_path / "adiode_n.spice", floorplan=PLAN,
              out=tmp_path / "a.gds", work=tmp_path)


def test_device_the_kit_lacks_fails(tmp_path):
    with pytest.raises(LayoutError, match="device XM1 uses model 'sky130_fd_pr__nfet_01v8'"):
        build("adiode_n", netlist=CASES / "bad_model.spice", floorplan=PLAN, out=tmp_path / "a.gds", work=tmp_path)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(LayoutError, match=r"garbled\.spice:4: cannot parse"):
        build("adiode_n", netlist=CASES / "garbled.spice", floorplan=PLAN, out=tmp_path / "a.gds", work=tmp_path)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(LayoutError, match="kit 'nokit' not found"):
        build("adiode_n", netlist=SMALL, floorplan=PLAN, out=tmp_path / "a.gds", work=tmp_path, kit="nokit")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="tool 'magic' not found"):
        build("adiode_n", netlist=SMALL, floorplan=PLAN, out=tmp_path / "a.gds", work=tmp_path)


def test_floorplan_fault_shows_log_tail(tmp_path):
    plan = tmp_path / "plan.toml"
    plan.write_text('above = ["XM1", "XM9"]\nbelow = ["*"]\n')
    with pytest.raises(LayoutError, match=r"place_route\.py\) failed .*instance XM9 is not in the netlist"):
        build("adiode_n", netlist=SMALL, floorplan=plan, out=tmp_path / "a.gds", work=tmp_path)


def test_small_netlist_builds_with_labelled_ports(tmp_path):
    out = tmp_path / "adiode_n.gds"
    summary = build("adiode_n", netlist=SMALL, floorplan=PLAN, out=out, work=tmp_path, say=lambda _: None)
    assert out.is_file() and summary["area_um2"] > 0
    assert len(list((tmp_path / "devices" / "adiode_n").glob("*.gds"))) == 8
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(out))
    top = ly.top_cell()
    assert top.name == "adiode_n"
    labels = {s.text.string for s in top.shapes(ly.layer(69, 5)).each() if s.is_text()}
    assert labels == {"B", "VSS", "VRECT", "FLIP_EN"}
    assert not top.shapes(ly.layer(69, 16)).is_empty()
