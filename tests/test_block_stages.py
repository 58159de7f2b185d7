"""Issue 13: each stage verdict of the block flow (block/run.py) fails one defect or one step past its
limit, and passes at it. The block is the one `make block` built (build/block); every damaged copy is
written under pytest's tmp_path.

* Sign-off on the routed block, the commands block/run.py runs: the kit's DRC (flow/drc.py) on a copy
  of swarl_block.gds with two small Metal1 shapes in a fill cell, one 5 nm closer to a rail than M1.b
  (0.175 um: the only marker) and one at M1.b (0.180 um: none); the kit's LVS (flow/lvs.py, deep on
  swarl_block.gds and flat on swarl_block_lvs.gds, against swarl_block.cdl) on copies with one Metal2
  bar joining two routed signal nets. One DRC run (about 40 s, the deck runs one thread) beside the
  two LVS runs and the flows below: a module fixture, two at a time.
* Stages judged by block/run.py itself (its `ok` lambdas inside main()), by running it on a scratch
  build folder with `openroad` on PATH replaced for pnr.tcl by a script that prints a router log and
  copies the real DEF and .odb (antenna.tcl runs the real OpenROAD); the flow stops at the `gds`
  stage (critical) before DRC. Runs: the real router log (last "Number of violations = 0") and the
  same with 1; a netlist copy with one gate changed (sim); a cell LEF copy without one input's
  ANTENNAGATEAREA (antenna) and a cell GDS folder without one placed macro (gds).
* The simulation stage's command with a copy of block/golden.v that differs from the netlist on
  exactly one of the 20016 vectors: FAIL 1 of 20016; the golden model as it is: PASS.
* block/check_def.py (the rows stage) on DEF copies: one row rebuilt so that two taps stand exactly
  tap.pitch apart (36.00 um: pass) and 5 nm more (fail), and one defect for each other row rule.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest
from conftest import BUILD, ROOT, run

sys.path.insert(0, str(ROOT / "block"))
from cells import read_lef, tap_pitch  # noqa: E402

pytestmark = pytest.mark.xdist_group("block_stages")
BLOCK = BUILD / "block"
DEF, GDS, LVS_GDS, CDL = (BLOCK / f for f in ("swarl_block.def", "swarl_block.gds", "swarl_block_lvs.gds",
                                               "swarl_block.cdl"))
LEF = ROOT / "lib/swarl.lef"
MODELS = ROOT / "lib/swarl.v"
NETLIST = ROOT / "block/swarl_block.v"
M1, M2, BOUNDARY = (8, 0), (10, 0), (189, 4)
M1B = 180  # nm, kit rule M1.b (Metal1 space)
STEP = 5  # nm
PY = sys.executable


# ---------------------------------------------------------------- the damaged layouts
def fill_rails(ly, top):
    """(fill instance boundary, top of its lower rail, bottom of its upper rail, the block's Metal1) in dbu
    for the widest fill cells of the block, row by row, in which the Metal1 is the two rails only."""
    bl = ly.layer(*BOUNDARY)
    fills = [i for i in top.each_inst() if i.cell.name.startswith("swarl_fill_")]
    widest = max(i.cell.bbox_per_layer(bl).width() for i in fills)
    flat = db.Region(top.begin_shapes_rec(ly.layer(*M1))).merged()
    out = []
    for inst in sorted((i for i in fills if i.cell.bbox_per_layer(bl).width() == widest),
                       key=lambda i: (i.bbox().bottom, i.bbox().left)):
        b = inst.cell.bbox_per_layer(bl).transformed(inst.trans)
        inside = [p.bbox() for p in (flat & db.Region(b)).each()]
        low = [p.top for p in inside if p.bottom <= b.bottom]
        high = [p.bottom for p in inside if p.top >= b.top]
        if len(inside) == 2 and low and high:
            out.append((b, low[0], high[0], flat))
    return out


def drc_copy(out):
    """A copy of the block GDS with two Metal1 shapes (0.5 x 0.3 um: not wide, area 0.15 um2) in the
    middle of a fill cell: one 5 nm closer to the lower rail than M1.b, one at M1.b from the upper rail.
    Returns both shapes (um boxes)."""
    ly = db.Layout()
    ly.read(str(GDS))
    top = ly.top_cell()
    b, low, high, flat = fill_rails(ly, top)[0]
    cx = b.center().x // STEP * STEP
    near = db.Box(cx - 250, low + M1B - STEP, cx + 250, low + M1B - STEP + 300)
    at = db.Box(cx - 250, high - M1B - 300, cx + 250, high - M1B)
    for box in (near, at):  # nothing else of Metal1 within 0.3 um but the one rail
        assert (flat & db.Region(box.enlarged(db.Vector(300, 300)))).count() == 1, box
        top.shapes(ly.layer(*M1)).insert(box)
    ly.write(str(out))
    um = lambda bx: [bx.left / 1000, bx.bottom / 1000, bx.right / 1000, bx.top / 1000]  # noqa: E731
    return {"near": um(near), "at": um(at)}


def metal2_segments():
    """Every routed Metal2 segment of the DEF: (net, x0, y0, x1, y1) in DEF units (nm)."""
    text = DEF.read_text()
    nets = text[text.index("\nNETS "):text.index("END NETS")]
    out = []
    for m in re.finditer(r"^\s+- (\S+) (.*?);\s*$", nets, re.M | re.S):
        for s in re.finditer(r"(?:ROUTED|NEW) Metal2 \( (\d+) (\d+)(?: \d+)? \) \( (\S+) (\S+)(?: \d+)? \)",
                             m.group(2)):
            x0, y0, x1, y1 = s.groups()
            out.append((m.group(1), int(x0), int(y0), int(x0 if x1 == "*" else x1), int(y0 if y1 == "*" else y1)))
    return out


def short_copies(outs):
    """Copies of the block GDS (and of its LVS copy) with a Metal2 bar (0.2 um wide) between two vertical
    Metal2 wires of two signal nets on neighbouring tracks, touching no other Metal2. Returns the nets."""
    segs = [s for s in metal2_segments() if s[1] == s[3] and s[0] not in ("VDD", "VSS")]
    ly = db.Layout()
    ly.read(str(GDS))
    m2 = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*M2))).merged()
    bar = None
    for a in sorted(segs):
        for b in sorted(segs):
            if a[0] == b[0] or b[1] - a[1] != 480:
                continue
            lo, hi = max(min(a[2], a[4]), min(b[2], b[4])), min(max(a[2], a[4]), max(b[2], b[4]))
            if hi - lo < 1000:
                continue
            y = (lo + hi) // 2 // STEP * STEP
            box = db.Box(a[1], y - 100, b[1], y + 100)
            if m2.interacting(db.Region(box.enlarged(db.Vector(0, 300)))).count() == 2:
                bar, nets = box, sorted([a[0], b[0]])
                break
        if bar:
            break
    assert bar, "no two neighbouring Metal2 wires of two nets to bridge"
    for src, out in zip((GDS, LVS_GDS), outs):
        ly = db.Layout()
        ly.read(str(src))
        ly.top_cell().shapes(ly.layer(*M2)).insert(bar)
        ly.write(str(out))
    return nets


# ---------------------------------------------------------------- block/run.py on a scratch build
FAKE_OPENROAD = """#!/bin/sh
# pnr.tcl: print the router log FAKE_PNR_LOG and leave the real DEF, .odb (and SPEF when FAKE_SPEF is
# set); anything else: OpenROAD
case "$*" in
  *pnr.tcl*) cat "$FAKE_PNR_LOG"; cp "$FAKE_DEF" "$BLOCK_BUILD/swarl_block.def";
             cp "$FAKE_ODB" "$BLOCK_BUILD/swarl_block.odb";
             [ -z "$FAKE_SPEF" ] || cp "$FAKE_SPEF" "$BLOCK_BUILD/swarl_block.spef"; exit 0 ;;
  *) exec "$REAL_OPENROAD" "$@" ;;
