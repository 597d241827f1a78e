"""timflip.converge on synthetic logs and a small deck, without ngspice."""

from pathlib import Path

import pytest

from timflip import converge
from timflip.converge import ConvergeError, cheapest, compare, deck_figures, figures, judge, rewrite, state

DECK = Path(__file__).resolve().parent / "cases" / "converge_deck.sp"
NAMES = {"trip_on_n_mv", "delay_n_ns", "dlv_edges_n", "vstep_on_n", "tdlv_n_us"}
REF = "trip_on_n_mv = -21.59\ndelay_n_ns = 40.0\ndlv_edges_n = 1\n"


def log(*lines):
    return "Note: Starting dynamic gmin stepping\nm_iw                =  1.4e-06 from=  2e-06 to=  4e-06\n" + \
        "\n".join(lines) + "\ncmp: delivery: done\n"


def verdict(ref_text, other_text):
    ref, _ = judge(0, ref_text, NAMES)
    other, reason = judge(0, other_text, NAMES)
    largest, worst, missing = compare(ref, other)
    print(f"  {worst}: {100 * largest:.3f} %, missing {missing}, {state(bool(reason), largest, missing)}")
    return largest, worst, missing, state(bool(reason), largest, missing)


# compare figures
def test_just_under_two_percent_is_ok():
    *_, result = verdict(REF, REF.replace("40.0", "40.79"))
    assert result == "ok"


def test_just_over_two_percent_is_over():
    largest, worst, _, result = verdict(REF, REF.replace("40.0", "40.81"))
    assert (worst, result) == ("delay_n_ns", "over 2 %") and largest == pytest.approx(0.02025)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_is_picked_in_either_order(order):
    lines = ["trip_on_n_mv = -21.59", "delay_n_ns = 40.0", "dlv_edges_n = 1"]
    other = ["trip_on_n_mv = -21.7", "delay_n_ns = 41.0", "dlv_edges_n = 1"]
    largest, worst, _, _ = verdict(log(*lines[::order]), log(*other[::order]))
    assert worst == "delay_n_ns" and largest == pytest.approx(0.025)


def test_integer_count_compares_like_any_figure():
    largest, worst, _, result = verdict(REF, REF.replace("dlv_edges_n = 1", "dlv_edges_n = 2"))
    assert (worst, result) == ("dlv_edges_n", "over 2 %") and largest == pytest.approx(1.0)


def test_zero_against_zero_is_no_difference():
    largest, _, _, result = verdict("vstep_on_n = 0\n", "vstep_on_n = 0\n")
    assert largest == 0 and result == "ok"


def test_missing_figure_fails_the_comparison():
    *_, missing, result = verdict(REF, REF.replace("delay_n_ns = 40.0\n", ""))
    assert missing == ["delay_n_ns"] and result == "missing figures: delay_n_ns"


# judge runs
def test_garbled_value_fails_the_run():
    with pytest.raises(ConvergeError, match=r"line 2: delay_n_ns = '4\.0\.1' is not a number"):
        figures("trip_on_n_mv = -21.59\ndelay_n_ns = 4.0.1\n", NAMES)
    found, reason = judge(0, "trip_on_n_mv = -21.59\ndelay_n_ns = nan\n", NAMES)
    print(f"  garbled: {reason}")
    assert not found and "is not a number" in reason


def test_empty_value_of_a_deck_figure_fails_the_run():
    _, reason = judge(0, "tdlv_n_us = \n", NAMES)
    assert "is not a number" in reason


def test_bench_figure_names():
    names = deck_figures((DECK.parents[2] / "benches" / "cmp.sp").read_text())
    print(f"  benches/cmp.sp echoes {len(names)} figures")
    assert len(names) == 18 and {"dlv_edges_n", "vstep_on_n", "delay_n_low_ns", "flip_end_n_ns"} <= names


def test_meas_lines_are_not_figures():
    text = log("m_o0                =  1.948816e-08", "delay_n_ns = 40")
    assert figures(text, NAMES) == {"delay_n_ns": 40.0}


