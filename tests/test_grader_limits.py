"""Issue 13: every limit of the grader (flow/grade.py) one step past, and at the limit. The register of
these limits is tests/thresholds/grader.toml.

The cases run the grader's own code on inv_x1's reference cell, a damaged copy of it (made here under
tmp_path) or a copy of its check.spec (grade.py --spec, or prepare(..., spec_path)):

* area: prepare() measures the prBoundary and finish() judges it. DRC and LVS are not what these
  cases judge and are not run (test_grader.py::test_reference_passes runs them on the same cell);
  finish() is handed a clean DRC and an LVS "not run", so the delay is skipped, and only the area
  row of the report is read.
* delay: the reference is extracted and simulated once (one LVS, one klayout-pex, one ngspice run);
  each check.spec copy is then judged by finish() on that same measurement (extract and arc_delays
  return what they returned for the same netlist, arc, corner, slew and load).
* what load() rejects: through the command line (exit 2, one line, no traceback); the side at the
  limit through load() itself, which is all the command line would run before the kit's tools.
  Some cases move the reference's contents into a subcell placed at an offset (in_subcell): the same
  cell flattened, which load() must judge as the flat one.
"""
import math
from decimal import Decimal
from pathlib import Path

import grade as grader
import klayout.db as db
import pytest
from char import spec
from conftest import BUILD, ROOT, py
from lvs import run_lvs

LAB = "inv_x1"
REF = BUILD / "gds" / f"{LAB}.gds"
SPEC = ROOT / "labs" / LAB / "check.spec"
CELL = spec(LAB)["cell"]
STEP = 5  # nm: one grid step
SITE = grader.SITE_NM  # nm: one site of the row (tech/swarl7t.tech row.site_width, 480)
DRC_CLEAN = {"clean": True, "violations": []}
LVS_NOT_RUN = {"match": False, "pin_binding_ok": False, "problems": ["not run: this case judges another check"]}


# ---------------------------------------------------------------- helpers

def student(work, fn=None):
    """A copy of the reference GDS under work/student/, edited by fn(layout, top) when given."""
    dst = work / "student" / f"{LAB}.gds"
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(REF))
    if fn:
        fn(ly, ly.top_cell())
    ly.write(str(dst))
    return dst


def spec_copy(work, **keys):
    """labs/inv_x1/check.spec with the given keys restated (None: the key left out), under work."""
    out, seen = [], set()
    for line in SPEC.read_text().splitlines():
        body = line.split("#")[0]
        k = body.split(":", 1)[0].strip() if ":" in body else None
        if k in keys:
            seen.add(k)
            if keys[k] is not None:
                out.append(f"{k}: {keys[k]}")
        else:
            out.append(line)
    assert seen == set(keys), f"{SPEC} has no {set(keys) - seen}"
    p = work / "check.spec"
    p.write_text("\n".join(out) + "\n")
    return p


def last_digit(text, n):
    """A figure moved by n in the last digit it is stated in: last_digit('5.6448', -1) == '5.6447'."""
    d = Decimal(text)
    return str(d + n * Decimal(1).scaleb(d.as_tuple().exponent))


def set_boundary(dx0=0, dy0=0, dx1=0, dy1=0):
    """An edit: the prBoundary (189/4) with its edges moved by the given nm."""
    def fn(ly, top):
        shapes = top.shapes(ly.layer(189, 4))
        b = db.Region(shapes).bbox()
        shapes.clear()
        shapes.insert(db.Box(b.left + dx0, b.bottom + dy0, b.right + dx1, b.top + dy1))
    return fn


def chain(*fns):
    """Edits applied in turn."""
    def fn(ly, top):
        for f in fns:
            f(ly, top)
    return fn


def in_subcell(name=f"{CELL}_core", dx=1000):
    """An edit: every shape of the top cell moved into subcell `name`, translated by -dx nm inside it,
    and the subcell placed at +dx nm: flattened, the same cell as before."""
    def fn(ly, top):
        sub = ly.create_cell(name)
        sub.copy_shapes(top)
        sub.transform(db.Trans(-dx, 0))
        top.clear_shapes()
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(dx, 0)))
    return fn