esac
"""
# run.py's PYTHON runs def2gds.py, drc.py and lvs.py: here def2gds.py only (the sign-off runs are the
# fixture's own, on the damaged layouts); the others exit 3, a failed stage that is not re-run
FAKE_PYTHON = """#!/bin/sh
case "$1" in
  *def2gds.py) exec "$REAL_PYTHON" "$@" ;;
esac
echo "not run here: $1"
exit 3
"""


def flow(work, pnr_log, netlist=NETLIST, env=None):
    """block/run.py on the scratch build work/build, its sign-off stages not run. {stage: result}."""
    bin_dir = work / "bin"
    bin_dir.mkdir(parents=True)
    for name, text in (("openroad", FAKE_OPENROAD), ("python", FAKE_PYTHON)):
        (bin_dir / name).write_text(text)
        (bin_dir / name).chmod(0o755)
    real = shutil.which("openroad")
    assert real, "OpenROAD not on PATH"
    log = work / "pnr_in.log"
    log.write_text(pnr_log)
    e = {**os.environ, "PATH": f"{bin_dir}:{os.environ['PATH']}", "REAL_OPENROAD": real,
         "FAKE_PNR_LOG": str(log), "FAKE_DEF": str(DEF), "FAKE_ODB": str(BLOCK / "swarl_block.odb"),
         "PYTHON": str(bin_dir / "python"), "REAL_PYTHON": PY, **(env or {})}
    p = subprocess.run([PY, ROOT / "block/run.py", "--build", work / "build", "--netlist", netlist],
                       capture_output=True, text=True, env=e, cwd=ROOT)
    summary = work / "build/summary.json"
    assert summary.exists(), p.stdout[-2000:] + p.stderr[-2000:]
    return {r["stage"]: r for r in json.loads(summary.read_text())["results"]}


def router_log(violations):
    """The real router log of the block with its last "Number of violations" set."""
    text = (BLOCK / "pnr.log").read_text()
    last = list(re.finditer(r"Number of violations = (\d+)", text))[-1]
    return text[:last.start(1)] + str(violations) + text[last.end(1):]


def netlist_first_xor2_as(cell, out):
    """A copy of the netlist with its first swarl_xor2_x1 instance made a `cell` (same pins):
    swarl_xnor2_x1 changes one gate's function, a name no Liberty holds stops the liberty stage."""
    text = NETLIST.read_text()
    new = re.sub(r"^(\s*)swarl_xor2_x1 ", rf"\g<1>{cell} ", text, count=1, flags=re.M)
    assert new != text
    out.write_text(new)
    return out


