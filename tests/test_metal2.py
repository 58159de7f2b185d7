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