def test_figure_printed_twice_fails_the_run():
    _, reason = judge(0, REF + "delay_n_ns = 41\n", NAMES)
    assert reason == "line 4: delay_n_ns printed twice"


@pytest.mark.parametrize("code, text, reason", [
    (1, REF, "exit 1"),
    (0, REF + "cmp: error: delivery: gd never rose\n", "cmp: error: delivery: gd never rose"),
    (1, REF + "cmp: error: delivery: gd never rose\n", "cmp: error: delivery: gd never rose"),
    (0, log(), "no figure printed"),
])
def test_failed_run_is_failed(code, text, reason):
    _, found = judge(code, text, NAMES)
    print(f"  {found}")
    assert found == reason
    assert state(True, 0.0, []) == "failed"


# choose the cheapest setting
@pytest.mark.parametrize("cpu, pick", [
    ({"present": 90.0, "gear3": 60.0, "default": 40.0}, "gear3"),
    ({"present": 90.0, "gear3": 40.0, "default": 60.0}, "gear3"),
    ({"present": 50.0, "gear3": 60.0, "default": 40.0}, "present"),
])
def test_cheapest_setting_within_the_limit(cpu, pick):
    good = {"present": True, "gear3": True, "default": False}
    print(f"  {cpu} -> {cheapest(cpu, good)}")
    assert cheapest(cpu, good) == pick


def test_no_setting_within_the_limit():
    assert cheapest({"present": 1.0}, {"present": False}) is None


# rewrite the deck
def test_deck_rewriting(tmp_path):
    for cell in ("adiode_n", "flip_ctrl"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    text = DECK.read_text()
    present = rewrite(text, "present", "ff", 125, 5.0, tmp_path).splitlines()
    assert ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff" in present
    assert present[present.index(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff") + 1] == ".temp 125"
    assert f".include {tmp_path.resolve() / 'adiode_n.spice'}" in present
    assert f".include {tmp_path.resolve() / 'flip_ctrl.spice'}" in present
    assert ".param vdd=5" in present and ".param vdd=3.7" not in present
    assert "option method=gear reltol=1e-4 trtol=1" in present
    gear3 = rewrite(text, "gear3", "tt", -40, 3.7, tmp_path).splitlines()
    assert "option method=gear reltol=1e-3" in gear3 and ".temp -40" in gear3
    default = rewrite(text, "default", "tt", 27, 3.7, tmp_path).splitlines()
    assert not [line for line in default if line.startswith("option")]
    assert len(default) == len(present) - 1
    print(f"  {len(present)} lines rewritten at ff 125 C 5 V")


def test_other_includes_taken_from_the_deck_folder(tmp_path):
    for cell in ("adiode_n", "flip_ctrl"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "source.spice").write_text("* source\n")
    text = DECK.read_text() + ".include ../source.spice\n"
    lines = rewrite(text, "present", "tt", 27, 3.7, tmp_path, tmp_path / "benches").splitlines()
    assert f".include {(tmp_path / 'source.spice').resolve()}" in lines
    with pytest.raises(ConvergeError, match=r"missing\.spice: included file not found"):
        rewrite(DECK.read_text() + ".include ../missing.spice\n", "present", "tt", 27, 3.7, tmp_path,
                tmp_path / "benches")


def test_missing_netlist_names_it(tmp_path):
    with pytest.raises(ConvergeError, match=r"adiode_n\.spice: netlist not found"):
        rewrite(DECK.read_text(), "present", "tt", 27, 3.7, tmp_path)


@pytest.mark.parametrize("count", [0, 2])
def test_option_line_must_be_there_once(tmp_path, capsys, count):
    line = "option method=gear reltol=1e-4 trtol=1\n"
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace(line, line * count))
    rc = converge.main([str(deck), "--corner", "tt:27", "--vdd", "3.7", "--out", str(tmp_path / "out")])
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert rc == 1 and err.count("\n") == 1
    assert f"holds {count} `option` lines inside .control, exactly 1 is needed" in err