def flat_shapes(gds):
    """{(layer, datatype): (merged polygons, sorted texts)} of the GDS's top cell, flattened."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    top.flatten(True)
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        texts = sorted((s.text_string, s.text.x, s.text.y) for s in top.shapes(li).each() if s.is_text())
        out[(info.layer, info.datatype)] = (sorted(str(q) for q in db.Region(top.shapes(li)).merged().each()), texts)
    return out


def label_point(ly, top, name):
    for sh in top.shapes(ly.layer(*grader.PIN_TEXT)).each():
        if sh.text_string == name:
            return sh
    raise AssertionError(f"{REF}: no label {name}")


def move_label(name, beyond):
    """An edit: label `name` moved right along its y to the right edge of the Metal1 it sits on,
    plus `beyond` nm (0: on the edge)."""
    def fn(ly, top):
        sh = label_point(ly, top, name)
        t = sh.text
        m1 = db.Region()
        for l in grader.PIN_LAYERS:
            m1.insert(top.begin_shapes_rec(ly.layer(*l)))
        strip = m1.merged() & db.Region(db.Box(t.x, t.y, t.x + 100000, t.y + 1))
        piece = min(strip.each(), key=lambda q: q.bbox().left)
        assert piece.bbox().left == t.x, "the label does not sit on Metal1 in the reference"
        t.x = piece.bbox().right + beyond
        sh.text = t
    return fn


def extra_label(ly, top):
    """A label Z on Metal1 text, on the Metal1 under label A: a label that is no pin."""
    t = label_point(ly, top, "A").text
    top.shapes(ly.layer(*grader.PIN_TEXT)).insert(db.Text("Z", db.Trans(t.x, t.y)))


def clip_to_boundary(extra):
    """An edit: the prBoundary removed and every shape cut to its box, one Metal1 shape (on the right
    edge) then reaching `extra` nm further right: a cell measured by its bounding box, `extra` nm wider
    than the prBoundary it had."""
    def fn(ly, top):
        pb = ly.layer(189, 4)
        box = db.Region(top.shapes(pb)).bbox()
        top.shapes(pb).clear()
        for li in ly.layer_indexes():
            if li == pb or (ly.get_info(li).layer, ly.get_info(li).datatype) == grader.PIN_TEXT:
                continue
            cut = db.Region(top.shapes(li)) & db.Region(box)
            top.shapes(li).clear()
            top.shapes(li).insert(cut)
        m1 = top.shapes(ly.layer(8, 0))
        edge = max((s for s in m1.each()), key=lambda s: (s.bbox().right, s.bbox().height()))
        b = edge.bbox()
        m1.insert(db.Box(b.right - 160, b.bottom, b.right + extra, b.top))
        assert top.bbox() == db.Box(box.left, box.bottom, box.right + extra, box.top), top.bbox()
    return fn


def set_dbu(dbu):
    def fn(ly, top):
        ly.dbu = dbu
    return fn


def bbox_to_4x(extra):
    """An edit: a Metal1 square at the far corner so that the bounding box is twice the prBoundary
    in x and in y (4 x its area, which is area_max_um2: the limit of 'far too large'), then `extra` nm
    wider."""
    def fn(ly, top):
        pb = db.Region(top.shapes(ly.layer(189, 4))).bbox()
        bb = top.bbox()
        right, top_y = bb.left + 2 * pb.width() + extra, bb.bottom + 2 * pb.height()
        top.shapes(ly.layer(8, 0)).insert(db.Box(right - 160, top_y - 160, right, top_y))
    return fn


def rejected(work, *args):
    """The command line on a bad input: exit 2, one line, no traceback."""
    p = py("grade.py", LAB, *args, "--json", work / "r.json")
    out = p.stdout + p.stderr
    assert p.returncode == 2, out
    assert "Traceback" not in out and len(out.strip().splitlines()) == 1, out
    return out


# ---------------------------------------------------------------- area (grade.py:finish)

def area_row(work, gds, spec_path=None):
    job = grader.prepare(LAB, gds, work / "w", spec_path)
    return grader.finish(job, DRC_CLEAN, LVS_NOT_RUN)


def test_reference_area_is_the_limit():
    """What the cases below rest on: area_max_um2 is inv_x1's reference area (flow/set_limits.py)."""
    pb = db.Region()
    ly = db.Layout()
    ly.read(str(REF))
    pb.insert(ly.top_cell().begin_shapes_rec(ly.layer(189, 4)))
    b = pb.bbox()
    assert Decimal(b.width() * b.height()) / Decimal(10 ** 6) == Decimal(spec(LAB)["area_max_um2"])


