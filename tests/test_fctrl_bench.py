"""Tests of benches/fctrl.sp on behavioural stand-ins of flip_ctrl"""

import pytest

from benchrun import run_bench

HALF_N = ("fc_errors_n", "ton_min_n_us")
HALF_P = ("fc_errors_p", "ton_min_p_us")

# the correct stand-in's timer: 1 V at 250 V/ms
TON_STANDIN_US = 4.0


def run_deck(tmp_path, standin):
    """Run the deck once on a stand-in of flip_ctrl (None: a netlist without it)."""
    return run_bench(tmp_path, "fctrl", {"flip_ctrl": standin})


def test_correct_standin_has_no_errors_and_its_own_on_time(tmp_path):
    rc, out, fig = run_deck(tmp_path, "fctrl_standin.spice")
    assert rc == 0, out[-3000:]
    assert "fc: error" not in out
    assert "fc: mismatch" not in out
    assert fig["fc_errors_n"] == 0
    assert fig["fc_errors_p"] == 0
    assert fig["ton_min_n_us"] == pytest.approx(TON_STANDIN_US, rel=0.05)
    assert fig["ton_min_p_us"] == pytest.approx(TON_STANDIN_US, rel=0.05)


def test_hoff_that_never_sets_is_counted(tmp_path):
    rc, out, fig = run_deck(tmp_path, "fctrl_nohold.spice")
    assert rc == 0, out[-3000:]
    assert fig["fc_errors_n"] > 0
    assert "fc: mismatch n" in out
    # half P is correct and counted on its own
    assert fig["fc_errors_p"] == 0


def test_short_timer_fails_the_on_time_row(tmp_path):
    rc, out, fig = run_deck(tmp_path, "fctrl_fasttimer.spice")
    assert rc == 0, out[-3000:]
    # a row holding ton_min at 2 to 10 us must fail on this cell
    for name in ("ton_min_n_us", "ton_min_p_us"):
        assert fig[name] < 2.0
        assert fig[name] == pytest.approx(0.05, rel=0.2)
    # HON has already fallen at the checks inside the dither window
    assert fig["fc_errors_n"] > 0 and fig["fc_errors_p"] > 0


def test_half_p_on_half_n_inputs_is_caught(tmp_path):
    rc, out, fig = run_deck(tmp_path, "fctrl_crossed.spice")
    assert rc == 0, out[-3000:]
    assert fig["fc_errors_n"] == 0
    assert fig["fc_errors_p"] > 0


def test_output_that_never_moves_fails_without_figures(tmp_path):
    rc, out, fig = run_deck(tmp_path, "fctrl_stuck.spice")
    assert rc != 0
    assert "fc: error: half n: hoff never falls through vrect/2" in out.lower()
    assert not set(HALF_N) & set(fig), f"figures of half N printed: {set(HALF_N) & set(fig)}"


def test_missing_cell_prints_no_figure(tmp_path):
    rc, out, fig = run_deck(tmp_path, None)
    assert rc != 0
    assert "unknown subckt" in out
    assert not set(HALF_N + HALF_P) & set(fig)
