"""Issue 2/3 sign-off: the kit's DRC (main + extra rules, --no_density) and LVS on every cell,
standing between taps and in a mirrored-row abutment array; and proof that both checks can fail."""
import re

import pytest
from conftest import BUILD, LABS, LOGIC, ROOT, cell_name, geo, py
from drc import run_drc
from lvs import run_lvs

TAP = geo("tap")
FILLS = [geo(l) for l in LABS if l.startswith("fill")]


def describe(result):
    return "; ".join(f"{v['rule']} x{v['count']} at {v['where'][:2]}" for v in result.get("violations", []))


def test_drc_cells_between_taps(work):
    gds = work / "strips.gds"
    cells = [geo(l) for l in LABS if l != "tap"]
    assert py("assemble.py", "strips", gds, *cells, "--tap", TAP, "--top", "swarl_strips").returncode == 0
    r = run_drc(str(gds), "swarl_strips", str(work / "drc"))
    assert r["clean"], describe(r)


def test_drc_lvs_abutment_array(work):
    gds = work / "array.gds"
    cells = [geo(l) for l in LABS if l != "tap" and not l.startswith("fill")]
    cdl = work / "array.cdl"
    p = py("assemble.py", "array", gds, *cells, "--tap", TAP, "--fill", *FILLS, "--top", "swarl_array",
           "--cdl", cdl, "--lib-cdl", *[ROOT / "labs" / l / "cell.cdl" for l in LOGIC])
    assert p.returncode == 0, p.stderr
    r = run_drc(str(gds), "swarl_array", str(work / "drc"))
    assert r["clean"], describe(r)
    r = run_lvs(str(gds), str(cdl), "swarl_array", str(work / "lvs"))
    assert r["match"], r["problems"]


@pytest.mark.parametrize("lab", LOGIC)
def test_lvs_cell(lab, work):
    cdl = ROOT / "labs" / lab / "cell.cdl"
    top = cell_name(lab)
    gds = work / f"{lab}.gds"
    # the tapless cell between two taps, flattened (its bulks reach the rails through the taps)
    assert py("assemble.py", "flat", gds, geo(lab), "--tap", TAP).returncode == 0
    r = run_lvs(str(gds), str(cdl), top, str(work / "lvs"))
    assert r["match"] and r["pin_binding_ok"], r["problems"]


def damaged_geo(lab, work, drop):
    """A copy of the cell's .geo without the rectangles for which drop(fields) is true."""
    lines = geo(lab).read_text().splitlines()
    out = [l for l in lines if not (l.startswith("rect ") and drop(l.split()))]
    assert len(out) < len(lines), "the damage found nothing to remove"
    p = work / f"{lab}_damaged.geo"
    p.write_text("\n".join(out) + "\n")
    return p


def test_drc_catches_metal1_spacing(work):
    """Widen one Metal1 shape of the XOR2 towards its neighbour: M1.b must fire."""
    import klayout.db as db

    gds = work / "xor2.gds"
    assert py("assemble.py", "strips", gds, geo("xor2_x1"), "--tap", TAP, "--top", "swarl_damaged").returncode == 0
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name("xor2_x1"))
    m1 = ly.layer(8, 0)
    region = db.Region(cell.shapes(m1))
    pairs = region.space_check(300, False, db.Metrics.Projection)  # Metal1 edges 0.18..0.30 apart
    box = None
    for ep in pairs.each():
        a, b = ep.first, ep.second
        if a.dx() == 0 and b.dx() == 0:  # two vertical edges: fill the gap in x but 0.10 um
            lo, hi = sorted([a.p1.y, a.p2.y])
            step = (b.p1.x - a.p1.x)
            grow = (abs(step) - 100) if step > 0 else -(abs(step) - 100)
            box = db.Box(min(a.p1.x, a.p1.x + grow), lo, max(a.p1.x, a.p1.x + grow), hi)
        elif a.dy() == 0 and b.dy() == 0:
            lo, hi = sorted([a.p1.x, a.p2.x])
            step = (b.p1.y - a.p1.y)
            grow = (abs(step) - 100) if step > 0 else -(abs(step) - 100)
            box = db.Box(lo, min(a.p1.y, a.p1.y + grow), hi, max(a.p1.y, a.p1.y + grow))
        if box is not None and box.width() > 0 and box.height() > 0:
            break
    assert box is not None
    cell.shapes(m1).insert(box)
    ly.write(str(gds))
    r = run_drc(str(gds), "swarl_damaged", str(work / "drc"))
    assert not r["clean"]
    assert "M1.b" in {v["rule"] for v in r["violations"]}, describe(r)


def test_lvs_catches_missing_contact(work):
    """Remove the only contact of the XOR2's inner node n1 to its gate: LVS must fail and name n1."""
    g = damaged_geo("xor2_x1", work, lambda f: f[1:3] == ["6", "0"] and f[7] == "n1" and 1000 < int(f[4]) < 1800)
    gds = work / "xor2.gds"
    assert py("assemble.py", "flat", gds, g, "--tap", TAP).returncode == 0
    r = run_lvs(str(gds), str(ROOT / "labs/xor2_x1/cell.cdl"), cell_name("xor2_x1"), str(work / "lvs"))
    assert not r["match"]
    assert any(re.search(r"\bN1\b", p, re.I) for p in r["problems"]), r["problems"]


@pytest.mark.parametrize("tool", ["drc", "lvs", "kit"])
def test_wrong_kit_name_is_one_line(tool, work):
    """Swarl is built for one kit: any other name (the made-up `nokit`) stops with one line naming it."""
    gds = BUILD / "gds" / "inv_x1.gds"
    args = {"drc": ["drc.py", "--gds", gds, "--top", "swarl_inv_x1", "--run-dir", work, "--kit", "nokit"],
            "lvs": ["lvs.py", "--gds", gds, "--cdl", ROOT / "labs/inv_x1/cell.cdl", "--top", "swarl_inv_x1",
                    "--run-dir", work, "--kit", "nokit"],
            "kit": ["kit.py", "nokit"]}[tool]
    p = py(*args)
    out = (p.stdout + p.stderr).strip().splitlines()
    assert p.returncode == 2 and len(out) == 1 and "nokit" in out[0] and "Traceback" not in out[0], out
    assert not list(work.glob("*.ly*db")), "the deck ran for a kit it refused"