AREA_OVER = {
    # the limit stated one digit lower
    "limit-one-digit-under": lambda w: (REF, spec_copy(w, area_max_um2=last_digit(spec(LAB)["area_max_um2"], -1))),
    # a prBoundary is a whole number of sites (grader.prboundary_x rejects one 5 nm step): one site wider
    "prboundary-one-site-wider": lambda w: (student(w, set_boundary(dx1=SITE)), None),
    # no prBoundary: the bounding box is measured, 5 nm wider than the reference's prBoundary
    "no-prboundary-bbox-one-step-wider": lambda w: (student(w, clip_to_boundary(STEP)), None),
}


@pytest.mark.parametrize("case", list(AREA_OVER))
def test_area_one_step_over_fails(case, work):
    r = area_row(work, *AREA_OVER[case](work))
    a = r["checks"]["area"]
    assert not a["pass"] and a["um2"] > a["limit_um2"] and not r["pass"], a
    assert f"area  FAIL: {a['um2']} um2 (limit {a['limit_um2']})" in grader.text_report(r)


@pytest.mark.parametrize("case", ["reference", "no-prboundary-bbox-at-the-limit"])
def test_area_at_the_limit_passes(case, work):
    a = area_row(work, student(work, None if case == "reference" else clip_to_boundary(0)))["checks"]["area"]
    assert a["pass"] and a["um2"] == a["limit_um2"], a


# ---------------------------------------------------------------- delay (grade.py:finish)

@pytest.fixture(scope="session")
def measured(tmp_path_factory):
    """inv_x1's reference through LVS once; the memo that keeps its one extraction and simulation."""
    work = tmp_path_factory.mktemp("grader_delay")
    job = grader.prepare(LAB, REF, work / "ref")
    lvs = run_lvs(str(job["work"] / "flat.gds"), str(job["cdl"]), CELL, str(job["work"] / "lvs"))
    assert lvs["match"] and lvs["pin_binding_ok"], lvs["problems"]
    return {"lvs": lvs, "memo": {}, "work": work}


def judge_delay(measured, monkeypatch, spec_path, work):
    """finish() on the reference with the limits of spec_path; extraction and simulation run once for
    all cases (same flat layout, schematic, arc, corner, slew and load: the same measurement)."""
    memo = measured["memo"]
    real_extract, real_delays = grader.extract, grader.arc_delays

    def extract(gds, cdl, cell, folder):
        key = ("pex", Path(gds).read_bytes(), Path(cdl).read_text(), cell)
        if key not in memo:
            memo[key] = real_extract(gds, cdl, cell, measured["work"] / "pex")
        return memo[key]

    def arc_delays(net, *args):
        key = ("sim", Path(net).read_text(), repr(args[:-1]))
        if key not in memo:
            memo[key] = real_delays(net, *args[:-1], measured["work"] / "sim")
        return memo[key]

    monkeypatch.setattr(grader, "extract", extract)
    monkeypatch.setattr(grader, "arc_delays", arc_delays)
    r = grader.finish(grader.prepare(LAB, REF, work / "w", spec_path), DRC_CLEAN, measured["lvs"])
    assert len(memo) == 2, "the cases measured more than once"
    d = next(v for k, v in memo.items() if k[0] == "sim")
    return r, max(d["rise"], d["fall"])


def delay_limits(measured, monkeypatch, work):
    """The measured worst delay and the limits around it in the last digit delay_max_ns is stated in."""
    r, worst = judge_delay(measured, monkeypatch, None, work / "lab")
    digits = -Decimal(spec(LAB)["delay_max_ns"]).as_tuple().exponent
    k = math.ceil(worst * 10 ** digits)
    above, below = f"{k / 10 ** digits:.{digits}f}", f"{(k - 1) / 10 ** digits:.{digits}f}"
    assert float(below) < worst <= float(above), (below, worst, above)
    return worst, below, above


@pytest.mark.xdist_group("grader_delay")
def test_delay_one_digit_under_the_measured_fails(measured, monkeypatch, work):
    worst, below, _ = delay_limits(measured, monkeypatch, work)
    r, again = judge_delay(measured, monkeypatch, spec_copy(work, delay_max_ns=below), work)
    t = r["checks"]["delay"]
    assert again == worst and not t["pass"] and t["limit_ns"] == float(below) and not r["pass"], (worst, t)
    assert "delay FAIL" in grader.text_report(r)


