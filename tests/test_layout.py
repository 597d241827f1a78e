"""Layout from a netlist (timflip.layout): Magic devices, klayout.db place and route, clear faults."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from timflip.layout import LayoutError, build
from timflip.netlist import pdk_root

ROOT = Path(__file__).resolve().parents[1]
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
    # each of the 8 unique devices with its ring and without it
    assert len(list((tmp_path / "devices" / "adiode_n").glob("*.gds"))) == 16
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(out))
    top = ly.top_cell()
    assert top.name == "adiode_n"
    labels = {s.text.string for s in top.shapes(ly.layer(70, 5)).each() if s.is_text()}
    assert labels == {"B", "VSS", "VRECT", "FLIP_EN"}
    assert not top.shapes(ly.layer(70, 16)).is_empty()


def test_cell_with_passives_is_refused(tmp_path):
    with pytest.raises(LayoutError, match=r"holds XRD \(sky130_fd_pr__res_xhigh_po_0p69\), XCD .* own"):
        build("damper", netlist=CASES / "damper_small.spice", floorplan=PLAN, out=tmp_path / "d.gds", work=tmp_path)


def run_damper_script(netlist, out):
    magic = shutil.which("magic")
    assert magic, "magic not found on PATH: this test cannot run, so it fails"
    rc = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    env = dict(os.environ, TIMFLIP_NETLIST=str(netlist), TIMFLIP_GDS=str(out))
    proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "damper.tcl")],
                          cwd=out.parent, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    return [line for line in proc.stdout.splitlines() if line.startswith("DAMPER")]


def test_damper_script_labels_its_ports(tmp_path):
    out = tmp_path / "damper.gds"
    lines = run_damper_script(CASES / "damper_small.spice", out)
    print("\n".join(lines))
    assert lines[-1].startswith("DAMPER OK") and out.is_file()
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(out))
    top = ly.top_cell()
    assert top.name == "damper"
    labels = {s.text.string for s in top.shapes(ly.layer(70, 5)).each() if s.is_text()}
    assert labels == {"B", "VSS"}
    pins = [s.bbox() for s in top.shapes(ly.layer(70, 16)).each()]
    assert len(pins) == 2 and all(p.bottom == top.bbox().bottom for p in pins), "pins not on the lower edge"


def test_damper_script_refuses_a_netlist_without_resistor(tmp_path):
    out = tmp_path / "damper.gds"
    lines = run_damper_script(CASES / "bad_mim.spice", out)
    assert lines and lines[-1].startswith("DAMPER ERROR") and "no resistor" in lines[-1]
    assert not out.exists()
