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
    for s in ("sim", "pnr", "rows", "gds", "drc", "lvs", "lvs_flat"):
        assert s in stages, f"stage {s} missing from {sorted(stages)}"
    assert any(s.startswith("sta") for s in stages)


def test_lvs_stages_ran_deep_and_flat():
    """The lvs stage runs the kit's deck in deep (hierarchical) mode, lvs_flat in flat mode; each
    compares the top and (deep) every cell used, with the body pins tied to the rails at every
    instance of the block's schematic."""
    block = BUILD / "block"
    deep, flat = (json.loads((block / f).read_text()) for f in ("lvs.json", "lvs_flat.json"))
    assert deep["mode"] == "deep" and flat["mode"] == "flat"
    logs = {m: [p.read_text() for p in (block / d).glob("*.log")] for m, d in (("deep", "lvs"), ("flat", "lvs_flat"))}
    assert any("deep  mode is enabled" in t for t in logs["deep"]) and any("flat  mode is enabled" in t for t in logs["flat"])
    cdl = (block / "swarl_block.cdl").read_text()
    insts = [l.split() for l in cdl.splitlines() if l.startswith("X")]
    subs = {l.split()[1]: l.split()[2:] for l in cdl.splitlines() if l.startswith(".SUBCKT")}
    for w in insts:
        pins = dict(zip(subs[w[-1]], w[1:-1]))
        assert pins.get("VPB") == "VDD" and pins.get("VNB") == "VSS", w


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