@pytest.mark.xdist_group("grader_delay")
@pytest.mark.parametrize("limit", ["measured", "one-digit-over"])
def test_delay_at_or_one_digit_over_the_measured_passes(limit, measured, monkeypatch, work):
    worst, _, above = delay_limits(measured, monkeypatch, work)
    stated = repr(worst) if limit == "measured" else above
    r, again = judge_delay(measured, monkeypatch, spec_copy(work, delay_max_ns=stated), work)
    t = r["checks"]["delay"]
    assert again == worst and t["pass"] and t["limit_ns"] == float(stated), (worst, t)


def test_delay_not_measured_when_lvs_fails(work):
    r = grader.finish(grader.prepare(LAB, REF, work / "w"), DRC_CLEAN, LVS_NOT_RUN)
    t = r["checks"]["delay"]
    assert not t["pass"] and "LVS must match" in t["skipped"] and not r["pass"], t


def test_tie_cell_grades_no_delay(work):
    r = grader.finish(grader.prepare("tiehi", BUILD / "gds/tiehi.gds", work / "w"), DRC_CLEAN, LVS_NOT_RUN)
    t = r["checks"]["delay"]
    assert t["pass"] and "no delay arc" in t["skipped"], t


# ---------------------------------------------------------------- what load() and prepare() reject