def lef_without_one_gate_area(out):
    """A copy of the cell LEF without the ANTENNAGATEAREA of swarl_inv_x1's input A."""
    text = LEF.read_text()
    m = re.search(r"^MACRO swarl_inv_x1\n.*?^  PIN A\n.*?^\s*ANTENNAGATEAREA [^\n]*\n", text, re.M | re.S)
    line = text[text.rindex("\n", 0, m.end() - 1) + 1:m.end()]
    out.write_text(text[:m.end() - len(line)] + text[m.end():])
    return out


def gds_dir_without(lab, out):
    """A cell GDS folder (links to build/gds/<lab>.gds) without the layout of one macro the block places."""
    out.mkdir()
    for g in (BUILD / "gds").glob("*.gds"):
        if g.name not in (f"{lab}.gds", f"{lab}.stick.gds", "array.gds"):
            (out / g.name).symlink_to(g)
    assert len(list(out.iterdir())) < len(list((BUILD / "gds").glob("*.gds"))) - 1
    return out


def sim(work, golden):
    """The sim stage's command (block/run.py) with this golden model: its output."""
    work.mkdir(exist_ok=True)
    vvp = work / "tb.vvp"
    p = run(["sh", "-c", f"iverilog -g2012 -o {vvp} {ROOT}/block/tb.v {golden} {NETLIST} {MODELS}"
                         f" && vvp -n {vvp} +NVEC=20000"])
    return p.stdout + p.stderr


def models_one_cell_inverted(out):
    """A copy of the cell models (lib/swarl.v) in which swarl_xor2_x1 computes XNOR."""
    text = MODELS.read_text()
    m = re.search(r"^module swarl_xor2_x1 .*?^  assign Y = A \^ B;", text, re.M | re.S)
    assert m
    out.write_text(text[:m.end()].replace("assign Y = A ^ B;", "assign Y = ~(A ^ B);") + text[m.end():])
    return out


