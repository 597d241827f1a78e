"""timflip.spec reads the reference case and refuses each kind of bad field with one line naming it."""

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