SITES = "a cell starts at x 0 and is a whole number of sites (0.48 um) wide"
BAD = {
    # case: (make the input under work -> extra command-line arguments, the reason the line gives)
    "folder": (lambda w: [(w / "student" / "inv_x1.gds").mkdir(parents=True) or w / "student" / "inv_x1.gds"],
               "is a folder, not a GDS file"),
    "empty-file": (lambda w: [(w / "e.gds").write_bytes(b"") or w / "e.gds"], "the file is empty"),
    "dbu-0.002": (lambda w: [student(w, set_dbu(0.002))], "database unit is 0.002 um; the kit's is 0.001 um"),
    "dbu-0.0005": (lambda w: [student(w, set_dbu(0.0005))], "database unit is 0.0005 um; the kit's is 0.001 um"),
    "label-one-step-off-metal1": (lambda w: [student(w, move_label("A", STEP))], "label A at ("),
    "label-one-step-off-metal1-in-a-subcell": (lambda w: [student(w, chain(move_label("A", STEP), in_subcell()))],
                                               "label A at ("),
    "extra-label": (lambda w: [student(w, extra_label)], f"labels Z are not pins of {CELL}"),
    "bbox-one-step-over-4x": (lambda w: [student(w, bbox_to_4x(STEP))], "the cell is far too large"),
    "prboundary-top-one-step-up": (lambda w: [student(w, set_boundary(dy1=STEP))], "a cell is one row"),
    "prboundary-top-one-step-down": (lambda w: [student(w, set_boundary(dy1=-STEP))], "a cell is one row"),
    "prboundary-bottom-one-step-up": (lambda w: [student(w, set_boundary(dy0=STEP))], "a cell is one row"),
    "prboundary-bottom-one-step-down": (lambda w: [student(w, set_boundary(dy0=-STEP))], "a cell is one row"),
    "prboundary-left-one-step-in": (lambda w: [student(w, set_boundary(dx0=STEP))], "spans x 0.005 to 1.920 um; " + SITES),
    "prboundary-left-one-step-out": (lambda w: [student(w, set_boundary(dx0=-STEP))], "spans x -0.005 to 1.920 um; " + SITES),
    "prboundary-right-one-step-in": (lambda w: [student(w, set_boundary(dx1=-STEP))], "spans x 0.000 to 1.915 um; " + SITES),
    "prboundary-right-one-step-out": (lambda w: [student(w, set_boundary(dx1=STEP))], "spans x 0.000 to 1.925 um; " + SITES),
    "subcell-named-swarl_grade": (lambda w: [student(w, in_subcell("swarl_grade"))],
                                  "cell name swarl_grade is the grader's own; rename that subcell"),
    "spec-without-delay_max_ns": (lambda w: [REF, "--spec", spec_copy(w, delay_max_ns=None)], "check.spec has no delay_max_ns"),
    "spec-area-not-a-number": (lambda w: [REF, "--spec", spec_copy(w, area_max_um2="5.6448 um2")],
                               "area_max_um2 is '5.6448 um2', not a number"),
    "spec-no-such-file": (lambda w: [REF, "--spec", w / "nope.spec"], "no check.spec file"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_bad_input_rejected_in_one_line(case, work):
    make, reason = BAD[case]
    args = make(work)
    out = rejected(work, *args)
    assert reason in out, out
    if case.startswith("label-one-step-off-metal1"):
        # where the label is in the cell as placed (in a subcell: the instance's offset added)
        ly = db.Layout()
        ly.read(str(REF))
        move_label("A", STEP)(ly, ly.top_cell())
        t = label_point(ly, ly.top_cell(), "A").text
        assert f"label A at ({t.x / 1000:.3f}, {t.y / 1000:.3f}) um is not on Metal1" in out, out
    if case.endswith("in-a-subcell"):
        assert flat_shapes(args[0]) == flat_shapes(student(work / "flat", move_label("A", STEP)))


AT_LIMIT = {
    "reference": None,
    "label-on-the-metal1-edge": move_label("A", 0),
    # the bounding box exactly 4 x area_max_um2 (3.84 x 5.88 um = 22.5792 um2): not "far too large"
    "bbox-at-4x": bbox_to_4x(0),
    # the reference's contents in a subcell placed at x 1 um (translated back inside it): labels and
    # all judged where they are in the cell as placed
    "in-a-subcell": in_subcell(),
    "label-on-the-metal1-edge-in-a-subcell": chain(move_label("A", 0), in_subcell()),
}


@pytest.mark.parametrize("case", list(AT_LIMIT))
def test_load_accepts_at_the_limit(case, work):
    """load() (every check before the kit's tools) takes the reference (the database unit, one top
    cell, its name, its labels, a prBoundary of one row, whole sites from x 0), a label on the edge
    of its Metal1, a bounding box of exactly 4 x the area limit, and the same cells with their
    contents in a subcell placed at an offset."""
    gds = student(work, AT_LIMIT[case])
    if "subcell" in case:
        plain = student(work / "flat", move_label("A", 0) if "edge" in case else None)
        assert flat_shapes(gds) == flat_shapes(plain), "the subcell arrangement is not the same cell"
    if case == "bbox-at-4x":
        b = db.Layout()
        b.read(str(gds))
        bb = b.top_cell().bbox()
        assert bb.width() * bb.height() == 4 * round(Decimal(spec(LAB)["area_max_um2"]) * 10 ** 6), bb
    ly, top = grader.load(LAB, gds, spec(LAB))
    assert top.name == CELL and ly.dbu == 0.001


@pytest.mark.parametrize("name", ["swarl_batch", "swarl_batch_3", "swarl_tap"])
def test_load_rejects_the_graders_cell_names(name, work):
    """The other names the grader gives its own cells (the batch, its spans, the tap), as a student's
    subcell: rejected by load() with the line the command line prints (subcell-named-swarl_grade)."""
    with pytest.raises(grader.Reject, match=f"cell name {name} is the grader's own; rename that subcell"):
        grader.load(LAB, student(work, in_subcell(name)), spec(LAB))


# ---------------------------------------------------------------- copy (grade.py:finish, flow/nocopy.py)

def test_kit_cell_fails_the_copy_row(tmp_path):
    """The kit's sg13g2_inv_1, its prBoundary dropped and its top renamed to the lab's cell, loads (its
    labels sit on Metal1) and fails the copy row, which names the kit cell; the other rows are not what
    this case judges."""
    import kit
    ly = db.Layout()
    ly.read(str(kit.path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")))
    src = ly.cell("sg13g2_inv_1")
    out = db.Layout()
    out.dbu = ly.dbu
    top = out.create_cell(spec(LAB)["cell"])
    top.copy_tree(src)
    top.shapes(out.layer(189, 4)).clear()
    gds = tmp_path / "stolen.gds"
    out.write(str(gds))
    r = grader.finish(grader.prepare(LAB, gds, tmp_path / "w"), DRC_CLEAN, LVS_NOT_RUN)
    c = r["checks"]["copy"]
    assert not c["pass"] and not r["pass"], c
    assert any("equals sg13g2_inv_1" in s for s in c["copies"]), c
    assert "copy  FAIL: " in grader.text_report(r)