def golden_one_vector_off(out):
    """A copy of block/golden.v whose output `zero` is 1 on the all-ones corner vector only."""
    text = (ROOT / "block/golden.v").read_text()
    new = text.replace("assign zero = 1'b0;", "assign zero = &{a, b, c, ci};")
    assert new != text
    out.write_text(new)
    return out


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for f in (DEF, GDS, LVS_GDS, CDL, BLOCK / "pnr.log", BLOCK / "swarl_block.odb"):
        assert f.exists(), f"{f} missing: make block"
    work = tmp_path_factory.mktemp("block_stages")
    info = {"drc": drc_copy(work / "drc.gds"),
            "short": short_copies([work / "short.gds", work / "short_lvs.gds"])}
    (work / "netlist").mkdir()

    def drc():
        out = work / "drc.json"
        p = run([PY, ROOT / "flow/drc.py", "--gds", work / "drc.gds", "--top", "swarl_block",
                 "--run-dir", work / "drc", "--json", out])
        return {"exit": p.returncode, **(json.loads(out.read_text()) if out.exists() else {"out": p.stdout})}

    def lvs(mode):
        gds = work / ("short.gds" if mode == "deep" else "short_lvs.gds")
        out = work / f"lvs_{mode}.json"
        p = run([PY, ROOT / "flow/lvs.py", "--gds", gds, "--cdl", CDL, "--top", "swarl_block",
                 "--run-dir", work / f"lvs_{mode}", "--json", out, "--mode", mode])
        return {"exit": p.returncode, **(json.loads(out.read_text()) if out.exists() else {"out": p.stdout})}

    jobs = {
        "drc": drc,
        "lvs_deep": lambda: lvs("deep"),
        "lvs_flat": lambda: lvs("flat"),
        # the sound run: the real router log, DEF, .odb and SPEF
        "sound": lambda: flow(work / "sound", router_log(0), env={"FAKE_SPEF": str(BLOCK / "swarl_block.spef")}),
        "pnr_1": lambda: flow(work / "pnr_1", router_log(1)),
        # one gate changed (netlist, sim); no SPEF left by the router (sta)
        "gate": lambda: flow(work / "gate", router_log(0), netlist_first_xor2_as("swarl_xnor2_x1", work / "netlist/gate.v")),
        "views": lambda: flow(work / "views", router_log(0), env={
            "SWARL_LEF": str(lef_without_one_gate_area(work / "antenna.lef")), "SWARL_MODELS": str(MODELS),
            "SWARL_GDS": str(gds_dir_without("inv_x1", work / "gds"))}),
        "liberty": lambda: flow(work / "liberty", router_log(0), netlist_first_xor2_as("swarl_xor2_x9", work / "netlist/lib.v")),
        "prep": lambda: flow(work / "prep", router_log(0), env={
            "SWARL_LEF": str(LEF), "SWARL_MODELS": str(models_one_cell_inverted(work / "models.v"))}),
        "golden": lambda: sim(work / "sim", ROOT / "block/golden.v"),
        "golden_off": lambda: sim(work / "sim_off", golden_one_vector_off(work / "netlist/golden.v")),
    }
    with ThreadPoolExecutor(2) as pool:  # the DRC first: it is the longest
        futures = {k: pool.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futures.items()}, info


# ---------------------------------------------------------------- sign-off on the routed block
def near(box, where, margin=0.2):
    """The marker box (um) lies within box grown by margin."""
    return (box[0] - margin <= where[0] and box[1] - margin <= where[1]
            and where[2] <= box[2] + margin and where[3] <= box[3] + margin)


def test_block_drc_metal1_one_step_too_close_fails(runs):
    """A Metal1 shape 0.175 um from a rail (M1.b 0.18): the block is not clean, every marker is M1.b
    at that shape."""
    r, boxes = runs[0]["drc"], runs[1]["drc"]
    assert r["exit"] == 1 and not r["clean"], r
    assert [v["rule"] for v in r["violations"]] == ["M1.b"], r["violations"]
    where = r["violations"][0]["where"]
    assert where and all(near(boxes["near"], w) for w in where), (boxes, where)


def test_block_drc_metal1_at_the_rule_passes(runs):
    """The same run: the shape at 0.180 um from the other rail has no marker."""
    r, boxes = runs[0]["drc"], runs[1]["drc"]
    assert "violations" in r, r
    assert not [w for v in r["violations"] for w in v["where"] if near(boxes["at"], w, 0.3)], r["violations"]


