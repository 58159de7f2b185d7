"""Metal2 inside a cell (a stick's 'metal2' line): the kit's DRC and LVS accept what the engine
draws, the LEF carries the cell's Metal2 as OBS and lefcheck notices when it does not, and pin
access loses exactly the Metal2 tracks that the cell's own Metal2 blocks. The stick is the test case
tests/cases/stick/good_metal2_xor3.stick (the XOR3 lab's stick with a 'metal2' line)."""
import re

from conftest import ROOT, TECH, ENGINE, geo, py, run
from drc import run_drc
from lvs import run_lvs

CASE = ROOT / "tests/cases/stick/good_metal2_xor3.stick"
TOP = "t_metal2_xor3"


def build(work):
    g = work / "m2.geo"
    p = run([ENGINE, "--tech", TECH, CASE, "-o", g])
    assert p.returncode == 0, p.stderr
    assert any(l.startswith("rect 19 0 ") for l in g.read_text().splitlines()), "the case no longer uses Via1"
    return g


def test_metal2_cell_passes_kit_drc_and_lvs(work):
    g = build(work)
    strips = work / "strips.gds"
    assert py("assemble.py", "strips", strips, g, "--tap", geo("tap"), "--top", "swarl_strips").returncode == 0
    r = run_drc(str(strips), "swarl_strips", str(work / "drc"))
    assert r["clean"], r["violations"]
    flat = work / "flat.gds"
    assert py("assemble.py", "flat", flat, g, "--tap", geo("tap")).returncode == 0
    # the XOR3 lab's hand-written schematic, its subcircuit renamed to the test cell's name
    cdl = work / "m2.cdl"
    cdl.write_text((ROOT / "labs/xor3_x1/cell.cdl").read_text().replace("swarl_xor3_x1", TOP))
    r = run_lvs(str(flat), str(cdl), TOP, str(work / "lvs"))
    assert r["match"] and r["pin_binding_ok"], r["problems"]


def test_lef_carries_cell_metal2_as_obs(work):
    g = build(work)
    gds, lef = work / "m2.gds", work / "m2.lef"
    assert py("geo2gds.py", gds, g).returncode == 0
    assert py("lef.py", lef, g).returncode == 0
    text = lef.read_text()
    obs = text[text.index("  OBS"):]
    assert "    LAYER Metal2 ;" in obs
    p = py("lefcheck.py", lef, gds)
    assert p.returncode == 0, p.stdout
    # damaged: the Metal2 obstruction left out of the LEF
    cut = re.sub(r"    LAYER Metal2 ;\n(      RECT [^\n]*\n)+", "", text)
    bad = work / "bad.lef"
    bad.write_text(cut)
    p = py("lefcheck.py", bad, gds)
    assert p.returncode == 1 and "OBS Metal2 differs" in p.stdout, p.stdout


def test_pin_access_loses_tracks_blocked_by_cell_metal2(work):
    """Pin A: a Metal1 bar at y = 1.0 over the tracks at x = 0.48, 0.96 and 1.44. Another net's
    Metal2 strap on the track at 0.96 from above to below the bar takes that track; a strap only
    above the bar leaves the way down to the cell's bottom edge free, so the track still counts."""
    head = "cell m2pins 1920 2940\npin input A\nrect 8 0 300 920 1620 1080 A\n"
    cases = {"": "[0.48, 0.96, 1.44]",
             "rect 10 0 860 500 1060 2400 B\n": "[0.48, 1.44]",
             "rect 10 0 860 1800 1060 2400 B\n": "[0.48, 0.96, 1.44]"}
    for strap, want in cases.items():
        g = work / "pins.geo"
        g.write_text(head + strap)
        p = py("pinaccess.py", g, "--min", "1")
        assert p.returncode == 0 and f"x = {want} um" in p.stdout, (strap, p.stdout)


def test_metal2_cell_in_abutment_array(work):
    """The cell with Metal2 beside other cells (both sides, mirrored rows, taps, fill): the kit's
    DRC is clean and the array matches its schematic."""
    g = build(work)
    cdl = work / "m2.cdl"
    cdl.write_text((ROOT / "labs/xor3_x1/cell.cdl").read_text().replace("swarl_xor3_x1", TOP))
    others = ["xor2_x1", "inv_x1", "fatg_x1"]
    fills = [geo(f) for f in ("fill_x1", "fill_x2", "fill_x4", "fill_x8")]
    gds, acdl = work / "array.gds", work / "array.cdl"
    p = py("assemble.py", "array", gds, g, *[geo(o) for o in others], "--tap", geo("tap"), "--fill", *fills,
           "--top", "m2_array", "--cdl", acdl, "--lib-cdl", cdl, *[ROOT / "labs" / o / "cell.cdl" for o in others])
    assert p.returncode == 0, p.stderr
    r = run_drc(str(gds), "m2_array", str(work / "drc"))
    assert r["clean"], r["violations"]
    r = run_lvs(str(gds), str(acdl), "m2_array", str(work / "lvs"))
    assert r["match"], r["problems"]


def test_grader_passes_a_student_cell_with_metal2(work):
    """A student's XOR3 that uses Metal2 (the test case built under the lab's cell name) passes the
    XOR3 lab's grader: DRC, LVS, area and the extracted delay (klayout-pex sees the Metal2)."""
    s = work / "x.stick"
    s.write_text(CASE.read_text().replace(TOP, "swarl_xor3_x1"))
    g = work / "x.geo"
    assert run([ENGINE, "--tech", TECH, s, "-o", g]).returncode == 0
    student = work / "student"
    student.mkdir()
    assert py("geo2gds.py", student / "xor3.gds", g).returncode == 0
    p = py("grade.py", "xor3_x1", student / "xor3.gds", "--json", work / "r.json")
    assert p.returncode == 0 and "PASS" in p.stdout, p.stdout + p.stderr
