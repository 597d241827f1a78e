"""timflip.spec reads the reference case and refuses each kind of bad field with one line naming it."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from timflip.spec import SpecError, load, parse_value

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spec"
REFERENCE = ROOT / "spec" / "reference.toml"


def test_reference_case_values():
    s = load(REFERENCE)
    want = {"ip": 70e-6, "fp": 200.0, "cp": 25e-9, "rp": 1e6, "l": 390e-6, "r_l": 5.0,
            "c_pin": 2e-12, "r_min": 50e3, "r_max": 200e3}
    for name, value in want.items():
        assert getattr(s, name) == pytest.approx(value, rel=1e-12), name


def test_other_spellings_read_equal():
    a, b = load(REFERENCE).values(), load(CASES / "other_spellings.toml").values()
    assert a.keys() == b.keys()
    for name in a:
        assert b[name] == pytest.approx(a[name], rel=1e-12), name


@pytest.mark.parametrize("case, field, words", [
    ("unitless.toml", "source.ip", "no unit"),
    ("bare_number.toml", "source.ip", "no unit"),
    ("negative.toml", "source.rp", "greater than zero"),
    ("zero_frequency.toml", "source.fp", "greater than zero"),
    ("missing_field.toml", "inductor.r_l", "missing"),
    ("wrong_unit.toml", "pins.c_pin", "not in F"),
    ("unknown_field.toml", "source.c_p", "unknown field"),
    ("reversed_load.toml", "load.r_min", "below load.r_max"),
    ("unknown_prefix.toml", "source.ip", "unknown prefix"),
])
def test_bad_field_named(case, field, words):
    with pytest.raises(SpecError) as err:
        load(CASES / case)
    msg = str(err.value)
    assert "\n" not in msg
    assert f": {field}:" in msg and words in msg, msg


def test_garbled_and_missing_file():
    with pytest.raises(SpecError, match="not a TOML file"):
        load(CASES / "garbled.toml")
    with pytest.raises(SpecError, match="no such spec file"):
        load(CASES / "no_such_case.toml")


@pytest.mark.parametrize("text, unit, value", [
    ("70 uA", "A", 70e-6), ("1 MOhm", "Ohm", 1e6), ("1 mOhm", "Ohm", 1e-3), ("2pF", "F", 2e-12),
    ("200 Hz", "Hz", 200.0), ("390 uH", "H", 390e-6), ("1e-3 A", "A", 1e-3)])
def test_parse_value(text, unit, value):
    assert parse_value(text, unit) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, unit", [
    ("200 Hz", "H"), ("390 uH", "Hz"), ("70", "A"), (70, "A"), ("inf A", "A"), ("1e999 A", "A"),
    ("-0 A", "A"), ("A", "A"), ("70 uA uA", "A"), (True, "A"), ([70], "A")])
def test_parse_value_refuses(text, unit):
    with pytest.raises(ValueError):
        parse_value(text, unit)


def test_command_line_exit_codes():
    env = {"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"}
    ok = subprocess.run([sys.executable, "-m", "timflip.spec", str(REFERENCE)], capture_output=True,
                        text=True, env=env)
    assert ok.returncode == 0 and "source.ip" in ok.stdout
    bad = subprocess.run([sys.executable, "-m", "timflip.spec", str(CASES / "negative.toml")],
                         capture_output=True, text=True, env=env)
    assert bad.returncode != 0 and len(bad.stderr.strip().splitlines()) == 1 and "source.rp" in bad.stderr


# ---- plausibility of the values ---------------------------------------------------------------

def case(tmp_path, **values):
    """The reference case with some values replaced (e.g. rp="1 mOhm"), written into tmp_path."""
    text = REFERENCE.read_text()
    for key, value in values.items():
        text, count = re.subn(rf'^{key} = "[^"]*"', f'{key} = "{value}"', text, flags=re.M)
        assert count == 1, key
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_flip_half_period_bound(tmp_path, factor, passes):
    # pi sqrt(L Cp) <= 1/(20 fp), so L <= (1/(20 pi fp))^2 / Cp = 253.3 mH at 200 Hz and 25 nF
    bound = (1 / (20 * math.pi * 200.0)) ** 2 / 25e-9
    path = case(tmp_path, l=f"{factor * bound:.6e} H")
    print(f"L = {factor} x {bound * 1e3:.4g} mH must {'pass' if passes else 'fail'}")
    if passes:
        assert load(path).l == pytest.approx(factor * bound, rel=1e-6)
    else:
        with pytest.raises(SpecError, match="flip half period") as err:
            load(path)
        assert "\n" not in str(err.value) and "did you mean" not in str(err.value)


@pytest.mark.parametrize("factor, passes", [(1.001, True), (0.999, False)])
def test_rp_bound(tmp_path, factor, passes):
    # Rp >= 1/(2 pi fp Cp) / 10 = 31.83 kOhm / 10 = 3.183 kOhm at 200 Hz and 25 nF
    bound = 1 / (2 * math.pi * 200.0 * 25e-9) / 10
    path = case(tmp_path, rp=f"{factor * bound:.6e} Ohm")
    print(f"Rp = {factor} x {bound:.4g} Ohm must {'pass' if passes else 'fail'}")
    if passes:
        assert load(path).rp == pytest.approx(factor * bound, rel=1e-6)
    else:
        with pytest.raises(SpecError, match="source.rp: .* Ohm is under Cp's reactance 31.8 kOhm / 10"):
            load(path)


def test_milli_for_mega_hint():
    print("rp = 1 mOhm fails with a hint to M (mega)")
    with pytest.raises(SpecError) as err:
        load(CASES / "rp_milli.toml")
    msg = str(err.value)
    assert "\n" not in msg
    assert "source.rp = 1 mOhm: 1e-3 Ohm is far under Cp's reactance 31.8 kOhm / 10" in msg, msg
    assert msg.endswith("did you mean M (mega) rather than m (milli)?"), msg


@pytest.mark.parametrize("values, start, hint", [
    ({"l": "1 MH"}, "inductor.l = 1 MH:", "did you mean m (milli) rather than M (mega)?"),
    ({"l": "1 MH", "cp": "30 mF"}, "inductor.l, source.cp, source.fp:", None),
    ({"fp": "200 mHz"}, "source.rp:", None),
])
def test_other_implausible_cases(tmp_path, values, start, hint):
    print(f"{values} fails naming {start!r}, hint {hint!r}")
    with pytest.raises(SpecError) as err:
        load(case(tmp_path, **values))
    msg = str(err.value)
    assert "\n" not in msg and f": {start}" in msg, msg
    assert (hint in msg) if hint else ("did you mean" not in msg), msg
