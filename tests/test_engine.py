"""The engine from the outside: determinism, clear errors, the tech file's own validation."""
import filecmp

from conftest import ENGINE, ROOT, TECH, geo, py, run


def test_same_stick_same_gds(work):
    for i in (1, 2):
        assert run([ENGINE, "--tech", TECH, ROOT / "labs/xor2_x1/cell.stick", "-o", work / f"{i}.geo"]).returncode == 0
        assert py("geo2gds.py", work / f"{i}.gds", work / f"{i}.geo").returncode == 0
    assert filecmp.cmp(work / "1.gds", work / "2.gds", shallow=False)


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
    p = run([ENGINE, "--tech", TECH, s, "-o", work / "k.geo"])
    assert p.returncode == 1 and "cannot route cell knot: unroutable net(s):" in p.stderr, p.stderr


def test_geo_of_every_lab_exists():
    for lab in ("inv_x1", "xor2_x1", "tap"):
        assert geo(lab).exists()
