"""Issue 10: one list of what is not met, computed from the build (flow/unmet.py on targets.toml).

The list must move with the figures: a figure faked met takes its row off, a figure faked unmet or
removed from the build puts a row on, both ways, for each kind of source. The real build must give
every target a figure (nothing is met by being absent), and --release must refuse while a row is left.
"""
import json
import re
import shutil
import sys

import pytest
from conftest import BUILD, ROOT, run

import unmet

TARGETS = unmet.load_targets(ROOT / "targets.toml")
JUNIT_KINDS = {"tests", "lab_built", "abc"}  # measured from this run's pytest results, written after pytest


def target(tid):
    return next(t for t in TARGETS["target"] if t["id"] == tid)


def rows(root, *ids):
    """{(id, subject): row} of the named targets measured on a root."""
    sub = {"classes": TARGETS["classes"], "target": [target(i) for i in ids]}
    return {(t["id"], r["subject"]): r for t, r in unmet.measure(sub, unmet.Ctx(root))}


def unmet_keys(root, *ids):
    return {k for k, r in rows(root, *ids).items() if not r["met"]}


@pytest.fixture
def fake(tmp_path):
    """A root that holds copies of the build's figures (labs/ and tests/cases linked): edit freely."""
    root = tmp_path / "root"
    for d in ("labs", "tests"):
        (root / d).parent.mkdir(parents=True, exist_ok=True)
    (root / "labs").symlink_to(ROOT / "labs")
    (root / "tests").mkdir(exist_ok=True)
    (root / "tests/cases").symlink_to(ROOT / "tests/cases")
    shutil.copytree(ROOT / "lib", root / "lib")
    shutil.copytree(ROOT / "reports", root / "reports")
    for rel in ("build/compare/figures.json", "build/char/xor3pg_x1/func.json", "build/block/summary.json",
                "build/block/lvs.json", "build/block/drc.json", "build/block/pnr.log", "build/benches/figures.json"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    for log in (BUILD / "block").glob("sta_*.log"):
        shutil.copy(log, root / "build/block" / log.name)
    s = json.loads((root / "build/block/summary.json").read_text())
    for r in s["results"]:
        r["log"] = str(root / "build/block" / (r["log"].split("/")[-1]))
    (root / "build/block/summary.json").write_text(json.dumps(s))
    shutil.copy(ROOT / "targets.toml", root / "targets.toml")
    shutil.copytree(ROOT / "block/rtl", root / "block/rtl")  # the designs the blocks measure lists
    return root


def edit_json(path, fn):
    d = json.loads(path.read_text())
    fn(d)
    path.write_text(json.dumps(d))


def test_targets_file_names_every_field_and_a_known_measure():
    for t in TARGETS["target"]:
        assert t["measure"] in unmet.MEASURES, t
        assert t.get("issue"), f"target {t['id']} names no issue"
    assert len({t["id"] for t in TARGETS["target"]}) == len(TARGETS["target"])


def test_every_target_has_a_figure_from_this_build():
    """Every source the list reads was made by this `make test` (the junit-based ones are read after
    pytest and are tried on a fake root below); a measure that crashed would show as 'no figure'."""
    ids = [t["id"] for t in TARGETS["target"] if t["measure"] not in JUNIT_KINDS]
    bad = {k: r["figure"] for k, r in rows(ROOT, *ids).items() if r["figure"].startswith("no figure")}
    assert not bad, bad


def test_compare_rows_move_both_ways(fake):
    f = fake / "build/compare/figures.json"
    cells = json.loads(f.read_text())["cells"]
    arith = next(l for l in sorted(cells) if cells[l]["area_ratio"] > 0.80 and not l.startswith(("inv", "buf")))
    good = next(l for l in sorted(cells) if l.startswith("buf") and cells[l]["area_ratio"] <= 1.0)
    key_a, key_g = ("area-arith", cells[arith]["cell"]), ("area-row", cells[good]["cell"])
    before = unmet_keys(fake, "area-arith", "area-row")
    assert key_a in before and key_g not in before

    def fake_it(d):
        d["cells"][arith]["area_ratio"] = 0.80      # at the aim: met
        d["cells"][good]["area_ratio"] = 1.01       # one step past the row aim: unmet
    edit_json(f, fake_it)
    after = unmet_keys(fake, "area-arith", "area-row")
    assert key_a not in after and key_g in after
    assert after - {key_g} == before - {key_a}

    f.unlink()  # the figure removed from the build: a row, never met by absence
    gone = rows(fake, "area-arith")
    assert len(gone) == 1 and not list(gone.values())[0]["met"]


CMP42 = [("cmp42-area", "own_area_ratio", 1.00, 1.0001), ("cmp42-delay", "own_delay_ratio", 0.9999, 1.00)]
CMP42_BASE = {"cell": "swarl_cmp42_x1", "kit": "k", "own": "swarl_mfa_x1 + swarl_mfa_x1"}


@pytest.mark.parametrize("tid, field, at, past", CMP42, ids=[c[0] for c in CMP42])
def test_compressor_at_the_aim_is_met(fake, tid, field, at, past):
    """The 4:2 compressor beside two swarl_mfa_x1 (check.spec own_wiring): a row with no figure while the
    build has none of it (here: taken out of a copy; the lab is there); with its figure at the aim, met."""
    key = (tid, "swarl_cmp42_x1")
    f = fake / "build/compare/figures.json"
    edit_json(f, lambda d: d["cells"].pop("cmp42_x1", None))
    got = rows(fake, tid)
    assert key in got and not got[key]["met"] and got[key]["figure"].startswith("no figure"), got.get(key)
    edit_json(f, lambda d: d["cells"].update(cmp42_x1={**CMP42_BASE, field: at}))
    assert key not in unmet_keys(fake, tid)


@pytest.mark.parametrize("tid, field, at, past", CMP42, ids=[c[0] for c in CMP42])
def test_compressor_one_step_past_is_unmet(fake, tid, field, at, past):
    """One step past the aim, a row; without the field, 'no figure'."""
    key = (tid, "swarl_cmp42_x1")
    f = fake / "build/compare/figures.json"
    edit_json(f, lambda d: d["cells"].update(cmp42_x1={**CMP42_BASE, field: past}))
    assert key in unmet_keys(fake, tid)
    edit_json(f, lambda d: d["cells"].update(cmp42_x1=CMP42_BASE))
    assert rows(fake, tid)[key]["figure"].startswith("no figure")


def test_swing_row_moves_both_ways(fake):
    f = fake / "build/char/xor3pg_x1/func.json"
    d = json.loads(f.read_text())["corners"]["slow"]
    vdd = d["vdd"]
    key = ("swing-restored", "swarl_xor3pg_x1 Y")

    def level(high, low):
        def fn(x):
            x["corners"]["slow"]["worst"]["Y"].update(high=high, low=low)
        edit_json(f, fn)
        return unmet_keys(fake, "swing-restored")
    assert key in level(0.89 * vdd, 0.0)
    assert key not in level(0.90 * vdd, 0.10 * vdd)
    assert key in level(0.95 * vdd, 0.11 * vdd)


def test_block_slack_row_moves_both_ways(fake):
    log = fake / "build/block/sta_typ.log"
    text = log.read_text()
    m = re.search(r"WORST typ: longest path ([-0-9.]+) ns \(slack ([-0-9.]+) ns", text)
    assert m, "sta_typ.log has no WORST line"
    key = ("block-slack", "block typ")
    log.write_text(text.replace(m.group(0), "WORST typ: longest path 2.001 ns (slack -0.001 ns"))
    assert key in unmet_keys(fake, "block-slack")
    log.write_text(text.replace(m.group(0), "WORST typ: longest path 2.000 ns (slack 0.000 ns"))
    assert key not in unmet_keys(fake, "block-slack")


def test_block_and_bench_rows_follow_their_verdicts(fake):
    lvs = fake / "build/block/lvs.json"
    edit_json(lvs, lambda d: d.update(mode="deep", match=True, pin_binding_ok=True))
    assert not unmet_keys(fake, "lvs-deep")
    edit_json(lvs, lambda d: d.update(mode="flat"))          # a match in flat mode does not count
    assert unmet_keys(fake, "lvs-deep")
    edit_json(lvs, lambda d: d.update(mode="deep", pin_binding_ok=False))
    assert unmet_keys(fake, "lvs-deep")
    lvs.unlink()
    assert unmet_keys(fake, "lvs-deep")

    drc, log = fake / "build/block/drc.json", fake / "build/block/pnr.log"
    text = log.read_text()
    edit_json(drc, lambda d: d.update(clean=True, violations=[]))
    log.write_text(text + "\n[INFO TAP-0005] Inserted 15 tapcells.\n")
    assert not unmet_keys(fake, "tapcell")
    edit_json(drc, lambda d: d.update(clean=False, violations=[{"rule": "pSD.j", "count": 1}]))
    assert unmet_keys(fake, "tapcell")
    edit_json(drc, lambda d: d.update(clean=True, violations=[]))
    log.write_text(re.sub(r"Inserted \d+ tapcells", "Inserted 0 tapcells", log.read_text()))
    assert unmet_keys(fake, "tapcell")                         # taps not from tapcell: unmet

    b = fake / "build/benches/figures.json"
    t = target("chain-sta")
    assert t["measure"] == "chain_ratio"
    bench, name = "inv_x1_chain8_typ", t["ratios"][0]
    key = ("chain-sta", f"swarl_inv_x1 typ {name}")
    for r, met in ((t["lo"], True), (t["hi"], True), (t["hi"] + 0.001, False), (t["lo"] - 0.001, False)):
        edit_json(b, lambda d: d["figures"][bench]["ratio"].update({name: r}))
        assert (key in unmet_keys(fake, "chain-sta")) != met, r
    edit_json(b, lambda d: d["figures"].pop(bench))
    assert key not in rows(fake, "chain-sta") and ("chain-sta", "swarl_inv_x1 typ") in unmet_keys(fake, "chain-sta")


def test_view_and_lef_rows_move_both_ways(fake):
    cdl = fake / "lib/swarl.cdl"
    text = cdl.read_text()
    assert not unmet_keys(fake, "view-cdl")
    cdl.write_text(text.replace(".SUBCKT swarl_inv_x1 ", ".SUBCKT swarl_gone ", 1))
    assert unmet_keys(fake, "view-cdl")

    lef = fake / "lib/swarl.lef"
    plain = [l for l in lef.read_text().splitlines() if not l.split()[:1] or not l.split()[0].startswith("ANTENNA")]
    lef.write_text("\n".join(plain) + "\n")
    assert unmet_keys(fake, "antenna")  # no antenna data: a row
    out, pin_dir = [], None  # every signal pin given its antenna figure: the row goes
    for line in plain:
        out.append(line)
        w = line.split()
        if w[:1] == ["DIRECTION"]:
            pin_dir = w[1]
        if w[:1] == ["USE"] and w[1] == "SIGNAL" and pin_dir in ("INPUT", "OUTPUT"):
            out.append("    ANTENNAGATEAREA 0.1 ;" if pin_dir == "INPUT" else "    ANTENNADIFFAREA 0.1 ;")
    lef.write_text("\n".join(out) + "\n")
    assert not unmet_keys(fake, "antenna")


def test_junit_rows_move_both_ways(fake):
    j = fake / "build/test/junit.xml"
    j.parent.mkdir(parents=True, exist_ok=True)

    def junit(cases):
        body = "".join(f'<testcase classname="{c}" name="{n}">{"<failure/>" if bad else ""}</testcase>'
                       for c, n, bad in cases)
        j.write_text(f'<testsuites><testsuite name="pytest">{body}</testsuite></testsuites>')
    key = ("check-constraints", "tests/test_constraints.py")
    junit([("tests.test_block", "test_every_stage_passed", False)])
    assert key in unmet_keys(fake, "check-constraints")
    junit([("tests.test_constraints", "test_sdc_matches_spec", False)])
    assert key not in unmet_keys(fake, "check-constraints")
    junit([("tests.test_constraints", "test_sdc_matches_spec", False), ("tests.test_constraints", "test_b", True)])
    assert key in unmet_keys(fake, "check-constraints")
    j.unlink()
    assert key in unmet_keys(fake, "check-constraints")


def test_abc_rows_move_both_ways(fake):
    """abc-maps goes only through tests/test_synth.py: a row per tests/cases/synth module, off when its case
    passed, on when it failed (with the failure's first line) or did not run; the checker's own checks too."""
    j = fake / "build/test/junit.xml"
    j.parent.mkdir(parents=True, exist_ok=True)
    tops = sorted(v.stem for v in (ROOT / "tests/cases/synth").glob("*.v"))
    case = "test_abc_maps_onto_swarl_and_equals_rtl"

    def junit(failing=(), checker_fails=False, skip=()):
        body = "".join(f'<testcase classname="tests.test_synth" name="{case}[{t}]">'
                       + (f'<failure message="AssertionError: {t}: yosys exit 1: Assertion SCL_INFINITY"/>'
                          if t in failing else "") + "</testcase>" for t in tops if t not in skip)
        body += ('<testcase classname="tests.test_synth" name="test_checker_fails_on_one_gate_swapped[add4]">'
                 + ("<failure/>" if checker_fails else "") + "</testcase>")
        j.write_text(f'<testsuites><testsuite name="pytest">{body}</testsuite></testsuites>')
    junit()
    assert not unmet_keys(fake, "abc-maps")
    junit(failing=[tops[0]])
    got = rows(fake, "abc-maps")
    assert unmet_keys(fake, "abc-maps") == {("abc-maps", f"abc {tops[0]}")}
    assert "SCL_INFINITY" in got[("abc-maps", f"abc {tops[0]}")]["figure"]
    junit(skip=[tops[-1]])
    assert unmet_keys(fake, "abc-maps") == {("abc-maps", f"abc {tops[-1]}")}
    junit(checker_fails=True)
    assert unmet_keys(fake, "abc-maps") == {("abc-maps", "tests/test_synth.py checker")}
    j.unlink()
    assert unmet_keys(fake, "abc-maps")


# ---------------------------------------------------------------- RTL blocks (issue 15): reports/blocks.json
BLOCK_CORNERS = ("typ", "slow", "fast")
BLOCK_SCRIPTS = ("plain", "arith")
KIT_AREA, KIT_DELAY = 100.0, 1.0  # the fake kit run's cell area (um2) and delay (ns) at every corner


def rtl_designs(root):
    """The designs of a root's block/rtl, as flow/unmet.py lists them (the techmap *_map.v is none)."""
    return sorted(p.stem for p in (root / "block/rtl").glob("*.v") if not p.stem.endswith("_map"))


def block_run(area, delays, failed=()):
    """One library's figures of one design x script, shaped as block/blocks_report.py one() writes them."""
    signoff = {k: k not in failed for k in ("sim", "drc", "lvs", "sim_routed")}
    return {"cells": 100, "cell_types": 10, "cell_area_um2": area, "core_um2": 4 * area,
            "delay_ns": dict(delays), "stages_ok": not failed, "failed": sorted(failed), "signoff": signoff,
            "fa_cells": 0}


def pair_ratio(sw, kit):
    """The ratio entry as blocks_report.figures() computes it (Swarl / kit, 4 decimals)."""
    q = lambda a, b: round(a / b, 4)
    return {"cell_area": q(sw["cell_area_um2"], kit["cell_area_um2"]), "core": q(sw["core_um2"], kit["core_um2"]),
            "delay": {c: q(sw["delay_ns"][c], kit["delay_ns"][c]) for c in BLOCK_CORNERS}}


@pytest.fixture
def blocks(fake):
    """The fake root with a reports/blocks.json of every design of its block/rtl, both scripts, both
    libraries, every stage passed, Swarl at 0.70 of the kit's cell area and equal to its delay: all met."""
    designs = rtl_designs(fake)
    assert designs, "no design in block/rtl"
    figs = {}
    for d in designs:
        for s in BLOCK_SCRIPTS:
            sw = block_run(0.70 * KIT_AREA, {c: KIT_DELAY for c in BLOCK_CORNERS})
            kit = block_run(KIT_AREA, {c: KIT_DELAY for c in BLOCK_CORNERS})
            figs.setdefault(d, {})[s] = {"swarl": sw, "kit": kit, "ratio": pair_ratio(sw, kit)}
    f = fake / "reports/blocks.json"
    f.write_text(json.dumps({"about": "tests/test_unmet.py: fake figures", "designs": figs}))
    return fake, f, designs


def set_swarl(f, design, script, area=None, corner=None, delay=None, failed=None):
    """reports/blocks.json with one Swarl run's area, one corner's delay or its failed stages changed, and
    its ratios recomputed as the report does."""
    def fn(d):
        r = d["designs"][design][script]
        sw = r["swarl"]
        if area is not None:
            sw["cell_area_um2"] = area
        if delay is not None:
            sw["delay_ns"][corner] = delay
        if failed is not None:
            sw.update(stages_ok=not failed, failed=sorted(failed))
            sw["signoff"].update({k: False for k in failed if k in sw["signoff"]})
        r["ratio"] = pair_ratio(sw, r["kit"])
    edit_json(f, fn)


# (target, what is set, the value at the aim, one step past it: 0.0001, the report's last decimal)
BLOCK_AIMS = {"blocks-area": (0.80, 0.8001), "blocks-delay": (1.10, 1.1001)}


def block_aim(blocks, tid, value):
    """Set the first design's arith run to this ratio (area, or the slow corner's delay only); the rows
    of the target and the subject of the changed one."""
    root, f, designs = blocks
    d = designs[0]
    if tid == "blocks-area":
        set_swarl(f, d, "arith", area=value * KIT_AREA)
        subject = f"{d} (arith)"
    else:
        set_swarl(f, d, "arith", corner="slow", delay=value * KIT_DELAY)
        subject = f"{d} (arith) slow"
    got = json.loads(f.read_text())["designs"][d]["arith"]["ratio"]
    assert (got["cell_area"] if tid == "blocks-area" else got["delay"]["slow"]) == value
    return rows(root, tid), subject


@pytest.mark.parametrize("tid", BLOCK_AIMS)
def test_blocks_ratio_at_the_aim_is_met(blocks, tid):
    """blocks-area 0.80, blocks-delay 1.10 at one corner: no row; every design x script (x corner) has its
    figure from the report."""
    got, subject = block_aim(blocks, tid, BLOCK_AIMS[tid][0])
    n = len(blocks[2]) * len(BLOCK_SCRIPTS) * (len(BLOCK_CORNERS) if tid == "blocks-delay" else 1)
    assert len(got) == n and (tid, subject) in got, sorted(got)
    assert not [k for k, r in got.items() if not r["met"]], got


@pytest.mark.parametrize("tid", BLOCK_AIMS)
def test_blocks_ratio_one_step_past_is_unmet(blocks, tid):
    """0.8001 of the kit's cell area, or 1.1001 of its delay at the slow corner only: that row alone is on
    (the other corners of the same run stay off)."""
    got, subject = block_aim(blocks, tid, BLOCK_AIMS[tid][1])
    assert {k for k, r in got.items() if not r["met"]} == {(tid, subject)}, sorted(got)
    if tid == "blocks-delay":
        d = subject.split()[0]
        assert got[(tid, f"{d} (arith) typ")]["met"] and got[(tid, f"{d} (arith) fast")]["met"]


def test_blocks_built_row_off_when_both_runs_passed(blocks):
    root, _f, designs = blocks
    got = rows(root, "blocks-built")
    assert set(got) == {("blocks-built", f"{d} ({s})") for d in designs for s in BLOCK_SCRIPTS}
    assert all(r["met"] and r["figure"].startswith("signed off") for r in got.values()), got


def kit_gone(f, d):
    """The kit's run of d (arith) missing: no kit figures and so no ratio (blocks_report.figures())."""
    edit_json(f, lambda x: [x["designs"][d]["arith"].pop(k) for k in ("kit", "ratio")])


BUILT_PAST = {
    "swarl-failed": (lambda f, d, root: set_swarl(f, d, "arith", failed=["sim_routed"]),
                     "arith", "Swarl block failed sim_routed"),
    "kit-failed": (lambda f, d, root: edit_json(f, lambda x: x["designs"][d]["arith"]["kit"].update(
        stages_ok=False, failed=["pnr"])), "arith", "kit block failed pnr"),
    "kit-missing": (lambda f, d, root: kit_gone(f, d), "arith", "no kit run"),
    "design-absent": (lambda f, d, root: (root / "block/rtl/zz_extra.v").write_text(
        "// a design of block/rtl that make blocks has not run\nmodule zz_extra (a, y);\n  input a;\n"
        "  output y;\n  assign y = a;\nendmodule\n"), None, "no Swarl run"),
}


@pytest.mark.parametrize("case", BUILT_PAST)
def test_blocks_built_row_names_what_is_missing(blocks, case):
    """One run failed a stage (named), the kit's run missing, or a design of block/rtl absent from the
    report: that design's row is on, no other."""
    root, f, designs = blocks
    change, script, why = BUILT_PAST[case]
    change(f, designs[0], root)
    subjects = [f"{designs[0]} ({script})"] if script else [f"zz_extra ({s})" for s in BLOCK_SCRIPTS]
    got = rows(root, "blocks-built")
    assert {k for k, r in got.items() if not r["met"]} == {("blocks-built", s) for s in subjects}, sorted(got)
    for s in subjects:
        assert got[("blocks-built", s)]["figure"] == why
    if case in ("kit-missing", "design-absent"):  # no pair: the ratios' rows are no figure, never met
        for tid in ("blocks-area", "blocks-delay"):
            r = rows(root, tid)
            off = {k for k, v in r.items() if not v["met"]}
            assert off == {(tid, s) for s in subjects}, (tid, sorted(off))
            assert all(r[(tid, s)]["figure"].startswith("no figure") for s in subjects)


def test_blocks_rows_without_the_report_are_no_figure(blocks):
    """reports/blocks.json not written (make blocks not run), or block/rtl empty: one 'no figure' row per
    target, never met by absence."""
    root, f, _designs = blocks
    ids = ("blocks-built", "blocks-area", "blocks-delay")
    f.unlink()
    got = rows(root, *ids)
    assert set(got) == {(t, "RTL blocks") for t in ids}, sorted(got)
    assert all(not r["met"] and "no figure" in r["figure"] and "reports/blocks.json" in r["figure"]
               for r in got.values()), got
    shutil.rmtree(root / "block/rtl")
    got = rows(root, *ids)
    assert set(got) == {(t, "RTL blocks") for t in ids}
    assert all(not r["met"] and "no design in block/rtl" in r["figure"] for r in got.values()), got


def test_release_refuses_while_a_row_is_left(fake, tmp_path):
    p = run([sys.executable, ROOT / "flow/unmet.py", "--root", fake,
             "--release"])
    assert p.returncode == 1 and "release refused" in p.stdout, p.stdout + p.stderr
    assert "== Unmet:" in p.stdout
    # a list of met targets only: release goes ahead
    only = tmp_path / "met.toml"
    only.write_text('[classes]\nrow = []\n\n[[target]]\nid = "view-cdl"\nwhat = "w"\nmeasure = "cdl_view"\n'
                    'aim = "a"\nsource = "s"\nissue = 10\n')
    p = run([sys.executable, ROOT / "flow/unmet.py", "--root", fake, "--targets", only, "--release"])
    assert p.returncode == 0 and "== Unmet: 0 rows" in p.stdout, p.stdout + p.stderr


def test_bad_targets_file_is_one_line(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('[[target]]\nid = "x"\nmeasure = "compare"\n')
    p = run([sys.executable, ROOT / "flow/unmet.py", "--targets", bad])
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and "Traceback" not in p.stderr, p.stderr