@pytest.mark.parametrize("mode", ["deep", "flat"])
def test_block_lvs_metal2_bar_is_a_short(runs, mode):
    """A Metal2 bar joining two routed signal nets: the deck (deep on the block GDS, flat on its LVS
    copy, as block/run.py's lvs and lvs_flat stages) does not match, and names both nets shorted."""
    r, nets = runs[0][f"lvs_{mode}"], runs[1]["short"]
    assert r["exit"] == 1 and not r["match"] and r["mode"] == mode, r
    joined = [set(p.split(" joins schematic nets ")[1].upper().split(", "))
              for p in r["problems"] if p.startswith("short: ")]
    assert any({n.upper() for n in nets} <= j for j in joined), (nets, r["problems"])


# ---------------------------------------------------------------- block/run.py's own verdicts
SOUND_STAGES = ["spec", "prep", "netlist", "sim", "liberty", "pnr", "antenna", "rows", "gds", "cdl",
                "sta_typ", "sta_slow", "sta_fast"]


@pytest.mark.parametrize("stage", SOUND_STAGES)
def test_sound_run_passes_the_stage(runs, stage):
    """The real router log (last "Number of violations = 0"), DEF, .odb and SPEF, the committed netlist,
    golden model, views and cell layouts: each stage passes (the sign-off runs are not made here)."""
    r = runs[0]["sound"]
    assert r[stage]["ok"], r[stage]
    assert not any(r[s]["ok"] for s in ("drc", "lvs", "lvs_flat")), "the sign-off stages were not to run"


def test_router_violation_fails_pnr(runs):
    """The same router log with its last "Number of violations = 1": the pnr stage fails (and the flow
    stops there: pnr is critical)."""
    r = runs[0]["pnr_1"]
    assert not r["pnr"]["ok"] and list(r)[-1] == "pnr", r
    assert all(r[s]["ok"] for s in ("spec", "prep", "netlist", "sim", "liberty")), r


def test_netlist_gate_changed_fails_sim(runs):
    """One swarl_xor2_x1 of the netlist made a swarl_xnor2_x1: the simulation against the golden model fails."""
    r = runs[0]["gate"]
    assert not r["sim"]["ok"] and re.match(r"FAIL: \d+ of 20016 vectors differ", r["sim"]["note"]), r["sim"]


def test_netlist_gate_changed_fails_netlist(runs):
    """The same copy is not what block/gen_netlist.py generates: the netlist stage fails."""
    r = runs[0]["gate"]
    assert not r["netlist"]["ok"] and "differs from the generator's output" in r["netlist"]["note"], r["netlist"]


def test_golden_one_vector_off_fails_sim(runs):
    """One output bit on one of the 20016 vectors: the tb counts exactly one and says FAIL."""
    out = runs[0]["golden_off"]
    assert "FAIL: 1 of 20016 vectors differ" in out and "PASS:" not in out, out[-1000:]


def test_golden_as_committed_passes_sim(runs):
    out = runs[0]["golden"]
    assert "PASS: 20016 vectors, netlist == golden" in out, out[-1000:]


def test_missing_spef_fails_sta(runs):
    """No SPEF from the router: STA says Error and every sta stage fails."""
    r = runs[0]["gate"]
    for c in ("typ", "slow", "fast"):
        assert not r[f"sta_{c}"]["ok"] and "Error" in r[f"sta_{c}"]["note"], r[f"sta_{c}"]


def test_input_without_antenna_gate_area_fails_antenna(runs):
    r = runs[0]["views"]
    assert not r["antenna"]["ok"] and "differ from" in r["antenna"]["note"] and "on 1 pins" in r["antenna"]["note"], \
        r["antenna"]


def test_placed_macro_without_layout_fails_gds(runs):
    r = runs[0]["views"]
    assert not r["gds"]["ok"] and r["gds"]["note"].endswith("NO LAYOUT for swarl_inv_x1"), r["gds"]


def test_cell_not_in_liberty_fails_liberty(runs):
    r = runs[0]["liberty"]
    assert not r["liberty"]["ok"] and "lacks swarl_xor2_x9" in r["liberty"]["note"] and list(r)[-1] == "liberty", r


def liberty_with_dont_use(cell):
    """lib/swarl_typ.lib's text with `cell` marked dont_use (a test copy; the Liberty is not changed)."""
    text = (ROOT / "lib/swarl_typ.lib").read_text()
    m = re.search(r"^  cell \(" + re.escape(cell) + r"\) \{\n", text, re.M)
    assert m, cell
    return text[:m.end()] + "    dont_use : true;\n" + text[m.end():]


