"""Issue 2/3 sign-off: the kit's DRC (main + extra rules, --no_density) and LVS on every cell,
standing between taps and in a mirrored-row abutment array; and proof that both checks can fail.
Issue 11: the hand-written schematics carry body pins (VPB: PMOS bulks, NWell; VNB: NMOS bulks,
substrate); flat checks of a cell compare its tied view (VPB, VNB on VDD, VSS), the deck's deep
(hierarchical) mode the schematic as written, each cell standing alone between taps."""
import re
import shutil

import pytest
from conftest import BUILD, LABS, LOGIC, ROOT, cell_name, geo, py
from drc import run_drc
from lvs import BODY, run_lvs, tied_cdl
from lvs_deep import check as deep_check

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


# The flat LVS of every logic cell between two taps (tied view, pins bound) is the grader's LVS of
# its reference: tests/test_grader.py::test_reference_passes.


def test_schematics_have_body_pins_and_tied_views(work):
    """Every logic cell's schematic has the body pins VPB and VNB as ports, every PMOS bulk on VPB and
    every NMOS bulk on VNB (no bulk on a rail); its tied view has the ports but VPB, VNB, and the
    same devices with the bulks on VDD and VSS."""
    for lab in LOGIC:
        cdl, top = ROOT / "labs" / lab / "cell.cdl", cell_name(lab)
        text = cdl.read_text()
        ports = re.search(rf"^\.SUBCKT {top} (.*)$", text, re.M).group(1).split()
        assert ports[-2:] == ["VPB", "VNB"], (lab, ports)
        devs = [l.split() for l in text.splitlines() if l[:1] in "Mm"]
        assert devs and all(d[4] == ("VPB" if d[5] == "sg13_lv_pmos" else "VNB") for d in devs), lab
        tied = tied_cdl(cdl, top, work / f"{lab}.tied.cdl").read_text()
        tports = re.search(rf"^\.SUBCKT {top} (.*)$", tied, re.M).group(1).split()
        assert tports == [p for p in ports if p not in BODY], (lab, tports)
        tdevs = [l.split() for l in tied.splitlines() if l[:1] in "Mm"]
        assert [d[:4] + d[5:] for d in tdevs] == [d[:4] + d[5:] for d in devs], lab
        assert all(d[4] == ("VDD" if d[5] == "sg13_lv_pmos" else "VSS") for d in tdevs), lab
        assert not re.search(r"\bVPB\b|\bVNB\b", "\n".join(l for l in tied.splitlines() if l[:1] != "*")), lab


def test_deep_lvs_cells_between_taps(work):
    """The kit's deck in deep mode, every cell standing alone between two taps (one run for all,
    flow/lvs_deep.py): each cell a circuit of its own whose NWell and substrate are pins, against
    the schematic with its body pins; every circuit matches and every pin label binds."""
    r = deep_check(LOGIC, work)
    bad = {lab: c["problems"] for lab, c in r["cells"].items() if not c["match"]}
    assert r["match"] and not bad and not r["top_problems"], (bad, r["top_problems"])
    assert r["lvs"]["mode"] == "deep" and not r["lvs"]["tied"]
    logs = [p.read_text() for p in (work / "lvs").glob("*.log")]
    assert any("deep  mode is enabled" in t for t in logs), "the deck's log does not say deep mode"


def damaged_cdl(lab, work, change):
    """A copy of the lab's schematic with change(device words) applied to its MOS lines; change
    returns the new words, or None to drop the device, or the words unchanged."""
    out, changed = [], 0
    for line in (ROOT / "labs" / lab / "cell.cdl").read_text().splitlines():
        if line[:1] in "Mm":
            w = change(line.split())
            changed += w != line.split()
            if w is None:
                continue
            line = " ".join(w)
        out.append(line)
    assert changed, "the damage changed nothing"
    p = work / f"{lab}_damaged.cdl"
    p.write_text("\n".join(out) + "\n")
    return p


def test_deep_lvs_catches_damaged_schematics(work):
    """One deep run, three damaged schematics and two sound ones: inv_x1 with VPB and VNB swapped
    on its devices, xor2_x1 with one PMOS bulk on VDD instead of VPB (which flat mode cannot see:
    its tied view is the sound one), ha_x1 missing a device. Exactly the three fail, each named."""
    swap = {"VPB": "VNB", "VNB": "VPB"}
    first = []

    def one_pmos_on_vdd(w):
        if w[5] == "sg13_lv_pmos" and not first:
            first.append(w[0])
            return w[:4] + ["VDD"] + w[5:]
        return w

    dropped = []

    def drop_one_nmos(w):
        if w[5] == "sg13_lv_nmos" and not dropped:
            dropped.append(w[0])
            return None
        return w

    cdls = {"inv_x1": damaged_cdl("inv_x1", work, lambda w: w[:4] + [swap[w[4]]] + w[5:]),
            "xor2_x1": damaged_cdl("xor2_x1", work, one_pmos_on_vdd),
            "ha_x1": damaged_cdl("ha_x1", work, drop_one_nmos)}
    r = deep_check(["inv_x1", "xor2_x1", "ha_x1", "buf_x1", "mfa_x1"], work / "deep", cdls)
    assert not r["match"]
    failing = sorted(lab for lab, c in r["cells"].items() if not c["match"])
    assert failing == ["ha_x1", "inv_x1", "xor2_x1"], r["cells"]
    assert any(f"swarl_ha_x1]" in p and "has no schematic partner" in p for p in r["cells"]["ha_x1"]["problems"])
    # flat mode compares the tied view, in which the PMOS bulk on VDD is what VPB becomes anyway
    gds = work / "xor2_flat.gds"
    assert py("assemble.py", "flat", gds, geo("xor2_x1"), "--tap", TAP).returncode == 0
    flat = run_lvs(str(gds), str(cdls["xor2_x1"]), cell_name("xor2_x1"), str(work / "flat"))
    assert flat["tied"] and flat["match"] and flat["pin_binding_ok"], flat["problems"]


def test_deep_lvs_binds_pin_labels_inside_cells(work):
    """Pin labels A and Y of inv_x1 swapped in its layout: the deck pairs nets by topology and
    matches; flow/lvs.py's binding names the labels, in the cell's own circuit too."""
    d = work / "geo"
    d.mkdir()
    shutil.copy(TAP, d / "tap.geo")
    names = {"A": "Y", "Y": "A"}
    lines = []
    for line in geo("inv_x1").read_text().splitlines():
        w = line.split()
        if w[:3] == ["text", "8", "25"] and w[5] in names:
            line = " ".join(w[:5] + [names[w[5]]])
        lines.append(line)
    (d / "inv_x1.geo").write_text("\n".join(lines) + "\n")
    r = deep_check(["inv_x1"], work / "deep", geo_dir=d, tap=d / "tap.geo")
    assert r["lvs"]["match"] and not r["lvs"]["pin_binding_ok"]
    assert not r["cells"]["inv_x1"]["match"]
    assert "[swarl_inv_x1] pin label A sits on schematic net Y" in r["cells"]["inv_x1"]["problems"], r["cells"]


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
