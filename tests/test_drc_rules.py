"""Issue 13: every kit DRC rule the engine's cells rely on fails one grid step past its value and
passes at it, under the kit's deck as the sign-off tests run it (flow/drc.py run_drc: main + extra
rules, --no_density).

flow/drcdamage.py takes built cells (build/gds: swarl_xor2_x1, swarl_mfa_x1 for Via1 and Metal2,
swarl_xnorxor_x1 for its 0.09015 um2 Metal1 piece, the tap; each between two taps, or two taps
facing across VSS) and, for each case, moves one edge of one shape (or one cut) by 5 nm where the
drawn geometry sits exactly at the rule, so that the copy is one step past it. Where no built cell
draws anything at a rule's value, the case first builds a copy at the limit, which must be clean,
and the damage is one step more. One DRC run for all cases: every copy (the undamaged benches, the
copies built at the limit, the damaged copies) in one layout, on a grid 10 um apart, each with its
own taps; each marker is given to the copy it lies in.

test_one_step_past_fails[case]: the damaged copy is one step past the rule (measured at the site
with klayout.db), the deck reports each of the case's rules within 0.5 um of the moved edge, and
no other rule in that copy except the ones the case allows (and says why).
test_at_the_limit_passes[case]: the copy the damage starts from sits at the rule's value at the
site (an area within one step of it) and the deck reports nothing in it.

What does not fire is said in tests/thresholds/drc.toml (notes): a Cont 5 nm short on one side
only (0.16 x 0.155) is reported by no rule of the deck; rules on shapes the cells never draw
(45-degree edges, wide lines, holes, arrays, abutted ties) have no case.

Time: one DRC run of about 33 s on one core (63 copies).
"""
import pytest
from conftest import BUILD
from drcdamage import cases, check

pytestmark = pytest.mark.xdist_group("drc_rules")
CASES = cases()
IDS = [c.id for c in CASES]


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    return check(tmp_path_factory.mktemp("drc_rules"), BUILD / "gds")


def markers(v):
    return "; ".join(f"{r} at {w}" for r, w in v["markers"]) or "no marker"


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_one_step_past_fails(checked, case):
    v = checked.verdicts[case.id]
    assert v["figures"] is None, f"{case.id} ({case.what}) is not one step past {case.limit}: {v['figures']}"
    assert not v["missing"], f"{case.id}: the deck does not report {v['missing']} at the damage: {markers(v)}"
    assert not v["extra"], f"{case.id}: the deck also reports {v['extra']}, which the case does not allow: {markers(v)}"


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_at_the_limit_passes(checked, case):
    start = checked.verdicts[case.limit_name()]
    assert start["ok"], f"{case.limit_name()}, the copy {case.id} starts from, is not clean: {markers(start)}"
    problem = case.at_the_limit(checked.verdicts[case.id]["before"])
    assert problem is None, f"{case.limit_name()} does not sit at {case.limit} where {case.id} moves: {problem}"


def test_every_marker_lies_in_a_copy(checked):
    """No marker of the run falls between the copies (each is given to exactly one)."""
    stray = checked.verdicts["(nowhere)"]
    assert stray["ok"], stray["markers"]
