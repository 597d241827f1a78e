"""Reading xschem-written netlists (timflip.netlist): devices, sizes and clear faults."""

from pathlib import Path

import pytest

from timflip.netlist import NetlistError, parse, unique_devices

CASES = Path(__file__).resolve().parent / "cases"


def test_good_netlist_gives_devices_and_sizes():
    sub = parse(CASES / "adiode_small.spice", kit="sky130A")
    assert sub.name == "adiode_n"
    assert sub.ports == ["B", "VSS", "VRECT", "FLIP_EN"]
    assert len(sub.devices) == 10
    dev = {d.name: d for d in sub.devices}
    flip = dev["XMF"]
    assert flip.nets == ("B", "gf", "VSS", "VSS")
    assert flip.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert (flip.w, flip.l, flip.nf, flip.m) == (300.0, 0.5, 30, 1)
    assert dev["XM1"].kind == "pfet" and (dev["XM1"].w, dev["XM1"].l) == (2.0, 1.0)
    # continuation lines joined, quoted expressions kept as text
    assert dev["XM1"].params["nrs"] == "'0.29 / W'"
    cells = unique_devices(sub)
    assert cells["nf5_w10_l0p5_nf30"] == {"cell": "nf5_w10_l0p5_nf30", "model": flip.model,
                                         "w": 10.0, "l": 0.5, "nf": 30, "guard": 1}


def test_missing_netlist_fails_clearly(tmp_path):
    with pytest.raises(NetlistError, match=r"nosuch\.spice: netlist not found"):
        parse(tmp_path / "nosuch.spice", kit="sky130A")


@pytest.mark.parametrize("case, model", [("bad_model", "sky130_fd_pr__nfet_01v8"),
                                         ("made_up_model", "sky130_fd_pr__nfet_unobtainium")])
def test_device_the_kit_lacks_fails(case, model):
    with pytest.raises(NetlistError, match=rf"{case}\.spice:3: device XM1 uses model '{model}'"):
        parse(CASES / f"{case}.spice", kit="sky130A")


@pytest.mark.parametrize("case, says", [("garbled", r"garbled\.spice:4: cannot parse"),
                                        ("wrong_nets", r"wrong_nets\.spice:3: device XM1 .* has 3 nets"),
                                        ("unterminated", r"unterminated\.spice:2: \.subckt adiode_n has no \.ends")])
def test_garbled_netlist_fails(case, says):
    with pytest.raises(NetlistError, match=says):
        parse(CASES / f"{case}.spice", kit="sky130A")


def test_wrong_kit_fails():
    with pytest.raises(NetlistError, match="kit 'nokit' not found"):
        parse(CASES / "adiode_small.spice", kit="nokit")


def test_messages_are_one_line():
    for case in ("bad_model", "garbled", "wrong_nets", "unterminated"):
        with pytest.raises(NetlistError) as err:
            parse(CASES / f"{case}.spice", kit="sky130A")
        assert "\n" not in str(err.value)


def test_passives_are_read_apart_from_mos():
    sub = parse(CASES / "damper_small.spice", kit="sky130A")
    assert sub.ports == ["B", "VSS"] and sub.devices == []
    res, cap = sub.passives
    assert (res.kind, res.nets, res.w, res.l, res.m) == ("resistor", ("d", "B", "VSS"), 0.69, 4.44, 1)
    assert (cap.kind, cap.nets, cap.w, cap.l, cap.m) == ("capacitor", ("d", "VSS"), 22.2, 22.2, 4)
    assert unique_devices(sub) == {}


def test_passive_with_wrong_nets_fails():
    with pytest.raises(NetlistError, match=r"bad_mim\.spice:3: capacitor XCD .* has 3 nets, not 2"):
        parse(CASES / "bad_mim.spice", kit="sky130A")
