"""Issue 5: the grader passes every reference cell, rejects every damaged copy with the right
reason and survives bad input. Damaged copies are made here from the reference cells."""
import json
import os
import re
import shutil

import klayout.db as db
import pytest
from conftest import BUILD, LOGIC, ROOT, py, run
from char import spec
from grade import grade_batch, text_report

GRADED = list(LOGIC)  # every lab with a schematic; tie cells grade no delay (no inputs)


def grade(lab, gds, work):
    out = work / "report.json"
    p = py("grade.py", lab, gds, "--json", out)
    assert "Traceback" not in p.stdout + p.stderr, p.stdout + p.stderr
    return p, (json.loads(out.read_text()) if out.exists() else None)


def copy_of(lab, work):
    dst = work / "student" / f"{lab}.gds"
    dst.parent.mkdir()
    shutil.copy(BUILD / "gds" / f"{lab}.gds", dst)
    return dst


def edit(gds, fn):
    ly = db.Layout()
    ly.read(str(gds))
    fn(ly, ly.top_cell())
    ly.write(str(gds))


# ---------------------------------------------------------------- the damaged copies, graded in one batch
# Every reference cell and every damaged copy of every lab is graded in one grade_batch call (one DRC
# run for all of them, LVS and delay in parallel); the tests below read their verdicts. One test
# (test_single_file_grade_equals_batch) grades a copy alone through the command line and compares.

def damage_spacing(ly, top):
    """Metal1 grown to 0.10 um from its neighbour somewhere (M1.b is 0.18 um)."""
    m1 = ly.layer(8, 0)
    region = db.Region(top.shapes(m1)).merged()
    for ep in region.space_check(300, False, db.Metrics.Projection).each():
        a, b = ep.first, ep.second
        if a.dx() == 0 and b.dx() == 0 and a.length() >= 160:
            step = b.p1.x - a.p1.x
            grow = (abs(step) - 100) * (1 if step > 0 else -1)
            lo, hi = sorted([a.p1.y, a.p2.y])
            top.shapes(m1).insert(db.Box(min(a.p1.x, a.p1.x + grow), lo, max(a.p1.x, a.p1.x + grow), hi))
            return
        if a.dy() == 0 and b.dy() == 0 and a.length() >= 160:  # a horizontal gap: grow in y
            step = b.p1.y - a.p1.y
            grow = (abs(step) - 100) * (1 if step > 0 else -1)
            lo, hi = sorted([a.p1.x, a.p2.x])
            top.shapes(m1).insert(db.Box(lo, min(a.p1.y, a.p1.y + grow), hi, max(a.p1.y, a.p1.y + grow)))
            return
    # a sparse cell (tie cells): a stray Metal1 bar 0.10 um beside the widest shape
    poly = max(region.each(), key=lambda q: q.bbox().height())
    bb = poly.bbox()
    top.shapes(m1).insert(db.Box(bb.right + 100, bb.bottom, bb.right + 260, bb.bottom + 600))


def inner_nets(lab):
    """Internal nets (not pins, not rails) of the reference cell with Metal1, from its .geo."""
    pins = {n for _d, n in (l.split()[1:3] for l in (BUILD / "geo" / f"{lab}.geo").read_text().splitlines() if l.startswith("pin "))}
    nets = {}
    for l in (BUILD / "geo" / f"{lab}.geo").read_text().splitlines():
        w = l.split()
        if w[:1] == ["rect"] and w[1:3] == ["8", "0"] and w[7] not in pins | {"VDD", "VSS", "-"}:
            nets.setdefault(w[7], []).append(tuple(int(v) for v in w[3:7]))
    return nets


def geo_damage(lab, work, keep):
    """A student GDS built from the reference .geo without the rects for which keep(fields) is false."""
    lines = (BUILD / "geo" / f"{lab}.geo").read_text().splitlines()
    out = [l for l in lines if not l.startswith("rect ") or keep(l.split())]
    assert len(out) < len(lines), "the damage removed nothing"
    g = work / "d.geo"
    g.write_text("\n".join(out) + "\n")
    dst = work / "student" / f"{lab}.gds"
    dst.parent.mkdir(exist_ok=True)
    assert py("geo2gds.py", dst, g).returncode == 0
    return dst


