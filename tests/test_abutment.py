"""Issue 11, item 4: every library cell beside and facing every other, under the kit's DRC.

The library is every lab with a labs/<lab>/cell.stick (the logic cells, swarl_tap, the fill cells),
read from build/geo when the test runs, so a new cell or a changed tap is in the next run.
flow/abut.py builds N_LAYOUTS layouts; each is checked by one run of the kit's DRC deck (flow/drc.py:
main and extra rules, --no_density only) and every marker is turned back into the placements whose
shapes it touches. A test fails with the cell pairs and the rule, e.g.
    swarl_tap (MX) below swarl_xor2_x1 (R0) across VSS, offset -1: pSD.j x4
    swarl_xor2_x1 (MY) beside swarl_xor2_x1 (R0): Act.b x2
(offset: the upper cell's left edge minus the lower cell's, in sites), after a line naming the
cells that explain the markers.

Covered, each at least once (test_covering_is_complete checks it on the layouts themselves):
  * beside: every ordered pair (a, b) of oriented cells in an R0 row, a and b each in R0 or MY:
    an Eulerian circuit of the 48 x 48 adjacencies (1849 distinct: the tap and the fills are
    their own mirror images), cut by a tap at least every tap.pitch with the cut cell placed again
    after the tap, in rows that stand alone (an empty row height above and below);
  * facing across a shared rail: every ordered pair (a in the lower row, b in the upper row) of
    all library cells, every orientation pair the rows allow (R0 or MY below MX or R180 across
    VDD; MX or R180 below R0 or MY across VSS), at every site offset at which a and b overlap in x
    or touch at a corner (-width(b) .. +width(a)), on both rails, each combination built as itself
    or as its exact mirror image (EQUIV below), in mirrored stacks of rows R0 / MX / R0 ... that repeat tap-led patterns
    of coprime periods (flow/abut.py says how), every row tapped at both ends and at least every
    tap.pitch (LU.a / LU.b are checked by the deck as in any placement).
Not covered:
  * beside pairs in an MX row (the mirror images of the R0 pairs), and cells of facing rows that
    are a site or more apart in x (a third cell stands between them and is the neighbour tested);
  * contexts of three or more cells (a cell between two given neighbours, or facing two at once)
    other than those the patterns happen to make; rows two apart (2.94 um: nothing reaches);
  * routing above the cells (only the cells' own layers are placed) and the density rules
    (--no_density, as everywhere in the project).
Time: two layouts, one DRC run each, run side by side (pytest -n 2); the self-test about 10 s.
"""
import pytest
from abut import (Library, beside_needed, build, covered, culprits, damaged, facing_needed, attribute,
                  report, write_gds)
from conftest import BUILD, LABS
from drc import run_drc

N_LAYOUTS = 2  # one DRC run each; two cores run them side by side
# Facing pairs: each combination or its exact mirror image (flow/abut.py --equiv xy: about the rail, and
# about a vertical axis). The kit's rules are widths, spaces, enclosures, extensions and areas on a 5 nm
# grid, which a mirror image keeps (Manhattan shapes on a mirrored site grid stay on the grid), so the
# deck finds in the mirror image exactly what it finds in the combination; a quarter of the facing rows
# is built (0.4 of the area of building every combination literally), the beside rows are as before.
EQUIV = "xy"


@pytest.fixture(scope="session")
def covering():
    lib = Library(BUILD / "geo", LABS)
    return lib, build(lib, EQUIV, N_LAYOUTS)


def drc_findings(lib, layout, work):
    gds = work / f"{layout.name}.gds"
    write_gds(lib, layout, gds)
    r = run_drc(str(gds), layout.name, str(work / "drc"))
    return attribute(lib, layout, r)


def test_covering_is_complete(covering):
    """Every combination the docstring promises is in the layouts, and every row is a real row:
    a tap at both ends and taps at most tap.pitch apart, centre to centre."""
    lib, layouts = covering
    assert len(layouts) == N_LAYOUTS
    face, side = covered(lib, layouts, EQUIV)
    missing = facing_needed(lib, EQUIV) - face
    assert not missing, f"{len(missing)} facing combinations not built, e.g. {sorted(missing)[:5]}"
    missing = beside_needed(lib) - side
    assert not missing, f"{len(missing)} beside pairs not built, e.g. {sorted(missing)[:5]}"
    for L in layouts:
        for r in L.rows():
            assert r.cells[0][0] == "tap" and r.cells[-1][0] == "tap", f"{L.name}: a row without end taps"
            taps = [x + lib.w("tap") / 2 for (lab, _f), x in zip(r.cells, r.x) if lab == "tap"]
            assert max(b - a for a, b in zip(taps, taps[1:])) <= lib.pitch, f"{L.name}: taps too far apart"
        for lo, up in zip(L.stack, L.stack[1:]):
            assert up.y == lo.y + lib.height and up.mirrored != lo.mirrored


@pytest.mark.parametrize("k", range(N_LAYOUTS))
def test_abutment_drc(k, covering, work):
    lib, layouts = covering
    findings = drc_findings(lib, layouts[k], work)
    if findings:
        pytest.fail(f"{len(findings)} DRC markers between library cells:\n" + "\n".join(report(findings)), False)


def test_attribution_names_the_pair(covering, work):
    """Two placements one grid step off (flow/abut.py damaged: cells overlapping by 5 nm beside each
    other, and a cell lowered by 5 nm onto the one facing it across VSS): the DRC markers must come
    back as exactly those pairs with the rule that breaks."""
    lib, _ = covering
    layout, expected = damaged(lib)
    findings = drc_findings(lib, layout, work)
    text = "\n".join(report(findings))
    for pair, offset, rule in expected:
        assert any(f["rule"] == rule and any(t == pair and o == offset for t, o, _m in f["pairs"]) for f in findings), \
            f"expected {pair} ({rule}) among:\n{text}"
        assert pair in text and rule in text
    lab = expected[0][0].split(" (")[0]
    assert culprits(findings)[0][0] == lab, text
