"""Shared paths and helpers for the Swarl checks (run by `make test` after `make`)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
BUILD = ROOT / "build"
ENGINE = BUILD / "engine" / "swarl"
TECH = ROOT / "tech" / "swarl7t.tech"
# Every lab, always: no switch narrows what the tests cover.
LABS = sorted(p.parent.name for p in (ROOT / "labs").glob("*/cell.stick"))
LOGIC = sorted(p.parent.name for p in (ROOT / "labs").glob("*/cell.cdl"))


def geo(lab):
    return BUILD / "geo" / f"{lab}.geo"


def cell_name(lab):
    for line in geo(lab).read_text().splitlines():
        if line.startswith("cell "):
            return line.split()[1]
    raise ValueError(f"{geo(lab)} has no cell line")


def run(cmd, **kw):
    return subprocess.run([str(c) for c in cmd], capture_output=True, text=True, **kw)


def py(script, *args):
    return run([sys.executable, ROOT / "flow" / script, *args])


@pytest.fixture
def work(tmp_path):
    return tmp_path
