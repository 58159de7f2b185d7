"""Issue 4: the post-layout views. Extraction, functional simulation at typ and slow, the Liberty
(checked against a fresh simulation between grid points and by OpenSTA), the LEF against the GDS."""
import json
import re
import shutil
import subprocess

import pytest
from conftest import BUILD, LABS, LOGIC, ROOT, py, run
from char import spec, swing_floor, swing_kept

CHAR = [l for l in LOGIC if l != "tap" and not l.startswith("fill")]
CORNERS = ("typ", "slow", "fast")


def swing_misses(lab, c):
    """Outputs of one corner's functional result that miss their swing (char.swing_kept)."""
    return [f"{o}: {w} misses {swing_floor(lab, o):.0%} of the rails"
            for o, w in c["worst"].items() if not swing_kept(lab, o, w, c["vdd"])]


@pytest.mark.parametrize("lab", CHAR)
def test_function_after_extraction(lab):
    d = json.loads((BUILD / "char" / lab / "func.json").read_text())
    for corner, c in d["corners"].items():
        wrong = [x for x in c["checks"] if (x["volts"] > c["vdd"] / 2) != bool(x["expect"])]
        assert c["logic_ok"] and not wrong, f"{corner}: {wrong[:4]}"
        assert not swing_misses(lab, c), f"{corner}: {swing_misses(lab, c)}"


@pytest.mark.parametrize("lab", [l for l in CHAR if spec(l).get("kind") == "passgate"] or ["inv_x1"])
def test_swing_check_catches_a_weak_output(lab):
    """A copy of the slow-corner result with one output's worst high pulled 15 % of VDD below its
    promise (or below 90 % for rail outputs) must be caught."""
    c = json.loads((BUILD / "char" / lab / "func.json").read_text())["corners"]["slow"]
    o = sorted(c["worst"])[0]
    c["worst"][o]["high"] = (swing_floor(lab, o) - 0.15) * c["vdd"]
    assert swing_misses(lab, c)


@pytest.mark.parametrize("lab", [l for l in CHAR if "delay_arc" in spec(l)])
def test_one_arc_matches_its_table(lab, work):
    p = py("char.py", "verify", lab, "typ", ROOT / "lib/swarl_typ.lib", work / "verify")
    assert p.returncode == 0, p.stdout + p.stderr


def test_halved_delay_is_caught(work):
    lib = (ROOT / "lib/swarl_typ.lib").read_text()
    lab = CHAR[0]
    name = f"swarl_{lab}"
    start = lib.index(f"cell ({name})")
    i = lib.index("cell_rise", start)
    j = lib.index("values", i)
    k = lib.index(");", j)
    halved = re.sub(r"[-0-9.e]+", lambda m: f"{float(m.group(0)) / 2:.6g}", lib[j + 6:k])
    bad = work / "halved.lib"
    bad.write_text(lib[:j + 6] + halved + lib[k:])
    p = py("char.py", "verify", lab, "typ", bad, work / "verify")
    assert p.returncode == 1 and "OFF BY MORE THAN 10 %" in p.stdout, p.stdout


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_liberty_cleanly(corner, work):
    tcl = work / "read.tcl"
    tcl.write_text(f"read_liberty {ROOT / f'lib/swarl_{corner}.lib'}\nputs \"cells: [llength [get_lib_cells */*]]\"\n")
    p = run(["sta", "-no_init", "-exit", tcl])
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "cells:" in out
    assert not re.search(r"warning|error", out, re.I), out


def test_lef_matches_gds():
    gds = [BUILD / "gds" / f"{l}.gds" for l in LABS]
    p = py("lefcheck.py", ROOT / "lib/swarl.lef", *gds)
    assert p.returncode == 0, p.stdout


def test_lef_check_catches_a_moved_pin(work):
    lef = (ROOT / "lib/swarl.lef").read_text()
    i = lef.index("PIN A")
    m = re.compile(r"RECT ([-0-9.]+) ").search(lef, i)
    moved = lef[:m.start(1)] + f"{float(m.group(1)) + 0.05:.3f}" + lef[m.end(1):]
    bad = work / "moved.lef"
    bad.write_text(moved)
    p = py("lefcheck.py", bad, *[BUILD / "gds" / f"{l}.gds" for l in LABS])
    assert p.returncode == 1 and "pin A" in p.stdout


def test_committed_views_equal_regenerated():
    """`make test` rewrote the LEF, the Verilog, the reports and the block netlist from the cells and
    simulations; they must equal what is committed. (The Liberty is rewritten only by `make`: the
    next two tests check it against fresh simulations.)"""
    # reports/char.md holds wall times and reports/ci_time.md a measurement: neither can repeat exactly
    paths = ["lib/swarl.lef", "lib/swarl.v", "lib/swarl.cdl", "reports/area.md", "reports/swing.md", "reports/compare.md", "block/swarl_block.v"]
    p = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.strip() == "", "regenerated views differ from the committed ones:\n" + p.stdout


