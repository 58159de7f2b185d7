"""compare.md's 'kit sim / Liberty' column reads the kit Liberty's arc of the graded state: the timing group
whose `when` holds in that state, not the kit's default group without `when`. The kit writes its
conditions two ways ("A0&!A1" in leakage groups, "(A0 * !A1)" in timing groups); sg13g2_mux2_1's S -> X has
one group per state and a default non_unate one whose delay is 20 % lower at the bench point."""
import compare as C
import libparse as L


def kit_groups(cell, out, rel):
    lib = L.cells(L.parse((C.KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib").read_text()))[cell]
    pin = next(p for p in L.sub(lib, "pin") if p["name"] == out)
    return {t["attrs"].get("when", ""): C.delays(t) for t in L.sub(pin, "timing") if t["attrs"].get("related_pin") == rel}


def test_mux2_select_arc_is_the_states_own():
    groups = kit_groups("sg13g2_mux2_1", "X", "S")
    assert set(groups) == {"", "(A0 * !A1)", "(!A0 * A1)"}, groups
    for side, when in (({"A0": 1, "A1": 0}, "(A0 * !A1)"), ({"A0": 0, "A1": 1}, "(!A0 * A1)")):
        got = C.kit_liberty_delay("mux2_x1", "S", "Y", side)
        assert got == groups[when], (side, got, groups)
    # the default group differs enough that taking it would show (one step past: the wrong group)
    assert abs(groups[""]["rise"] / groups["(A0 * !A1)"]["rise"] - 1) > 0.1


def test_single_arc_cell_takes_its_only_group():
    """nand2_1's B -> Y has no `when`: the plain group is the answer."""
    groups = kit_groups("sg13g2_nand2_1", "Y", "B")
    assert list(groups) == [""]
    assert C.kit_liberty_delay("nand2_x1", "B", "Y", {"A": 1}) == groups[""]