def gate_contact(lab):
    """(keep-predicate) that drops the contacts on GatPoly of the inner net with most shapes among
    those that drive a gate through one; None when no inner net does (the damage does not apply)."""
    geo = (BUILD / "geo" / f"{lab}.geo").read_text().splitlines()
    nets = inner_nets(lab)
    for net in sorted(nets, key=lambda n: (-len(nets[n]), n)):
        cont = lambda f, net=net: f[1:3] == ["6", "0"] and f[7] == net
        poly = [tuple(int(v) for v in l.split()[3:7]) for l in geo if l.startswith("rect 5 0 ") and l.split()[7] == net]
        on_poly = lambda f, poly=poly: any(int(f[3]) >= p[0] and int(f[5]) <= p[2] and int(f[4]) >= p[1] and int(f[6]) <= p[3] for p in poly)
        if any(on_poly(l.split()) for l in geo if l.startswith("rect ") and cont(l.split())):
            return lambda f, cont=cont, on_poly=on_poly: not (cont(f) and on_poly(f))
    return None


def removed_contact(lab, work):
    return geo_damage(lab, work, gate_contact(lab))


def cut_net(lab):
    s = spec(lab)
    nets = inner_nets(lab)
    return s.get("inner_net") or sorted(nets, key=lambda n: -len(nets[n]))[0]


def cut_inner_node(lab, work):
    """The inner net's Metal1 wires removed, its contact pads kept: the net falls apart. A wire is a
    Metal1 rect of the net that holds none of the net's contacts or vias whole (the engine draws a
    route as short overlapping steps, so a length alone does not tell a wire from a pad), or a
    0.16 um-wide one longer than a pad (0.26 um)."""
    net = cut_net(lab)
    geo = (BUILD / "geo" / f"{lab}.geo").read_text().splitlines()
    cuts = [tuple(int(v) for v in l.split()[3:7]) for l in geo
            if l.split()[:3] in (["rect", "6", "0"], ["rect", "19", "0"]) and l.split()[7] == net]
    holds = lambda r: any(r[0] <= c[0] and r[1] <= c[1] and c[2] <= r[2] and c[3] <= r[3] for c in cuts)

    def wire(f):
        if f[1:3] != ["8", "0"] or f[7] != net:
            return False
        r = tuple(int(v) for v in f[3:7])
        w, h = r[2] - r[0], r[3] - r[1]
        return not holds(r) or (160 in (w, h) and max(w, h) > 260)
    return geo_damage(lab, work, lambda f: not wire(f))


def inputs(lab):
    return [l.split()[2] for l in (BUILD / "geo" / f"{lab}.geo").read_text().splitlines() if l.startswith("pin input ")]


def swapped_inputs(lab, work):
    a, b = inputs(lab)[:2]
    gds = copy_of(lab, work)

    def swap(ly, top):
        for sh in top.shapes(ly.layer(8, 25)).each():
            if sh.text_string in (a, b):
                sh.text_string = b if sh.text_string == a else a

    edit(gds, swap)
    return gds


def spacing_cut(lab, work):
    gds = copy_of(lab, work)
    edit(gds, damage_spacing)
    return gds


# The DRC damage on three labs (a static cell, a cell with Metal1 and Metal2, a tie cell): the grader's
# DRC is the kit's deck on the cell between taps whatever the lab, and tests/test_drc_rules.py takes
# every rule kind one step past on its own; a spacing cut on every lab cost an LVS and an extraction
# per lab and tried no other path.
SPACING_LABS = [l for l in ("xor2_x1", "mfa_x1", "tiehi") if l in GRADED]
# The LVS damages (a contact removed, an inner net cut, two input labels swapped) on one lab of each
# kind of circuit the library holds, where the damage applies: a two-stage gate (and2_x1), complex
# gates (aoi21_x1, mux2_x1), a single-stage gate (nor2_x1), a buffer (buf_x1), the static XOR2
# (xor2_x1), a two-output cell (ha_x1), a cell with Metal2 (mfa_x1), pass-gate cells (xor3pg_x1,
# xnorxor7t_x1), a transmission-gate cell (xor3tg_x1), a tie cell (tielo) and the 4:2 compressor. The grader's LVS is the
# kit's deck with the lab's schematic whatever the lab; every damage on every lab (57 copies) cost an
# LVS run each, about 3 minutes of `make test` on two cores, and tried no other path.
LVS_DAMAGE_LABS = [l for l in ("and2_x1", "aoi21_x1", "mux2_x1", "nor2_x1", "buf_x1", "xor2_x1", "ha_x1",
                               "mfa_x1", "xor3pg_x1", "xnorxor7t_x1", "xor3tg_x1", "tielo", "cmp42_x1")
                   if l in GRADED]  # cmp42_x1: the compressor's inner net s1 between its adders (check.spec inner_net)
