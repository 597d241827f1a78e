"""timflip.source: the emitted subcircuit holds the spec's values, and in ngspice it is the source.

The second simulation: the subcircuit alone in ngspice, pin A on VSS, pin B open (only C_pin), a
cosine source (phase 90) started with uic so that Cp starts on its steady path; 20 cycles, one
thread. Over the 20th cycle B must swing +-Voc with Voc = Ip/(2 pi fp Cp) = 2.228 V within 1 %
(Rp lowers it by 0.05 %), centred on 0 V, and be positive a quarter period into the cycle (a
positive Ip drives B positive). A missing ngspice fails.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from timflip.netlist import spice_number
from timflip.source import Transducer, spice_value
from timflip.spec import load

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)

DECK = """* open-circuit test of the emitted transducer subcircuit (tests/test_source.py)
.include transducer.spice
Xs 0 b 0 transducer
.control
set num_threads=1
save v(b)
tran 5u 100m 0 5u uic
meas tran bmax max v(b) from=95m to=100m
meas tran bmin min v(b) from=95m to=100m
meas tran bquarter find v(b) at=96.25m
let amp = (bmax-bmin)/2
let mid = (bmax+bmin)/2
echo "voc_v = $&amp"
echo "mid_v = $&mid"
echo "b_quarter_v = $&bquarter"
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def spec():
    return load(ROOT / "spec" / "reference.toml")


def elements(text):
    """{element name: (nodes, value text)} of the subcircuit's element lines."""
    out = {}
    for line in text.splitlines():
        if not line or line[0] in "*." or line.startswith("+"):
            continue
        name, *rest = line.split()
        out[name] = (rest[:2], " ".join(rest[2:]))
    return out


def test_subcircuit_holds_the_spec_values(spec):
    text = Transducer.from_spec(spec).subckt()
    assert ".subckt transducer A B VSS" in text and ".ends transducer" in text
    assert "Written by timflip.source from" in text and str(spec.path) in text
    el = elements(text)
    assert el["Cp"] == (["t", "A"], el["Cp"][1]) and spice_number(el["Cp"][1]) == pytest.approx(spec.cp)
    assert spice_number(el["Rp"][1]) == pytest.approx(spec.rp)
    assert el["L1"][0] == ["t", "x"] and spice_number(el["L1"][1]) == pytest.approx(spec.l)
    assert el["RL"][0] == ["x", "B"] and spice_number(el["RL"][1]) == pytest.approx(spec.r_l)
    assert el["CpA"][0] == ["A", "VSS"] and spice_number(el["CpA"][1]) == pytest.approx(spec.c_pin)
    assert el["CpB"][0] == ["B", "VSS"] and spice_number(el["CpB"][1]) == pytest.approx(spec.c_pin)
    assert el["Ip"][0] == ["A", "t"]
    sin = re.fullmatch(r"SIN\(0 (\S+) (\S+) 0 0 (\S+)\)", el["Ip"][1])
    assert sin, el["Ip"][1]
    assert spice_number(sin.group(1)) == pytest.approx(spec.ip)
    assert spice_number(sin.group(2)) == pytest.approx(spec.fp)
    assert float(sin.group(3)) == 0.0


def test_same_spec_same_text(spec):
    assert Transducer.from_spec(spec).subckt() == Transducer.from_spec(spec).subckt()


def test_named_half_cycle_source(tmp_path):
    # the cmp bench's delivery source: its sine starts into the negative half cycle
    from timflip.source import main
    out = tmp_path / "transducer_n.spice"
    assert main([str(ROOT / "spec" / "reference.toml"), "--phase", "180", "--name", "transducer_n",
                 "-o", str(out)]) == 0
    text = out.read_text()
    assert ".subckt transducer_n A B VSS" in text and ".ends transducer_n" in text
    assert "--phase 180 --name transducer_n" in text
    assert re.search(r"SIN\(0 \S+ \S+ 0 0 180\)", text)


def test_bad_name_refused(tmp_path, capsys):
    from timflip.source import main
    out = tmp_path / "bad.spice"
    assert main([str(ROOT / "spec" / "reference.toml"), "--name", "2 bad", "-o", str(out)]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "not a plain name" in err[0]
    assert not out.exists()


@pytest.mark.parametrize("x, text", [(70e-6, "70u"), (25e-9, "25n"), (1e6, "1meg"), (390e-6, "390u"),
                                     (5.0, "5"), (2e-12, "2p"), (200.0, "200"), (50e3, "50k"),
                                     (1e-3, "1m"), (0.5, "500m")])
def test_spice_value(x, text):
    assert spice_value(x) == text
    assert spice_number(text) == pytest.approx(x)


@pytest.mark.parametrize("field", ["ip", "fp", "cp", "rp", "l", "r_l", "c_pin"])
def test_bad_value_refused(spec, field):
    args = dict(ip=spec.ip, fp=spec.fp, cp=spec.cp, rp=spec.rp, l=spec.l, r_l=spec.r_l, c_pin=spec.c_pin)
    for bad in (0.0, -1.0, float("nan")):
        args[field] = bad
        with pytest.raises(ValueError, match=field):
            Transducer(**args)


def test_open_circuit_amplitude_in_ngspice(spec, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH: this test cannot run, so it fails"
    Transducer.from_spec(spec, phase_deg=90).write(tmp_path / "transducer.spice")
    (tmp_path / "oc.sp").write_text(DECK)
    proc = subprocess.run([ngspice, "-b", "oc.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    fig = {k: float(v) for k, v in LINE.findall(proc.stdout)}
    assert {"voc_v", "mid_v", "b_quarter_v"} <= fig.keys(), proc.stdout[-2000:]
    assert fig["voc_v"] == pytest.approx(2.228, rel=0.01)
    assert abs(fig["mid_v"]) < 0.01 * 2.228
    assert fig["b_quarter_v"] == pytest.approx(2.228, rel=0.01)
