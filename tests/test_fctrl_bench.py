"""Tests of benches/fctrl.sp on behavioural stand-ins of flip_ctrl"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "fctrl.sp"
CASES = ROOT / "tests" / "cases"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)
LIB = re.compile(r"^\.lib .*$", re.M)
HALF_N = ("fc_errors_n", "ton_min_n_us")
HALF_P = ("fc_errors_p", "ton_min_p_us")

# the correct stand-in's timer: 1 V at 250 V/ms
TON_STANDIN_US = 4.0


def run_deck(tmp_path, standin):
    """Run the deck on one stand-in without models; return (exit code, output, figures)."""
    (tmp_path / "benches").mkdir()
    deck, count = LIB.subn("", DECK.read_text())
    assert count == 1, "the deck's .lib line was not found"
    (tmp_path / "benches" / "fctrl.sp").write_text(deck)

    netlist = tmp_path / "build" / "netlist"
    netlist.mkdir(parents=True)
    if standin is None:
        (netlist / "flip_ctrl.spice").write_text("* no flip_ctrl here\n")
    else:
        shutil.copy(CASES / standin, netlist / "flip_ctrl.spice")

    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text(SPICEINIT)
    print(f"fctrl bench: running on {standin or 'an empty netlist'}", flush=True)
    proc = subprocess.run(["ngspice", "-b", "../benches/fctrl.sp"], cwd=run, capture_output=True,
                          text=True, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    out = proc.stdout + proc.stderr
    (run / "run.log").write_text(out)

    figures = {}
    for name, value in LINE.findall(proc.stdout):
        if name.startswith("m_"):
            continue
        figures[name] = float(value)
    print(f"fctrl bench: exit {proc.returncode}, figures {figures}", flush=True)
    return proc.returncode, out, figures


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