DAMAGES = {
    "reference": (GRADED, copy_of),
    "spacing": (SPACING_LABS, spacing_cut),
    # only the labs where an inner net has a contact on GatPoly (xnorxor7t_x1's have none):
    # parametrized where the damage applies, never skipped
    "contact": ([l for l in LVS_DAMAGE_LABS if inner_nets(l) and gate_contact(l)], removed_contact),
    "cut": ([l for l in LVS_DAMAGE_LABS if inner_nets(l)], cut_inner_node),
    "swap": ([l for l in LVS_DAMAGE_LABS if len(inputs(l)) >= 2 and spec(l).get("symmetric", "no") != "yes"],
             swapped_inputs),
}


@pytest.fixture(scope="session")
def graded(tmp_path_factory):
    """{(damage, lab): (report, exit code, student folder)} for every damage that applies to a lab."""
    items, keys, out = [], [], {}
    for kind, (labs, make) in DAMAGES.items():
        for lab in labs:
            work = tmp_path_factory.mktemp(f"{kind}_{lab}")
            path = make(lab, work)
            items.append((lab, path))
            keys.append((kind, lab, path))
    for (kind, lab, path), (r, code) in zip(keys, grade_batch(items, int(os.environ.get("JOBS", len(os.sched_getaffinity(0)))))):
        assert "rejected" not in r or code == 2
        out[(kind, lab)] = (r, code, path.parent)
    return out


def verdict(graded, kind, lab):
    r, code, folder = graded[(kind, lab)]
    assert "rejected" not in r, r["rejected"]
    return r, code, folder


@pytest.mark.xdist_group("grader")
@pytest.mark.parametrize("lab", GRADED)
def test_reference_passes(lab, graded):
    """The reference passes every check: among them the kit's flat LVS of the cell between two taps
    against its tied view (body pins on the rails), pins bound (the per-lab LVS of the library)."""
    r, code, folder = verdict(graded, "reference", lab)
    assert code == 0 and r["pass"], text_report(r)
    assert r["checks"]["lvs"]["tied"], "flat mode compares the cell's tied view"
    assert sorted(f.name for f in folder.iterdir()) == [f"{lab}.gds"], "the grader wrote into the student's folder"


@pytest.mark.xdist_group("grader")
@pytest.mark.parametrize("lab", SPACING_LABS)
def test_spacing_cut_fails_drc(lab, graded):
    r, code, _ = verdict(graded, "spacing", lab)
    out = text_report(r)
    assert code == 1 and not r["checks"]["drc"]["pass"], out
    assert "M1.b" in [v["rule"] for v in r["checks"]["drc"]["violations"]], out
    assert re.search(r"M1\.b x\d+: .* at \([-0-9.]+, [-0-9.]+\)", out), out


def fails_lvs(graded, kind, lab):
    r, code, _ = verdict(graded, kind, lab)
    assert code == 1 and not r["checks"]["lvs"]["pass"], text_report(r)
    return r


@pytest.mark.xdist_group("grader")
@pytest.mark.parametrize("kind,lab", [(k, l) for k in ("contact", "swap") for l in DAMAGES[k][0]])
def test_removed_contact_or_swapped_inputs_fail_lvs(kind, lab, graded):
    fails_lvs(graded, kind, lab)


@pytest.mark.xdist_group("grader")
@pytest.mark.parametrize("lab", DAMAGES["cut"][0])
def test_cut_inner_node_fails_lvs_and_names_it(lab, graded):
    problems = fails_lvs(graded, "cut", lab)["checks"]["lvs"]["problems"]
    assert re.search(rf"\b{re.escape(cut_net(lab))}\b", " ".join(problems), re.I), problems


@pytest.mark.xdist_group("grader")
def test_single_file_grade_equals_batch(graded, work):
    """One damaged copy graded alone through the command line: exit 1, the rule named with where it
    is, and the same verdicts and DRC markers as in the batch."""
    lab = "xor2_x1"
    r_batch, _, folder = verdict(graded, "spacing", lab)
    p, r = grade(lab, folder / f"{lab}.gds", work)
    assert p.returncode == 1 and re.search(r"M1\.b x\d+: .* at \([-0-9.]+, [-0-9.]+\)", p.stdout), p.stdout
    assert {k: c["pass"] for k, c in r["checks"].items()} == {k: c["pass"] for k, c in r_batch["checks"].items()}
    assert r["checks"]["drc"]["violations"] == r_batch["checks"]["drc"]["violations"]


