"""Netlists built from xschem schematics in batch mode (timflip.schematic)."""

from pathlib import Path

import pytest

from timflip import schematic
from timflip.schematic import SchematicError, build

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "xschem"


def test_adiode_n_netlist_builds(tmp_path):
    net = build("adiode_n", src=ROOT / "xschem", out=tmp_path)
    text = net.read_text()
    assert ".subckt adiode_n B EN FEN FON HON HOFF ON VRECT VSS" in text
    # the flip segment as the sizer drew it (doc/sizer.md): 160 um in 16 fingers at L 0.5 um
    assert "XMPF B gf VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16" in text


def test_damper_netlist_holds_its_passives(tmp_path):
    text = build("damper", src=ROOT / "xschem", out=tmp_path).read_text()
    assert ".subckt damper B VSS" in text
    assert "XRD d B VSS sky130_fd_pr__res_xhigh_po_0p69 L=4.44" in text
    assert "XCD d VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=4 m=4" in text


def test_missing_schematic_fails_clearly(tmp_path):
    with pytest.raises(SchematicError, match=r"schematic .*nosuch\.sch not found"):
        build("nosuch", src=ROOT / "xschem", out=tmp_path)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(SchematicError, match="kit 'nokit' not found"):
        build("adiode_n", kit="nokit", src=ROOT / "xschem", out=tmp_path)


def test_device_the_kit_flow_lacks_fails(tmp_path):
    with pytest.raises(SchematicError, match="nfet_01v8"):
        build("thin_oxide", src=CASES, out=tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SchematicError, match="xschem not found"):
        build("adiode_n", src=ROOT / "xschem", out=tmp_path)


def test_empty_home_gets_its_own_xschem_folder(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    net = build("adiode_n", src=ROOT / "xschem", out=tmp_path / "out")
    assert net.is_file()


def test_cli_exit_code(tmp_path, capsys):
    assert schematic.main(["nosuch", "--src", str(ROOT / "xschem"), "--out", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
