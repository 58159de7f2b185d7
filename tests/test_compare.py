"""compare.md's 'kit sim / Liberty' column reads the kit Liberty's arc of the graded state: the timing group
whose `when` holds in that state, not the kit's default group without `when`. The kit writes its
conditions two ways ("A0&!A1" in leakage groups, "(A0 * !A1)" in timing groups); sg13g2_mux2_1's S -> X has
one group per state and a default non_unate one whose delay is 20 % lower at the bench point."""
import compare as C
import pytest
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


def test_own_wiring_builds_the_combination_from_our_netlists(tmp_path, monkeypatch):
    """check.spec's own_wiring (a cell beside a combination of the library's own cells, as the 4:2
    compressor beside two mirror adders): two swarl_xor2_x1 in series as an XOR3 give the XOR3's arc,
    slower than one XOR2's; an unknown pin or cell is named."""
    from char import arc_delays, cell_info, find_arc, pex_netlist
    wiring = "swarl_xor2_x1 A=A B=B Y=k; swarl_xor2_x1 A=k B=C Y=Y"
    monkeypatch.setattr(C, "spec", lambda lab: {"own_wiring": wiring})
    path, name = C.own_wrapper("xor3_x1", ["A", "B", "C"], ["Y"], tmp_path)
    text = path.read_text()
    assert text.count(".include") == 1 and text.count(" swarl_xor2_x1") == 2, text
    side, sense = find_arc("xor3_x1", "A", "Y", "!B&!C")
    two = arc_delays(path, name, side, "A", "Y", sense, "typ", C.SLEW, C.LOAD, tmp_path / "two")
    g = cell_info("xor2_x1")[0]
    s1, e1 = find_arc("xor2_x1", "A", "Y", "!B")
    one = arc_delays(pex_netlist("xor2_x1"), g["name"], s1, "A", "Y", e1, "typ", C.SLEW, C.LOAD, tmp_path / "one")
    assert max(two["rise"], two["fall"]) > 1.3 * max(one["rise"], one["fall"]), (two, one)
    monkeypatch.setattr(C, "spec", lambda lab: {"own_wiring": "swarl_xor2_x1 A=A Y=Y"})
    with pytest.raises(ValueError, match=r"pins \['B'\] not connected"):
        C.own_wrapper("xor3_x1", ["A", "B", "C"], ["Y"], tmp_path / "bad")
    monkeypatch.setattr(C, "spec", lambda lab: {"own_wiring": "swarl_nope_x1 A=A"})
    with pytest.raises(ValueError, match="no extracted netlist"):
        C.own_wrapper("xor3_x1", ["A", "B", "C"], ["Y"], tmp_path / "bad2")


@pytest.mark.parametrize("args", [["--help"], [], ["reports/x.md"], ["-o", "x.md", "xor2_x1"]])
def test_bad_command_line_gets_one_line(args, tmp_path, monkeypatch, capsys):
    """compare.py OUT.md LAB...: an option it does not know or a missing lab stops with exit 2 and one
    usage line, and writes no file (before, `--help` was taken for the report's path)."""
    monkeypatch.chdir(tmp_path)
    assert C.main(["compare.py", *args]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("usage: compare.py"), err
    assert not list(tmp_path.iterdir())