def bad(work, lab, make):
    path = make(work)
    p = py("grade.py", lab, path, "--json", work / "r.json")
    out = p.stdout + p.stderr
    assert p.returncode == 2, out
    assert "Traceback" not in out and len(out.strip().splitlines()) == 1, out
    return out


LAB = "inv_x1"


def two_tops(w):
    g = copy_of(LAB, w)
    edit(g, lambda ly, top: ly.create_cell("other").shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 500, 500)))
    return g


def relabel(old, layer, new=None):
    def make(w):
        g = copy_of(LAB, w)

        def fn(ly, top):
            for sh in list(top.shapes(ly.layer(8, 25)).each()):
                if sh.text_string == old:
                    if layer:
                        top.shapes(ly.layer(*layer)).insert(sh.text)
                    sh.delete()
        edit(g, fn)
        return g
    return make


def far_too_large(w):
    g = copy_of(LAB, w)
    edit(g, lambda ly, top: top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 40000, 40000)))
    return g


def empty_gds(w):
    ly = db.Layout()
    ly.create_cell("swarl_inv_x1")
    p = w / "empty.gds"
    ly.write(str(p))
    return p


def renamed(w):
    g = copy_of(LAB, w)
    edit(g, lambda ly, top: setattr(top, "name", "my_xor"))
    return g


@pytest.mark.parametrize("make,reason", [
    (lambda w: w / "nope.gds", "no such file"),
    (lambda w: ROOT / "tests/cases/grader/not_gds.txt", "not a readable GDS file"),
    (empty_gds, "no shapes"),
    (renamed, "the top cell is my_xor, expected swarl_inv_x1"),
    (two_tops, "2 top cells"),
    (relabel("Y", None), "no pin label Y"),
    (relabel("A", (10, 25)), "label A is on the wrong layer"),
    (far_too_large, "far too large"),
])
def test_bad_input_gets_one_clear_line(make, reason, work):
    out = bad(work, LAB, make)
    assert reason in out, out


def test_unknown_lab(work):
    p = py("grade.py", "no_such_lab", BUILD / "gds/inv_x1.gds")
    assert p.returncode == 2 and "no lab no_such_lab" in p.stderr


def test_class_folder_csv(work):
    folder = work / "class"
    folder.mkdir()
    shutil.copy(BUILD / "gds" / f"{LAB}.gds", folder / "alice.gds")
    (folder / "bob.gds").write_text("garbage")
    p = py("grade.py", LAB, folder, "--class", work / "class.csv", "--jobs", "4")
    rows = (work / "class.csv").read_text().splitlines()
    assert rows[0].startswith("file,grade") and len(rows) == 3, rows
    assert rows[1].startswith("alice.gds,pass") and rows[2].startswith("bob.gds,fail"), rows
    assert p.returncode == 1


def test_no_kit_cell_copied(work):
    gds = [BUILD / "gds" / f"{l}.gds" for l in sorted(p.stem for p in (BUILD / "gds").glob("*.gds") if "." not in p.stem and p.stem != "array")]
    p = py("nocopy.py", *gds)
    assert p.returncode == 0, p.stdout


def test_nocopy_catches_a_copy(work):
    kit = db.Layout()
    kit.read(__import__("nocopy").KIT)
    ly = db.Layout()
    src = kit.cell("sg13g2_inv_1")
    dst = ly.create_cell("swarl_stolen")
    dst.copy_tree(src)
    ly.write(str(work / "stolen.gds"))
    p = py("nocopy.py", work / "stolen.gds")
    assert p.returncode == 1 and "COPY: swarl_stolen equals sg13g2_inv_1" in p.stdout


def test_required_labels_are_signal_pins_and_rails():
    """The schematics carry body pins (VPB: NWell, VNB: substrate) that no student labels: the grader
    asks for the signal pins, VDD and VSS (the reference cells' labels) and compares the tied view."""
    from grade import pins_of
    for lab in GRADED:
        cell = spec(lab)["cell"]
        cdl = ROOT / "labs" / lab / "cell.cdl"
        ports = re.search(rf"^\.SUBCKT {cell} (.*)$", cdl.read_text(), re.M).group(1).split()
        assert ports[-2:] == ["VPB", "VNB"], ports
        want = pins_of(cdl, cell)
        assert want == ports[:-2], want
        labels = {l.split()[5] for l in (BUILD / "geo" / f"{lab}.geo").read_text().splitlines()
                  if l.split()[:3] == ["text", "8", "25"]}
        assert labels == set(want), (lab, labels, want)
