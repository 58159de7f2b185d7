"""Independent benches for every Liberty entry type and every reported figure (issue 12).

One driver run (tests/benches/libdriver.py, hand-written decks, nothing from the characterizer or the
report scripts) measures the figures into build/benches/liberty.json; the tests here only compare
(tests/benches/judge.py): the kit's own cells against the kit's Liberty (the calibration), the
committed Swarl Liberty at typ, slow and fast, damaged copies of it (each must fail, on the same
measured figures), and the figures of reports/compare.md, swing.md and area.md (a copy with one
number changed must fail). The driver runs here when liberty.json is missing or older than what it
measures (the benches, the extracted netlists, the models, check.spec, the GDS); the Liberty is read as
it is now. The tolerances and why they are what they are: tests/benches/judge.py.
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests" / "benches"
sys.path.insert(0, str(BENCHES))
import judge as J  # noqa: E402

FIGURES = ROOT / "build" / "benches" / "liberty.json"
LOGIC = sorted(p.parent.name for p in (ROOT / "labs").glob("*/cell.cdl"))
pytestmark = pytest.mark.xdist_group("liberty_benches")


def inputs():
    """What the measured figures depend on (the Liberty is not: only its grid, kept in the figures)."""
    files = [BENCHES / n for n in ("libdriver.py", "libbench.py", "reports_bench.py", "figures.py")]
    files += list(BENCHES.glob("*.sp"))
    files += list((ROOT / "build" / "pex").glob("*.spice")) + list((ROOT / "build" / "gds").glob("*.gds"))
    files += list((ROOT / "labs").glob("*/cell.v")) + list((ROOT / "labs").glob("*/check.spec"))
    return files


@pytest.fixture(scope="module")
def doc():
    fresh = FIGURES.exists() and all(f.stat().st_mtime <= FIGURES.stat().st_mtime for f in inputs())
    if not fresh:
        jobs = os.environ.get("BENCH_JOBS", "2")
        p = subprocess.run([sys.executable, str(BENCHES / "libdriver.py"), str(FIGURES), "--jobs", jobs,
                            "--no-report"], capture_output=True, text=True)
        assert p.returncode == 0, f"libdriver.py failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    return json.loads(FIGURES.read_text())


def finite(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def summary(rows, limit=12):
    bad = [r for r in rows if not r["ok"]]
    by = {}
    for r in bad:
        by.setdefault((r["cell"], r["entry"]), []).append(r)
    lines = [f"{len(bad)} of {len(rows)} comparisons fail:"]
    for (cell, entry), rs in sorted(by.items())[:limit]:
        w = max(rs, key=lambda r: abs((r["ratio"] or 0) - 1) if r["ratio"] is not None else 0)
        lines.append(f"  {cell} {entry}: {len(rs)} rows, e.g. {w['what']}: measured {w['measured']} "
                     f"Liberty {w['liberty']} ratio {w['ratio']} (tol {w['tol']}) {w.get('note', '')}")
    if len(by) > limit:
        lines.append(f"  ... and {len(by) - limit} more cell/entry pairs (reports/benches.md)")
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# the measured figures

def test_every_cell_and_corner_measured(doc):
    cells = doc["cells"]
    import reports_bench as R
    for lab in LOGIC:
        cell = R.cell_of(lab)
        assert cell in cells, f"{cell} not measured"
        want = {"typ", "slow", "fast"} if lab in doc["slow_fast"] else {"typ"}
        assert set(cells[cell]["corners"]) == want, f"{cell}: corners {sorted(cells[cell]['corners'])}"
    assert len([lab for lab in LOGIC if lab in doc["slow_fast"]]) * 3 >= len(LOGIC), "fewer than a third at slow/fast"
    kinds = {R.spec(lab).get("kind", ["static"])[0] for lab in doc["slow_fast"]}
    assert "passgate" in kinds, "no pass-gate cell at slow and fast"
    assert any(lab.endswith("_x4") for lab in doc["slow_fast"]), "no x4 cell at slow and fast"
    assert any(len(cells[R.cell_of(lab)]["outputs"]) > 1 for lab in doc["slow_fast"]), "no multi-output cell"
    assert "xor3tg_x1" in doc["slow_fast"] or "fatg_x1" in doc["slow_fast"], "no transmission-gate cell"
    for cell in doc["calibration"]:
        assert set(cells[cell]["corners"]) == {"typ", "slow", "fast"}, cell
    for cell, c in cells.items():
        for corner, cm in c["corners"].items():
            for it in cm["instances"]:
                assert it["res"], f"{cell} {corner}: no result for {it['role']} {it['rel']}->{it['out']} {it['side']}"
                bad = {k: v for k, v in it["res"].items() if not isinstance(v, list) and not finite(v)}
                assert not bad, f"{cell} {corner}: non-finite {bad}"
            roles = {it["role"] for it in cm["instances"]}
            if c["outputs"] and any(it["sense"] for it in cm["instances"]):
                assert {"timing", J.cap_role(cell), "maxcap"} <= roles, f"{cell} {corner}: roles {roles}"
            waves = {it["wave"] for it in cm["instances"] if it["role"] == "timing"}
            assert waves in (set(), {"driver", "linear"}), f"{cell} {corner}: waveforms {waves}"
        for corner in c["corners"]:
            assert [x for x in doc["leakage"][corner] if x["cell"] == cell], f"{cell} {corner}: no leakage"


# ---------------------------------------------------------------------------------------------
# calibration: the kit's own cells against the kit's own Liberty

@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_calibration_reproduces_kit_liberty(doc, corner):
    rows = J.judge_liberty(doc, corner, J.kit_text(doc, corner), J.kit_cells(doc, corner))
    assert {r["entry"] for r in rows} >= set(J.ENTRY_TYPES), f"entry types missing: {set(J.ENTRY_TYPES) - {r['entry'] for r in rows}}"
    # max_capacitance: the kit sets 0.3 pF at every corner, and at slow its own xor2_1 tables put the
    # transition there above the limit (3.8 ns against 2.5 ns): the rule is the kit's to break; what
    # the calibration checks is that the bench's transition agrees with the kit's own tables there
    bad = []
    for r in rows:
        if r["entry"] == "max_capacitance" and not r["ok"] and r.get("lib_transition"):
            if abs(r["measured"] / r["lib_transition"] - 1) <= J.TOL_TIMING and r["lib_transition"] > r["liberty"]:
                continue
        if not r["ok"]:
            bad.append(r)
    assert not bad, "the kit's cells on the benches miss the kit's Liberty\n" + summary(bad)


def test_calibration_tells_rise_from_fall(doc):
    """At the interior point the kit's rise and fall delays and transitions differ by more than the
    tolerance, so the calibration would catch a swap (each measured edge against the other's table)."""
    rows = J.judge_liberty(doc, "typ", J.kit_text(doc, "typ"), J.kit_cells(doc, "typ"))
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        ra = {r["what"]: r for r in rows if r["entry"] == a and r.get("point") == "interior"}
        rb = {r["what"]: r for r in rows if r["entry"] == b and r.get("point") == "interior"}
        caught = sum(1 for w, r in ra.items() if w in rb and abs(r["measured"] / rb[w]["liberty"] - 1) > r["tol"])
        assert caught >= len(ra) // 2, f"{a}/{b}: only {caught} of {len(ra)} interior rows tell the edges apart"


# ---------------------------------------------------------------------------------------------
# the committed Swarl Liberty

# Whether the committed Liberty passes is a figure, not a test verdict: every comparison that is off is
# a row of the unmet list (targets.toml lib-benches, flow/unmet.py), which `make test` prints and
# `make release` refuses on. Here: every cell and entry type is judged, and the list follows the
# judgement both ways.

@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_swarl_liberty_is_judged_on_every_entry(doc, corner):
    lib = J.SWARL_LIBS[corner]
    rows = J.judge_liberty(doc, corner, lib.read_text(), J.swarl_cells(doc, corner))
    cells = {r["cell"] for r in rows}
    assert cells == set(J.swarl_cells(doc, corner)), sorted(set(J.swarl_cells(doc, corner)) - cells)
    entries = {r["entry"] for r in rows}
    assert entries >= set(J.ENTRY_TYPES), f"entry types not judged: {set(J.ENTRY_TYPES) - entries}"


def test_plan_of_a_cell_of_many_arcs(doc):
    """judge.planned_points: a cell of at most FULL_ARCS arcs is benched at every point on every arc
    with both waveforms; the 4:2 compressor (144 arcs) on every arc at the corner point with the
    driver's edge and on every third arc of each (input, output) pair at all three points with it, the
    linear ramp beside it at the interior point."""
    for cell, c in doc["cells"].items():
        sens = J.sensitized(c)
        ranks = J.plan_ranks(c["inputs"], [(o, r, dict(st)) for o, r, st in sens])
        for corner, cm in c["corners"].items():
            got = {(it["out"], it["rel"], frozenset(it["side"].items()), it["point"], it["wave"])
                   for it in cm["instances"] if it["role"] == "timing"}
            want = {(o, r, st, p, w) for (o, r, st), k in ranks.items()
                    for p in J.planned_points(len(sens), k) for w in J.planned_waves(len(sens), k, p)}
            assert got == want, f"{cell} {corner}: {len(got - want)} extra, {len(want - got)} missing instances"
            if len(sens) <= J.FULL_ARCS:
                assert len(got) == 6 * len(sens), cell
    c = doc["cells"]["swarl_cmp42_x1"]
    sens = J.sensitized(c)
    ranks = J.plan_ranks(c["inputs"], [(o, r, dict(st)) for o, r, st in sens])
    assert len(sens) == 144
    full = {}
    for (o, r, _st), k in ranks.items():
        full.setdefault((o, r), []).append(len(J.planned_points(144, k)) == 3)
    # every (input, output) pair: its first, fourth, seventh ... arc at all three points
    assert all(sum(v) == (len(v) + 2) // 3 for v in full.values()), full
    assert sum(map(sum, full.values())) == 54  # S: 5 inputs x 6 of 16 arcs; C: 5 x 3 of 8; CO: 3 x 3 of 8


def test_a_planned_point_left_out_fails(doc):
    """The judge skips only the points the fixed plan leaves out: the compressor's judgement holds no
    'not measured' row as measured, and one with a planned instance removed (X1->S interior, side state
    0) fails there."""
    import copy
    cell = "swarl_cmp42_x1"
    text = J.SWARL_LIBS["typ"].read_text()
    rows = J.judge_liberty(doc, "typ", text, [cell])
    assert not [r for r in rows if "not measured" in r.get("note", "")]
    d = copy.deepcopy(doc)
    insts = d["cells"][cell]["corners"]["typ"]["instances"]
    gone = [it for it in insts if it["role"] == "timing" and it["rel"] == "X1" and it["point"] == "interior"
            and not any(it["side"].values()) and it["wave"] == "driver"]
    assert len(gone) == 1
    insts.remove(gone[0])
    bad = [r for r in J.judge_liberty(d, "typ", text, [cell]) if not r["ok"] and "not measured" in r.get("note", "")]
    assert bad and all(r["what"].startswith("X1->S") and r["what"].endswith("interior") for r in bad), bad


def test_unmet_list_follows_the_benches(tmp_path):
    """flow/unmet.py's lib-benches rows: one per corner and entry type, unmet exactly where a
    comparison is off; a Liberty copy with one table doubled turns a met row unmet."""
    import shutil
    import unmet as U
    targets = U.load_targets(ROOT / "targets.toml")
    t = next(x for x in targets["target"] if x["id"] == "lib-benches")
    sub = {"classes": targets["classes"], "target": [t]}
    doc = json.loads(FIGURES.read_text())
    rows = {r["subject"]: r for _t, r in U.measure(sub, U.Ctx(ROOT))}
    for corner in t["corners"]:
        judged = J.judge_liberty(doc, corner, J.SWARL_LIBS[corner].read_text(), J.swarl_cells(doc, corner))
        for entry in {r["entry"] for r in judged}:
            off = any(not r["ok"] for r in judged if r["entry"] == entry)
            assert rows[f"{corner} {entry}"]["met"] == (not off), (corner, entry, rows[f"{corner} {entry}"])
    # a copy of the build whose typ Liberty has every cell_rise doubled: the row goes unmet
    root = tmp_path / "root"
    (root / "build/benches").mkdir(parents=True)
    shutil.copy(FIGURES, root / "build/benches/liberty.json")
    (root / "tests").mkdir()
    (root / "tests/benches").symlink_to(BENCHES)
    shutil.copytree(ROOT / "lib", root / "lib")
    lib = root / "lib/swarl_typ.lib"
    lib.write_text(J._scale_tables(lib.read_text(), ["cell_rise"], 2.0))
    rows2 = {r["subject"]: r for _t, r in U.measure(sub, U.Ctx(root))}
    assert not rows2["typ cell_rise"]["met"]


# ---------------------------------------------------------------------------------------------
# damaged copies: each must fail, on the same measured figures

@pytest.mark.parametrize("damage", list(J.DAMAGES))
def test_damaged_swarl_liberty_fails(doc, damage):
    entry, fn = J.DAMAGES[damage]
    kinds = J.damage_kinds(entry) if "swapped" in damage else (entry,)
    text = J.SWARL_LIBS["typ"].read_text()
    damaged = fn(text)
    assert damaged != text, f"{damage}: the damage changed nothing in the Liberty text"
    rows = [r for r in J.judge_liberty(doc, "typ", damaged, J.swarl_cells(doc, "typ")) if r["entry"] in kinds]
    assert rows, f"{damage}: no comparisons of {kinds}"
    assert any(not r["ok"] for r in rows), f"{damage}: every comparison of {kinds} still passes"


@pytest.mark.parametrize("damage", [d for d in J.DAMAGES if d != "capacitances rise/fall swapped"])
def test_damaged_kit_liberty_fails(doc, damage):
    """On the kit's Liberty, which passes, each damage must turn passing comparisons into failing ones
    (not a failure that was there already). A swap of the kit's pin capacitances changes them by 1-4 %,
    within the tolerance, and is harmless: test_swapped_capacitances_fail covers that damage."""
    entry, fn = J.DAMAGES[damage]
    kinds = J.damage_kinds(entry) if "swapped" in damage else (entry,)
    text = J.kit_text(doc, "typ")
    before = {J.id_row(r): r["ok"] for r in J.judge_liberty(doc, "typ", text, J.kit_cells(doc, "typ"))}
    rows = [r for r in J.judge_liberty(doc, "typ", fn(text), J.kit_cells(doc, "typ")) if r["entry"] in kinds]
    new = [r for r in rows if not r["ok"] and before.get(J.id_row(r))]
    assert new, f"{damage}: no comparison of the kit's {kinds} turned from pass to fail"


def with_measured_caps(doc, text, corner):
    """The Liberty text with every Swarl input's rise/fall/capacitance set to what the bench measured."""
    cells = J.lib_cells(text)
    for cell in J.swarl_cells(doc, corner):
        rows = [r for r in J.judge_cell(doc, cell, corner, cells, text) if r["entry"] in J.CAPS + ("capacitance",)]
        for r in rows:
            pin = r["what"].split()[0]
            m = re.search(r"(cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{.*?pin\s*\(\s*\"?" + re.escape(pin)
                          + r"\"?\s*\)\s*\{.*?\b" + r["entry"] + r"\s*:\s*)([-+0-9.eE]+)", text, re.S)
            assert m, f"{cell} {pin} {r['entry']} not found"
            text = text[:m.start(2)] + f"{r['measured'] / 1e3:.6g}" + text[m.end(2):]
    return text


def test_swapped_capacitances_fail(doc):
    """A Liberty whose pin capacitances are the bench's own passes; with rise and fall swapped it must
    fail on the inputs whose two edges differ by more than twice the tolerance (the pass-gate inputs)."""
    text = with_measured_caps(doc, J.SWARL_LIBS["typ"].read_text(), "typ")
    cells = J.swarl_cells(doc, "typ")
    rows = [r for r in J.judge_liberty(doc, "typ", text, cells) if r["entry"] in J.CAPS]
    assert rows and all(r["ok"] for r in rows), "the measured capacitances do not pass their own comparison"
    fn = J.DAMAGES["capacitances rise/fall swapped"][1]
    swapped = [r for r in J.judge_liberty(doc, "typ", fn(text), cells) if r["entry"] in J.CAPS]
    measured = {(r["cell"], r["what"], r["entry"]): r["measured"] for r in rows}
    apart = {(c, w) for (c, w, e), m in measured.items() if e == "rise_capacitance"
             and abs(m / measured[(c, w, "fall_capacitance")] - 1) > 2.2 * J.TOL_CAP}
    caught = {(r["cell"], r["what"]) for r in swapped if not r["ok"]}
    assert apart, "no input whose rise and fall capacitances differ enough to test a swap"
    assert apart <= caught, f"swapped capacitances not caught on {sorted(apart - caught)}"


# ---------------------------------------------------------------------------------------------
# the reports

REPORTS = ("compare.md", "swing.md", "area.md")


@pytest.mark.parametrize("report", REPORTS)
def test_report_figures_remeasured(doc, report):
    """Every figure of the report is re-measured; the ones that differ are rows of the unmet list
    (targets.toml report-benches), and that row is met exactly when none differs."""
    import unmet as U
    texts = {n: (ROOT / "reports" / n).read_text() for n in REPORTS}
    rows = [r for r in J.judge_reports(doc, texts) if r["report"] == report]
    assert len(rows) > 20, f"{report}: only {len(rows)} figures checked"
    bad = [r for r in rows if not r["ok"]]
    targets = U.load_targets(ROOT / "targets.toml")
    t = next(x for x in targets["target"] if x["id"] == "report-benches")
    listed = {r["subject"]: r for _t, r in U.measure({"classes": {}, "target": [t]}, U.Ctx(ROOT))}
    assert listed[f"reports/{report}"]["met"] == (not bad), listed[f"reports/{report}"]


# one number per report, changed beyond its column's tolerance: (table header start, row, column)
DAMAGED_REPORT = {"compare.md": ("cell | arc", 0, 9), "swing.md": ("cell | output", 0, 2),
                  "area.md": ("cell | W", 0, 3)}


@pytest.mark.parametrize("report", REPORTS)
def test_damaged_report_fails(doc, report):
    texts = {n: (ROOT / "reports" / n).read_text() for n in REPORTS}
    base = {(r["cell"], r["column"]): r["ok"] for r in J.judge_reports(doc, texts) if r["report"] == report}
    header, i, col = DAMAGED_REPORT[report]
    row = J.md_table(texts[report], header)[i]
    old = row[col]
    value = float(old)
    new = f"{value * 1.3 + 0.1:.{len(old.split('.')[1]) if '.' in old else 0}f}"
    lines = texts[report].splitlines()
    k = next(n for n, l in enumerate(lines) if [c.strip() for c in l.strip().strip("|").split("|")] == row)
    parts = lines[k].split("|")
    parts[col + 1] = f" {new} "
    lines[k] = "|".join(parts)
    texts[report] = "\n".join(lines) + "\n"
    rows = [r for r in J.judge_reports(doc, texts) if r["report"] == report]
    new_bad = [r for r in rows if not r["ok"] and base.get((r["cell"], r["column"]), False)]
    assert new_bad, f"{report}: changing {row[0]}'s {old} to {new} was not caught"
