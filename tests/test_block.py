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
    """Every logic cell of the LEF but those lib/swarl_typ.lib marks dont_use is in the block, and none
    of those is."""
    import sys
    sys.path.insert(0, str(ROOT / "block"))
    from cells import liberty_dont_use
    netlist = (ROOT / "block/swarl_block.v").read_text()
    lef = (ROOT / "lib/swarl.lef").read_text()
    banned = liberty_dont_use((ROOT / "lib/swarl_typ.lib").read_text())
    macros = [l.split()[1] for l in lef.splitlines() if l.startswith("MACRO ")]
    logic = [m for m in macros if "tap" not in m and "fill" not in m]
    missing = [m for m in logic if m not in banned and f"{m} " not in netlist]
    assert not missing, missing
    used = [m for m in banned if f"{m} " in netlist]
    assert not used, used


# ---------------------------------------------------------------- the 4:2 compressor's role (issue 16)
def compressor_tables(order, c_fn=None):
    """Output tables of a compressor whose input pins are `order` (a permutation of the role's x1..ci)."""
    import sys
    sys.path.insert(0, str(ROOT / "block"))
    from cells import _table
    role = ["x1", "x2", "x3", "x4", "ci"]

    def at(f):
        return lambda *v: f(**{order[i]: v[i] for i in range(5)})
    s = lambda x1, x2, x3, x4, ci: x1 ^ x2 ^ x3 ^ x4 ^ ci  # noqa: E731
    c = c_fn or (lambda x1, x2, x3, x4, ci: ci if x1 ^ x2 ^ x3 ^ x4 else x4)
    co = lambda x1, x2, x3, x4, ci: (x1 & x2) | (x2 & x3) | (x1 & x3)  # noqa: E731
    assert sorted(order) == sorted(role)
    return {"S": _table(5, at(s)), "C": _table(5, at(c)), "CO": _table(5, at(co))}


def test_compressor_role_found_under_any_pin_order():
    """A cell computing the 4:2 compressor plays role cmp42 whatever the order of its pins, and the
    role's inputs go to the right pins (the block gives them by name)."""
    import sys
    sys.path.insert(0, str(ROOT / "block"))
    from cells import classify
    pins = ["X1", "X2", "X3", "X4", "CI"]
    for order in (["x1", "x2", "x3", "x4", "ci"], ["ci", "x4", "x1", "x3", "x2"]):
        role, outs, ins = classify(pins, compressor_tables(order))
        assert role == "cmp42" and outs == {"S": "S", "C": "C", "CO": "CO"}, (role, outs)
        # x1, x2, x3 are interchangeable (S and CO are symmetric in them), and so are x4 and ci
        # (C = t ? ci : x4 is the same function with the two swapped): the sets are what is fixed
        pin = {r: pins[order.index(r)] for r in order}
        assert {ins[r] for r in ("x1", "x2", "x3")} == {pin[r] for r in ("x1", "x2", "x3")}
        assert {ins[r] for r in ("x4", "ci")} == {pin[r] for r in ("x4", "ci")}


def test_compressor_with_c_depending_otherwise_is_no_role():
    """One step past: C = t ? CI : X3 (X3 in place of X4, so X1 + ... = S + 2 (C + CO) fails) plays no role."""
    import sys
    sys.path.insert(0, str(ROOT / "block"))
    from cells import classify
    bad = compressor_tables(["x1", "x2", "x3", "x4", "ci"],
                            lambda x1, x2, x3, x4, ci: ci if x1 ^ x2 ^ x3 ^ x4 else x3)
    assert classify(["X1", "X2", "X3", "X4", "CI"], bad)[0] is None


def test_block_has_a_compressor():
    """swarl_block computes a 4:2 compressor (cs, cc, cco): with a cmp42 cell when the library has one,
    else from two full adders (gen_netlist says which)."""
    text = (ROOT / "block/swarl_block.v").read_text()
    for port in ("cs", "cc", "cco"):
        assert f".{'S' if port == 'cs' else 'CO'}({port})" in text or f"({port})" in text, port
