"""timflip.readout reads what the study decks print; missing and garbled outputs fail.

Fixtures in tests/cases/study/ are the printed output (run.out) of three runs of the model study
(`python3 -m timflip.study run`, the runs named in each file's name) with one line added at the
top that says so, and two cases made from the first: a figure whose value is empty, and an output
with no figure at all.
"""

from pathlib import Path

import pytest

from timflip.readout import ReadoutError, parse, read

CASES = Path(__file__).resolve().parent / "cases" / "study"


def test_flip_held_run():
    out = read(CASES / "flip_held_e0.60_v4.out")
    out.need_cycles(3, "e_in_nj", "p_uw", "vrect_v", "de_store_nj")
    out.need("n_state", "n_flip", "n_dlv", "eta_f", "eta_pn", "eta_np", "ring_np_over_v")
    assert [row["cycle"] for row in out.cycles] == [1, 2, 3]
    assert out.figures["n_state"] == 2 and out.figures["n_flip"] == 2
    assert 0.59 < out.figures["eta_f"] < 0.61
    # the deck's own arithmetic: p_uw is e_in_nj over one 5 ms period
    for row in out.cycles:
        assert row["p_uw"] == pytest.approx(row["e_in_nj"] * 1e-9 / 5e-3 * 1e6, rel=1e-4)
        assert row["vrect_v"] == pytest.approx(4.0) and row["de_store_nj"] == 0
    # eta_f is the worse of the two directions
    assert out.figures["eta_f"] == min(out.figures["eta_pn"], out.figures["eta_np"])
    # a meas line with from= / to= is not a figure
    assert "q3" not in out.figures and "ek" not in out.figures


def test_fb_held_run():
    out = read(CASES / "fb_held_v1.out")
    out.need_cycles(3, "p_uw")
    out.need("n_on")
    assert out.figures["n_on"] == 4


def test_load_run_has_energy_change():
    out = read(CASES / "flip_load_e0.60_r160k.out")
    out.need_cycles(8, "e_in_nj", "de_store_nj")
    assert any(row["de_store_nj"] != 0 for row in out.cycles)


def test_garbled_figure_fails():
    with pytest.raises(ReadoutError, match="not a number"):
        read(CASES / "garbled.out")


def test_no_figure_fails():
    with pytest.raises(ReadoutError, match="no figure"):
        read(CASES / "no_figures.out")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReadoutError, match="no such output file"):
        read(tmp_path / "run.out")


def test_missing_figure_and_cycle_fail():
    out = parse("cycle = 1 p_uw = 3 e_in_nj = 1\nn_state = 2\n", "text")
    with pytest.raises(ReadoutError, match="n_flip"):
        out.need("n_state", "n_flip")
    with pytest.raises(ReadoutError, match="1 cycle rows printed, 3 expected"):
        out.need_cycles(3, "p_uw")
    with pytest.raises(ReadoutError, match="lacks vrect_v"):
        out.need_cycles(1, "p_uw", "vrect_v")


@pytest.mark.parametrize("text", ["p_uw = nan\n", "p_uw = 1.2.3\n", "cycle = 1 p_uw = x\n", "p_uw = inf\n"])
def test_bad_values_fail(text):
    with pytest.raises(ReadoutError):
        parse(text, "text")