def test_liberty_stage_refuses_a_dont_use_cell():
    """block/run.py's liberty stage: a netlist of cells the Liberty holds passes; the same Liberty with one
    of them marked dont_use fails naming that one cell only; a missing Liberty fails."""
    import run as R
    cells = ["swarl_inv_x1", "swarl_xor2_x1", "swarl_mfa_x1", "swarl_xor2_x1"]
    text = (ROOT / "lib/swarl_typ.lib").read_text()
    banned = R.liberty_dont_use(text)
    assert not set(cells) & banned
    assert R.liberty_problems(cells, text, "lib") == []
    assert R.liberty_problems(cells, liberty_with_dont_use("swarl_xor2_x1"), "lib") == ["lib marks dont_use swarl_xor2_x1"]
    assert R.liberty_problems(cells + ["swarl_nope_x1"], text, "lib") == ["lib lacks swarl_nope_x1"]
    assert R.liberty_problems(cells, None, "lib") == ["lib missing"]


def test_committed_block_uses_no_dont_use_cell():
    """block/swarl_block.v (make block-netlist) against the Liberty the block flow reads."""
    import run as R
    from equiv import instances, modules
    used = {c for c, _, _ in instances(modules((ROOT / "block/swarl_block.v").read_text()).get("swarl_block", []))}
    assert used, "no instances read"
    for corner in ("typ", "slow", "fast"):
        assert R.liberty_problems(sorted(used), (ROOT / f"lib/swarl_{corner}.lib").read_text(), corner) == []


def test_model_disagreeing_with_schematic_fails_prep(runs):
    r = runs[0]["prep"]
    assert not r["prep"]["ok"] and list(r)[-1] == "prep", r
    assert "swarl_xor2_x1" in r["prep"]["note"] and "disagree" in r["prep"]["note"], r["prep"]


# ---------------------------------------------------------------- the rows stage: block/check_def.py
COMP = re.compile(r"^(\s*- (\S+) (\S+)(?: \+ \w+ \w+)* \+ (?:PLACED|FIXED) \( )(-?\d+) (-?\d+)( \) \S+ ;)$", re.M)


def check_def(text, work):
    """block/check_def.py as the rows stage runs it (the LEF, tap.pitch of the tech file)."""
    d = work / "rows.def"
    d.write_text(text)
    p = run([PY, ROOT / "block/check_def.py", d, LEF, "--pitch", f"{tap_pitch():g}"])
    return p.returncode, p.stdout


def components():
    """(line match) of every placed component of the DEF."""
    return list(COMP.finditer(DEF.read_text()))


def rows():
    return [(n, int(x), int(y), int(c) * int(s)) for n, x, y, c, s in re.findall(
        r"^ROW (\S+) \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", DEF.read_text(), re.M)]


def replace(text, edits):
    """Apply {match: new line or None (dropped)} to the DEF text."""
    out, last = [], 0
    for m in sorted(edits, key=lambda m: m.start()):
        out += [text[last:m.start()], edits[m] if edits[m] is not None else ""]
        last = m.end() + (1 if edits[m] is None else 0)
    return "".join(out + [text[last:]])


def moved(m, dx=0, macro=None):
    return (m.group(1).replace(f" {m.group(3)} ", f" {macro} ") if macro else m.group(1)) + \
        f"{int(m.group(4)) + dx} {m.group(5)}{m.group(6)}"


def in_row(y):
    return sorted((m for m in components() if int(m.group(5)) == y), key=lambda m: int(m.group(4)))