SPOT_EVERY_CORNER = re.search(r"^SPOT_EVERY_CORNER\s*:=\s*(.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
SPOT_NOT_IN_TEST = re.search(r"^SPOT_NOT_IN_TEST\s*:=\s*(.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()


def spot_labs(corner):
    """The cells `make spot` simulates at a corner: every one at typ but SPOT_NOT_IN_TEST (each a row of
    the list: targets.toml spot-every-cell), SPOT_EVERY_CORNER (Makefile) at slow and fast."""
    if corner == "typ":
        return [l for l in CHAR if l not in SPOT_NOT_IN_TEST]
    return [l for l in CHAR if l in SPOT_EVERY_CORNER]


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_repeats_the_spot_runs(corner):
    """The cells' arcs re-simulated at two points of each table (`make spot`: every cell at typ, three at
    slow and fast), their leakage and pin capacitances: the committed Liberty must hold the same figures
    (libspot.TOL)."""
    labs = spot_labs(corner)
    assert len(labs) >= (len(CHAR) - len(SPOT_NOT_IN_TEST) if corner == "typ" else 3)
    p = py("libspot.py", corner, ROOT / f"lib/swarl_{corner}.lib", *labs)
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.count(": ok") == len(labs), p.stdout


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_made_from_the_cells_as_they_are(corner):
    """Every characterized cell of each corner's Liberty states the layout, schematic and model it was made
    from (sha256), and they are the files of this build: a Liberty left behind by a changed cell fails at
    every corner, simulated or not."""
    from liberty import stamp_problems
    text = (ROOT / f"lib/swarl_{corner}.lib").read_text()
    assert text.count("/* made from: ") == len(CHAR)
    assert stamp_problems(text, CHAR) == []


@pytest.mark.parametrize("damage", ["layout", "schematic", "stamp-removed"])
def test_stale_liberty_is_found(damage, tmp_path):
    """One step past: the build as it is with one cell's layout (one byte of its .geo) or schematic changed,
    or the Liberty with one cell's stamp removed: stamp_problems names that cell and no other."""
    from liberty import stamp_problems
    lab = next(l for l in CHAR if "xor2" in l)
    text = (ROOT / "lib/swarl_slow.lib").read_text()
    root = tmp_path / "root"
    for f in [f"build/geo/{l}.geo" for l in CHAR] + ["build/geo/tap.geo"] + \
             [f"labs/{l}/{n}" for l in CHAR for n in ("cell.cdl", "cell.v")]:
        (root / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, root / f)
    assert stamp_problems(text, CHAR, root) == []
    if damage == "layout":
        g = root / f"build/geo/{lab}.geo"
        g.write_text(g.read_text() + "\n")
    elif damage == "schematic":
        c = root / f"labs/{lab}/cell.cdl"
        c.write_text(c.read_text().replace("\n", "\n* changed\n", 1))
    else:
        text = re.sub(rf"(cell \(swarl_{lab}\) \{{\n)\s*/\* made from: .*? \*/\n", r"\1", text)
    got = stamp_problems(text, CHAR, root)
    assert len(got) == 1 and got[0].startswith(f"swarl_{lab}:"), got


def _damaged(text, name, key, fn):
    """The Liberty text with every number of the first `key` group or attribute of cell `name` passed through fn."""
    start = text.index(f"cell ({name})")
    i = text.index(key, start)
    if key.endswith(":"):  # an attribute: value up to ';'
        j, k = i + len(key), text.index(";", i)
    else:
        j = text.index("values", i) + 6
        k = text.index(");", j)
    return text[:j] + re.sub(r"-?[0-9.]+(e-?[0-9]+)?", lambda m: f"{fn(float(m.group(0))):.6g}", text[j:k]) + text[k:]


@pytest.mark.parametrize("key,fn,what", [
    ("cell_rise", lambda v: v * 1.03, "cell_rise"),
    ("fall_transition", lambda v: v * 0.97, "fall_transition"),
    ("rise_power", lambda v: v + 0.002, "rise_power"),           # 2 fJ more internal energy
    ("fall_power", lambda v: v - 0.002, "fall_power"),           # 2 fJ less
    ("value :", lambda v: v * 1.10, "leakage"),                  # the first leakage state 10 % up
    ("capacitance :", lambda v: v * 1.05, "capacitance"),        # the first pin's mean 5 % up
    ("rise_capacitance :", lambda v: v * 1.03, "rise_capacitance"),   # its rising edge's 3 % up
    ("fall_capacitance :", lambda v: v * 0.97, "fall_capacitance")])  # its falling edge's 3 % down
def test_spot_check_catches_a_damaged_liberty(key, fn, what):
    """Each figure damaged alone is caught, and only that figure: ` capacitance` (the mean) is not
    ` rise_capacitance`, so a damaged mean with intact edges, or one damaged edge, is told apart."""
    from libspot import compare
    lib = (ROOT / "lib/swarl_typ.lib").read_text()
    lab = next(l for l in CHAR if "xor2" in l)
    name = f"swarl_{lab}"
    assert compare(lab, "typ", lib_text=lib) == []
    bad = compare(lab, "typ", lib_text=_damaged(lib, name, key, fn))
    assert bad and all(f" {what}" in b for b in bad), bad


@pytest.mark.parametrize("corner", CORNERS)
def test_max_capacitance_from_own_tables(corner):
    """Every output's max_capacitance is the one liberty.max_capacitance finds in that output's own
    transition tables, and at it every table interpolates to within the library's max transition at
    every slew (as STA reads them) but those where it is over the limit at the smallest load already."""
    import libparse as L
    from liberty import max_capacitance
    lib = L.parse((ROOT / f"lib/swarl_{corner}.lib").read_text())
    limit = float(lib["attrs"]["default_max_transition"])
    seen = 0
    for name, cell in L.cells(lib).items():
        for pin in L.sub(cell, "pin"):
            tabs = [L.table(g) for tg in L.sub(pin, "timing") for k in ("rise_transition", "fall_transition")
                    for g in L.sub(tg, k)]
            if not tabs:
                continue
            seen += 1
            cmax = float(pin["attrs"]["max_capacitance"])
            assert cmax == pytest.approx(max_capacitance([t[2] for t in tabs], tabs[0][1], limit), abs=1e-6), (name, pin["name"])
            worst = max((L.interp(t, s, cmax) for t in tabs for i, s in enumerate(t[0]) if t[2][i][0] <= limit), default=0)
            assert worst <= limit * (1 + 1e-6), f"{name}/{pin['name']}: {worst} ns at {cmax} pF"
    assert seen > 0


def test_tap_and_fill_keep_the_rails_apart(work):
    import klayout.db as db
    cells = [BUILD / "gds" / f"{l}.gds" for l in LABS if l == "tap" or l.startswith("fill")]
    p = py("railcheck.py", *cells)
    assert p.returncode == 0 and p.stdout.count("VDD and VSS apart") == len(cells), p.stdout
    ly = db.Layout()
    ly.read(str(cells[0]))
    ly.top_cell().shapes(ly.layer(8, 0)).insert(db.Box(300, 0, 460, 2940))  # a strap rail to rail
    ly.write(str(work / "short.gds"))
    p = py("railcheck.py", work / "short.gds")
    assert p.returncode == 1 and "SHORTED" in p.stdout


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_dont_use_follows_check_spec(corner):
    """Each logic cell whose check.spec gives `dont_use: REASON` is marked dont_use in the corner's Liberty
    with the reason beside it, and keeps its tables; no other logic cell is marked."""
    import sys
    sys.path.insert(0, str(ROOT / "block"))
    from cells import liberty_dont_use
    text = (ROOT / f"lib/swarl_{corner}.lib").read_text()
    marked = liberty_dont_use(text)
    for lab in LOGIC:
        cell = f"swarl_{lab}"
        why = spec(lab).get("dont_use")
        body = re.search(r"^  cell \(" + cell + r"\) \{\n(.*?)^  \}\n", text, re.M | re.S)
        assert body, f"{cell} not in lib/swarl_{corner}.lib"
        if why:
            assert cell in marked and f"/* dont_use: {why} */" in body.group(1), cell
            assert "timing ()" in body.group(1), f"{cell}: dont_use but its tables are gone"
        else:
            assert cell not in marked, f"{cell} marked dont_use without a reason in its check.spec"


def test_dont_use_reader_finds_one_marked_cell():
    """block/cells.py liberty_dont_use on a copy with one more cell marked (and one without): exactly it."""
    import sys
    sys.path.insert(0, str(ROOT / "block"))
    from cells import liberty_dont_use
    text = (ROOT / "lib/swarl_typ.lib").read_text()
    before = liberty_dont_use(text)
    assert "swarl_nand2_x1" not in before
    m = re.search(r"^  cell \(swarl_nand2_x1\) \{\n", text, re.M)
    assert liberty_dont_use(text[:m.end()] + "    dont_use : true;\n" + text[m.end():]) == before | {"swarl_nand2_x1"}
    assert liberty_dont_use(text[:m.end()] + "    dont_use : false;\n" + text[m.end():]) == before
