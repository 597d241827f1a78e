"""The study decks run in ngspice and print what the hand calculation expects (a second simulation
of the charge-balance model at one point, and of the ideal full bridge at one point).

One held run each, one ngspice thread, one cycle, in a copy of the decks under tmp_path:
- series flip, target eta_F 0.6, VRECT held at 4.0 V: the charge-balance model at the measured eta_F
  gives (2 Ip/pi) 4 - (2 fp Cp (1 - eta_F) + 1/Rp) 16, about 98 uW; the deck must print it within 5 %,
  two state changes, two flips, eta_F within 0.01 of 0.6 (a factor of 2, as eq. (2) would give, fails);
- full bridge, VRECT held at 1.0 V: (2 Ip/pi) 1 - (4 fp Cp + 1/Rp) 1 = 23.6 uW within 5 %, four turn-ons.
A missing ngspice fails.
"""

import shutil
from pathlib import Path

import pytest

from timflip import equations as eq
from timflip import study
from timflip.source import Transducer
from timflip.spec import load

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH: the study decks cannot run, so this fails"
    root = tmp_path_factory.mktemp("study")
    shutil.copytree(ROOT / "benches" / "study", root / "benches" / "study")
    spec = load(ROOT / "spec" / "reference.toml")
    Transducer.from_spec(spec).write(root / "build" / "source" / "transducer.spice")
    return root, spec


def test_flip_held_point_against_hand(tree):
    root, s = tree
    run = study.execute(study.flip_run(s, "held", 0.6, 1, vk=4.0), root)
    assert run.status == "ok", run.reason
    f = run.figures
    assert f["n_state"] == 2 and f["n_flip"] == 2 and f["n_dlv"] == 2
    assert f["eta_f"] == pytest.approx(0.6, abs=0.01)
    hand = float(eq.cb_power(4.0, s.ip, s.fp, s.cp, s.rp, f["eta_f"])) * 1e6
    assert f["p_uw"] == pytest.approx(hand, rel=0.05)
    assert f["vrect_v"] == pytest.approx(4.0)


def test_fb_held_point_against_hand(tree):
    root, s = tree
    run = study.execute(study.fb_run(s, "held", 1, vk=1.0), root)
    assert run.status == "ok", run.reason
    hand = float(eq.fb_power(1.0, s.ip, s.fp, s.cp, s.rp)) * 1e6
    assert run.figures["p_uw"] == pytest.approx(hand, rel=0.05)
    assert run.figures["n_on"] == 4


def test_missing_deck_fails(tree, tmp_path):
    _, s = tree
    run = study.execute(study.flip_run(s, "held", 0.6, 1, vk=4.0), tmp_path)  # no benches/ under tmp_path
    assert run.status == "failed"