def row_with_taps(gap):
    """The DEF with its first row rebuilt: an end tap, fill cells, a tap whose centre stands `gap` nm
    from the first one's, fill cells, an end tap; every cell abutting, except that a gap off the
    site grid leaves the middle tap that far off its site (a gap before it, an overlap after it)."""
    macros, _ = read_lef(LEF)
    w = {m: round(v["size"][0] * 1000) for m, v in macros.items()}
    fills = sorted((m for m in w if m.startswith("swarl_fill_")), key=lambda m: -w[m])
    name, x0, y, length = rows()[0]
    old = in_row(y)
    orient = old[0].group(6)

    def filled(a, b):
        out = []
        for f in fills:
            while b - a >= w[f]:
                out.append((f, a))
                a += w[f]
        assert a == b, (a, b)
        return out
    tap = w["swarl_tap"]
    mid = x0 + gap
    on_site = x0 + (gap // 480) * 480
    cells = ([("swarl_tap", x0)] + filled(x0 + tap, on_site) + [("swarl_tap", mid)]
             + filled(on_site + tap, x0 + length - tap) + [("swarl_tap", x0 + length - tap)])
    lines = [f"    - ROWTEST_{k} {m} + FIXED ( {x} {y}{orient}" for k, (m, x) in enumerate(cells)]
    edits = {m: None for m in old}
    edits[old[0]] = "\n".join(lines)
    return replace(DEF.read_text(), edits), name


def test_rows_taps_at_the_pitch_pass(tmp_path):
    """Two taps of a row exactly tap.pitch (36.00 um, 75 sites) apart, centre to centre: OK."""
    pitch = round(tap_pitch() * 1000)
    text, _ = row_with_taps(pitch)
    rc, out = check_def(text, tmp_path)
    assert rc == 0 and f"widest tap gap {pitch / 1000:.3f} um" in out, out


def test_rows_taps_one_step_past_the_pitch_fail(tmp_path):
    """The middle tap 5 nm further: its row's taps are 36.005 um apart, past tap.pitch. (It also stands
    5 nm off its site, which the abutment rule names; the site grid, 0.48 um, makes 36.48 um the first
    legal distance past the pitch, and no 79-site row holds that between its end taps and a middle one.)"""
    pitch = round(tap_pitch() * 1000)
    text, name = row_with_taps(pitch + STEP)
    rc, out = check_def(text, tmp_path)
    assert rc == 1 and re.search(rf"^check_def: {name}: taps 36\.0\d+ um apart \(> {tap_pitch()}\)$", out, re.M), out


def test_rows_of_the_block_pass(tmp_path):
    """The DEF as routed: every row rule holds."""
    rc, out = check_def(DEF.read_text(), tmp_path)
    assert rc == 0 and out.rstrip().endswith("OK"), out


def damaged_rows(kind):
    """(DEF text, the check_def line that must appear) for one defect of a row rule."""
    text = DEF.read_text()
    name, x0, y, length = rows()[1]
    row = in_row(y)
    logic = next(m for m in row if m.group(3) != "swarl_tap")
    if kind == "shift":       # a cell 5 nm off: a gap before it, an overlap after it
        return replace(text, {logic: moved(logic, STEP)}), [rf"{name}: gap at ", rf"{name}: overlap at "]
    if kind == "end_long":    # the last cell 5 nm right: the cells end past the row
        return replace(text, {row[-1]: moved(row[-1], STEP)}), [rf"{name}: cells end at \S+, row at "]
    if kind == "end_short":   # ... 5 nm left
        return replace(text, {row[-1]: moved(row[-1], -STEP)}), [rf"{name}: cells end at \S+, row at "]
    if kind == "first_not_tap":  # the end tap and the cell right of it exchanged, still abutting
        a, b = row[0], row[1]
        assert b.group(3) != "swarl_tap"
        return (replace(text, {a: moved(a, _width(b)), b: moved(b, -_width(a))}),
                [rf"{name}: starts with {b.group(3)}, ends with swarl_tap"])
    if kind == "foreign":     # one cell of a macro the Swarl LEF does not have
        return (replace(text, {logic: moved(logic, macro="sg13g2_inv_1")}),
                [r"cells not of the Swarl library: sg13g2_inv_1"])
    if kind == "empty":       # every cell of a row removed
        return replace(text, {m: None for m in row}), [rf"{name}: empty"]
    raise ValueError(kind)


def _width(m):
    macros, _ = read_lef(LEF)
    return round(macros[m.group(3)]["size"][0] * 1000)


@pytest.mark.parametrize("kind", ["shift", "end_long", "end_short", "first_not_tap", "foreign", "empty"])
def test_rows_rule_broken_once_fails(kind, tmp_path):
    text, want = damaged_rows(kind)
    assert text != DEF.read_text()
    rc, out = check_def(text, tmp_path)
    assert rc == 1 and all(re.search("^check_def: " + w, out, re.M) for w in want), (want, out)
