"""Issue 6: the block places and routes with every cell, and signs off (run once by `make test`,
which builds it first with `make block`; this reads its summary)."""
import json

from conftest import BUILD, ROOT, run

SUMMARY = BUILD / "block" / "summary.json"


def summary():
    assert SUMMARY.exists(), "make block did not run"
    return json.loads(SUMMARY.read_text())


def test_every_stage_passed():
    bad = [(r["stage"], r["note"]) for r in summary()["results"] if not r["ok"]]
    assert not bad, bad


def test_signoff_stages_ran():
    stages = {r["stage"] for r in summary()["results"]}
    for s in ("sim", "pnr", "rows", "gds", "drc", "lvs"):
        assert s in stages, f"stage {s} missing from {sorted(stages)}"
    assert any(s.startswith("sta") for s in stages)


def test_block_uses_our_liberty_not_the_placeholder():
    libs = summary()["liberty"]
    for corner in ("typ", "slow"):
        assert libs[corner].endswith(f"lib/swarl_{corner}.lib"), libs


def test_netlist_uses_every_cell():
    netlist = (ROOT / "block/swarl_block.v").read_text()
    lef = (ROOT / "lib/swarl.lef").read_text()
    macros = [l.split()[1] for l in lef.splitlines() if l.startswith("MACRO ")]
    logic = [m for m in macros if "tap" not in m and "fill" not in m]
    missing = [m for m in logic if f"{m} " not in netlist]
    assert not missing, missing
