"""What several test files share: the gm/ID tables, built once for the session into a temporary
folder (five corners, one ngspice process each, about 10 CPU-s a corner)."""

from pathlib import Path

import pytest

from timflip import gmid

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    metas = gmid.build(None, "sky130A", out, gmid.default_jobs(len(gmid.corners(LIMITS))), LIMITS, "pytest")
    assert sorted(m["corner"] for m in metas) == sorted(c.name for c in gmid.corners(LIMITS))
    return out
