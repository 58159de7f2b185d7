"""The engine from the outside: determinism, clear errors, the tech file's own validation."""
import filecmp

from conftest import ENGINE, ROOT, TECH, geo, py, run


def test_same_stick_same_gds(work):
    """The stick routed again gives the very .geo and GDS that `make` made of it earlier in the run."""
    assert run([ENGINE, "--tech", TECH, ROOT / "labs/xor2_x1/cell.stick", "-o", work / "1.geo"]).returncode == 0
    assert py("geo2gds.py", work / "1.gds", work / "1.geo").returncode == 0
    assert filecmp.cmp(work / "1.geo", geo("xor2_x1"), shallow=False)
    assert filecmp.cmp(work / "1.gds", ROOT / "build/gds/xor2_x1.gds", shallow=False)


def test_bad_stick_is_a_clear_error(work):
    bad = ROOT / "tests/cases/stick/bad_gate_on_break.stick"
    p = run([ENGINE, "--tech", TECH, bad, "-o", work / "x.geo"])
    assert p.returncode == 1
    assert f"{bad}:5:10: error: a gate on a break" in p.stderr and "hint:" in p.stderr
    assert not (work / "x.geo").exists()


def test_missing_stick_is_a_clear_error(work):
    p = run([ENGINE, "--tech", TECH, work / "nope.stick", "-o", work / "x.geo"])
    assert p.returncode == 1 and "cannot open the stick file" in p.stderr


def test_tech_that_breaks_a_rule_is_refused(work):
    bad = work / "bad.tech"
    bad.write_text(TECH.read_text().replace("row.lvl_n2  760", "row.lvl_n2  700"))
    p = run([ENGINE, "--tech", bad, "--check-tech"])
    assert p.returncode == 1 and "lvl_n2" in p.stderr


def test_unroutable_cell_names_its_nets(work):
    """Too many crossings for one Metal1 layer: the engine says which nets failed."""
    s = work / "knot.stick"
    s.write_text("cell knot\ninput A B C D\noutput Y\n"
                 "p: Y A VDD B Y C VDD D Y A Y B Y\n"
                 "n: Y D VSS C Y B VSS A Y D Y C Y\n")
    # 20 router rounds (of the default 150): the message is the same, the knot fails sooner
    p = run([ENGINE, "--tech", TECH, s, "-o", work / "k.geo", "--rounds", "20"])
    assert p.returncode == 1 and "cannot route cell knot: unroutable net(s):" in p.stderr, p.stderr


def test_geo_of_every_lab_exists():
    for lab in ("inv_x1", "xor2_x1", "tap"):
        assert geo(lab).exists()


def test_every_pin_reachable_from_metal2():
    """Every signal pin has Via1 landings on two Metal2 tracks (issue 3; flow/pinaccess.py says how it is counted)."""
    from conftest import LABS
    geos = [geo(l) for l in LABS]
    p = py("pinaccess.py", *geos, "--min", "2")
    assert p.returncode == 0, p.stdout


def test_pin_access_check_can_fail(work):
    """A pin whose Metal1 is boxed in by another net: pinaccess.py must say TOO FEW."""
    g = work / "boxed.geo"
    g.write_text("cell boxed 1440 2940\npin input A\n"
                 "rect 8 0 400 1000 560 1300 A\n"          # a small pad of A at x = 0.48
                 "rect 8 0 100 700 1340 900 B\n"           # B above and below it, 0.1 um away
                 "rect 8 0 100 1400 1340 1600 B\n")
    p = py("pinaccess.py", g, "--min", "1")
    assert p.returncode == 1 and "TOO FEW" in p.stdout
    # a pin with exactly one track passes --min 1 and fails --min 2
    g1 = work / "one.geo"
    g1.write_text("cell one 1440 2940\npin input A\n"
                  "rect 8 0 400 1000 560 1300 A\n"          # a pad of A at x = 0.48
                  "rect 8 0 780 700 1340 1600 B\n")         # B over the track at x = 0.96
    assert py("pinaccess.py", g1, "--min", "1").returncode == 0
    p = py("pinaccess.py", g1, "--min", "2")
    assert p.returncode == 1 and "A: 1 Metal2 track(s)" in p.stdout and "TOO FEW" in p.stdout
