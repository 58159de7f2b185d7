"""Issue 13: every LVS verdict fails one defect (or one 5 nm grid step) past a sound cell, and the
sound cell passes.

The kit's deck through flow/lvs.py in flat mode, as the grader (tests/test_grader.py::test_reference_passes) checks every
cell: the cell between two taps, flattened by flow/assemble.py flat, against the tied view of
labs/<lab>/cell.cdl. The copies are made from xor2_x1's .geo (the engine's geometry, from which
build/gds/xor2_x1.gds is written) and from its schematic; each is one LVS run, two at a time in one
module fixture (flow/lvs.py's command line, each writing its verdict as JSON; about 5 s each):

* as_built: the .geo read and written back unchanged (the damage path itself changes nothing);
* open: the output Y's Metal1 wire to the PMOS drain cut by a 50 nm band;
* short: a Metal1 bar across the narrowest gap between two signal nets;
* swap: the pin labels A and B exchanged (the deck pairs nets by topology; flow/lvs.py binds labels);
* missing: the leftmost NMOS removed from the layout (its channel and its outer diffusion cut away);
* width: one PMOS 5 nm narrower (Activ notched under its gate) and one NMOS 5 nm wider (Activ grown);
* params: a schematic copy with two devices' W and two devices' L moved by 5 nm, up and down.
(The layout's and the schematic's damages are two runs: with six devices off in one run the deck
pairs no device at all, and the problems no longer name the damaged ones.)
The kit deck sets no tolerance on MOS parameters (rule_decks/custom_reader.lvs creates a plain
DeviceClassMOS4Transistor; rule_decks/custom_devices.lvs sets tolerances only for inductors, 5 %, and
diodes, 1 %), so KLayout compares W and L exactly: one grid step is a mismatch.
"""
import json
import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from conftest import ROOT, cell_name, geo, py
from geo import read_geo

pytestmark = pytest.mark.xdist_group("lvs_cases")
LAB = "xor2_x1"
TOP = cell_name(LAB)
CDL = ROOT / "labs" / LAB / "cell.cdl"
TAP = geo("tap")
M1, M1PIN, ACT, POLY, LABEL = (8, 0), (8, 2), (1, 0), (5, 0), (8, 25)
STEP = 5  # nm, the grid
WIRE = 160  # nm, the Metal1 wire width of the cells
RAILS = {"VDD", "VSS"}


# ---------------------------------------------------------------- the .geo as data
def write_geo(g, path):
    lines = [f"cell {g['name']} {g['width']} {g['height']}", f"transistors {g['transistors']}"]
    lines += [f"pin {d} {n}" for d, n in g["pins"]]
    lines += ["rect " + " ".join(str(v) for v in r) for r in g["rects"]]
    lines += ["text " + " ".join(str(v) for v in t) for t in g["texts"]]
    path.write_text("\n".join(lines) + "\n")
    return path


def minus(r, box):
    """The rect r (layer, datatype, x0, y0, x1, y1, net) less the box (x0, y0, x1, y1): a list of rects."""
    l, d, x0, y0, x1, y1, net = r
    bx0, by0, bx1, by1 = box
    if bx0 >= x1 or bx1 <= x0 or by0 >= y1 or by1 <= y0:
        return [r]
    out = []
    if y0 < by0:
        out.append((l, d, x0, y0, x1, by0, net))
    if by1 < y1:
        out.append((l, d, x0, by1, x1, y1, net))
    cy0, cy1 = max(y0, by0), min(y1, by1)
    if x0 < bx0:
        out.append((l, d, x0, cy0, bx0, cy1, net))
    if bx1 < x1:
        out.append((l, d, bx1, cy0, x1, cy1, net))
    return out


def layer(g, ld):
    return [r for r in g["rects"] if r[:2] == ld]


def activ_rows(g):
    """(NMOS Activ rects, PMOS Activ rects): below and above the cell's middle."""
    mid = g["height"] / 2
    act = layer(g, ACT)
    return [r for r in act if r[5] <= mid], [r for r in act if r[3] >= mid]


def gates(g, a):
    """GatPoly rects crossing the Activ rect a from bottom to top (the transistors' gates), by x."""
    return sorted((p for p in layer(g, POLY) if p[3] <= a[3] and p[5] >= a[5] and p[2] > a[2] and p[4] < a[4]),
                  key=lambda p: p[2])


def where(a, p):
    """A device's position as flow/lvs.py prints it (um): the gate's centre in the flat layout, where the
    cell stands right of a tap."""
    x = read_geo(TAP)["width"] + (p[2] + p[4]) / 2
    return f"({x / 1000:.2f},{(a[3] + a[5]) / 2000:.2f})"


# ---------------------------------------------------------------- the damages
def open_y(g):
    """Cut the output Y's Metal1 (drawing and pin) where a single wire of Y crosses the space between the
    NMOS and the PMOS rows (a 50 nm band, away from Y's label): Y drives no gate, so every path between
    its NMOS and its PMOS drains crosses that space, and the cut wire is a bridge of the net."""
    nmos, pmos = activ_rows(g)
    lo, hi = max(r[5] for r in nmos), min(r[3] for r in pmos)
    label_y = next(t[3] for t in g["texts"] if t[:2] == LABEL and t[4] == "Y")
    ys = [r for r in g["rects"] if r[:2] in (M1, M1PIN) and r[6] == "Y"]

    def wires(y):  # x spans of Y's vertical Metal1 wires running across the band y-25..y+25
        inside = [r for r in ys if r[3] < y + 25 and r[5] > y - 25]
        if any(r[3] >= y - 25 or r[5] <= y + 25 for r in inside):
            return []  # a wire ends or turns in the band
        out = []
        for x0, x1 in sorted((r[2], r[4]) for r in inside):
            if out and x0 <= out[-1][1]:
                out[-1][1] = max(out[-1][1], x1)
            else:
                out.append([x0, x1])
        return out if all(x1 - x0 <= 2 * WIRE for x0, x1 in out) else []  # not along a horizontal wire
    y = min((y for y in range(lo + 25, hi - 25 + 1, STEP) if abs(y - label_y) >= 100 and wires(y)),
            key=lambda y: (len(wires(y)), y))
    assert len(wires(y)) == 1, f"every band between the rows crosses {len(wires(y))} wires of Y"
    band = (0, y - 25, g["width"], y + 25)
    rects = []
    for r in g["rects"]:
        rects += minus(r, band) if r in ys else [r]
    return {**g, "rects": rects}


def gap(a, b):
    """(gap, bar box) between two Metal1 rects facing each other across a gap with a common span of at
    least the wire width (160 nm), or None."""
    for lo, hi in ((0, 1), (1, 0)):  # lo: the axis of the common span, hi: the axis of the gap
        span0, span1 = max(a[2 + lo], b[2 + lo]), min(a[4 + lo], b[4 + lo])
        if span1 - span0 < WIRE:
            continue
        first, second = (a, b) if a[4 + hi] <= b[2 + hi] else (b, a)
        g0, g1 = first[4 + hi], second[2 + hi]
        if g1 <= g0:
            continue
        c = (span0 + span1) // 2 // STEP * STEP
        box = [0, 0, 0, 0]
        box[lo], box[lo + 2] = c - WIRE // 2, c + WIRE // 2
        box[hi], box[hi + 2] = g0 - STEP, g1 + STEP
        return g1 - g0, tuple(box)
    return None


def short_bar(g):
    """A 160 nm Metal1 bar across the narrowest gap between two signal nets (no rail), touching no
    third net."""
    m1 = [r for r in layer(g, M1) if r[6] not in RAILS and r[6] != "-"]
    found = []
    for i, a in enumerate(m1):
        for b in m1[i + 1:]:
            if a[6] != b[6] and (gb := gap(a, b)):
                found.append((gb[0], sorted([a[6], b[6]]), gb[1]))
    for _, nets, box in sorted(found):
        others = [r for r in layer(g, M1) if r[6] not in nets and minus(r, box) != [r]]
        if not others:
            return {**g, "rects": g["rects"] + [(*M1, *box, "-")]}, nets
    raise AssertionError("no Metal1 gap between two signal nets to bridge")


def swap_labels(g, a="A", b="B"):
    names = {a: b, b: a}
    texts = [t[:4] + (names.get(t[4], t[4]),) if t[:2] == LABEL else t for t in g["texts"]]
    assert texts != g["texts"]
    return {**g, "texts": texts}


def drop_left_nmos(g):
    """Remove the leftmost transistor of the first NMOS Activ: its channel and its outer diffusion are
    cut away (up to the gate's right edge); every net keeps its other connections."""
    nmos, _ = activ_rows(g)
    a = min(nmos, key=lambda r: r[2])
    p = gates(g, a)[0]
    box = (a[2], a[3], p[4], a[5])
    rects = []
    for r in g["rects"]:
        rects += minus(r, box) if r[:2] == ACT else [r]
    return {**g, "rects": rects}


def around(g, a, p):
    """The x span of a gate and the half of each diffusion beside it (to the next gate or the Activ's end)."""
    gs = gates(g, a)
    i = gs.index(p)
    x0 = (gs[i - 1][4] + p[2]) // 2 // STEP * STEP if i else a[2]
    x1 = (p[4] + gs[i + 1][2]) // 2 // STEP * STEP if i + 1 < len(gs) else a[4]
    return x0, x1


def widths_one_step(g):
    """The leftmost PMOS 5 nm narrower (its Activ notched at the top under the gate and half of each
    diffusion beside it), the rightmost NMOS 5 nm wider (its Activ grown so). W is the length of the
    gate's edges on source and drain: Activ grown under the gate alone would change L (area / W), not W.
    Returns the copy and both positions."""
    nmos, pmos = activ_rows(g)
    ap = min(pmos, key=lambda r: r[2])
    pp = gates(g, ap)[0]
    an = max(nmos, key=lambda r: r[4])
    pn = gates(g, an)[-1]
    x0, x1 = around(g, ap, pp)
    rects = []
    for r in g["rects"]:
        rects += minus(r, (x0, ap[5] - STEP, x1, ap[5])) if r[:2] == ACT else [r]
    x0, x1 = around(g, an, pn)
    rects.append((*ACT, x0, an[5], x1, an[5] + STEP, "-"))
    return {**g, "rects": rects}, {"narrower": where(ap, pp), "wider": where(an, pn)}


PARAMS = {  # schematic device: (parameter, direction) one 5 nm step from the drawn 820/640/130 nm
    "MP0": ("w", "+"), "MN0": ("w", "-"), "MP1": ("l", "+"), "MN1": ("l", "-")}


def params_cdl(path):
    """A copy of the schematic with PARAMS applied: each device's w= or l= moved by 5 nm."""
    out, done = [], {}
    for line in CDL.read_text().splitlines():
        w = line.split()
        if w and w[0] in PARAMS:
            key, sign = PARAMS[w[0]]
            m = re.search(rf"\b{key}=([0-9.]+)n\b", line)
            new = float(m.group(1)) + (STEP if sign == "+" else -STEP)
            line = line.replace(m.group(0), f"{key}={new:.2f}n")
            done[w[0]] = (float(m.group(1)) / 1000, new / 1000)
        out.append(line)
    assert sorted(done) == sorted(PARAMS), done
    path.write_text("\n".join(out) + "\n")
    return done


# ---------------------------------------------------------------- one LVS run per copy, two at a time
@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    work = tmp_path_factory.mktemp("lvs_cases")
    g = read_geo(geo(LAB))
    copies, info = {}, {}
    copies["as_built"] = (g, CDL)
    copies["open"] = (open_y(g), CDL)
    short, info["short"] = short_bar(g)
    copies["short"] = (short, CDL)
    copies["swap"] = (swap_labels(g), CDL)
    copies["missing"] = (drop_left_nmos(g), CDL)
    widths, info["width"] = widths_one_step(g)
    copies["width"] = (widths, CDL)
    info["params"] = params_cdl(work / "params.cdl")
    copies["params"] = (g, work / "params.cdl")

    def one(case):
        gd, cdl = copies[case]
        d = work / case
        d.mkdir()
        gds = d / f"{case}.gds"
        p = py("assemble.py", "flat", gds, write_geo(gd, d / f"{LAB}.geo"), "--tap", TAP)
        assert p.returncode == 0, p.stderr
        out = d / "lvs.json"
        p = py("lvs.py", "--gds", gds, "--cdl", cdl, "--top", TOP, "--run-dir", d / "lvs", "--json", out)
        assert p.returncode in (0, 1) and out.exists(), p.stdout[-2000:] + p.stderr[-2000:]
        return {**json.loads(out.read_text()), "exit": p.returncode, "text": p.stdout}

    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(copies, pool.map(one, copies)))
    return results, info


def problems(r):
    return "\n".join(r["problems"])


def test_as_built_copy_matches(verdicts):
    """The at-limit case: the sound cell through the same path as every damaged copy."""
    r = verdicts[0]["as_built"]
    assert r["exit"] == 0 and r["match"] and r["pin_binding_ok"] and r["tied"], r["problems"]


def test_metal1_cut_is_an_open_of_that_net(verdicts):
    r = verdicts[0]["open"]
    assert r["exit"] == 1 and not r["match"]
    assert re.search(r"^open: schematic net Y is split into 2 unconnected layout pieces", problems(r), re.M), \
        r["problems"]


def test_metal1_bar_is_a_short_of_both_nets(verdicts):
    r, nets = verdicts[0]["short"], verdicts[1]["short"]
    assert r["exit"] == 1 and not r["match"]
    joined = [p for p in r["problems"] if p.startswith("short: ")]
    assert any(p.upper().endswith(f"JOINS SCHEMATIC NETS {', '.join(nets).upper()}") for p in joined), r["problems"]


def test_swapped_pin_labels_fail(verdicts):
    """The deck pairs the nets by topology and matches; flow/lvs.py's pin binding names both labels."""
    r = verdicts[0]["swap"]
    assert r["exit"] == 1 and r["match"] and not r["pin_binding_ok"]
    text = problems(r)
    assert "pin label A sits on schematic net B" in text and "pin label B sits on schematic net A" in text, text


def test_transistor_removed_from_layout_is_named(verdicts):
    """One schematic device is left without a layout partner, and no layout device without a schematic one."""
    r = verdicts[0]["missing"]
    assert r["exit"] == 1 and not r["match"]
    alone = [p for p in r["problems"] if p.endswith(" has no layout partner")]
    assert len(alone) == 1 and re.match(r"schematic device MN\d+ \(sg13_lv_nmos\)", alone[0]), r["problems"]
    assert not [p for p in r["problems"] if "has no schematic partner" in p], r["problems"]


@pytest.mark.parametrize("side,layout_w,schematic_w", [("narrower", 0.815, 0.82), ("wider", 0.645, 0.64)],
                         ids=["narrower", "wider"])
def test_layout_width_one_step_off_is_named(verdicts, side, layout_w, schematic_w):
    """One grid step of Activ under one gate (5 nm of 820 or 640 nm): the deck sets no MOS tolerance."""
    r, at = verdicts[0]["width"], verdicts[1]["width"][side]
    assert r["exit"] == 1 and not r["match"]
    want = f"{at}: parameters W layout {layout_w:g} / schematic {schematic_w:g}, L layout 0.13 / schematic 0.13"
    assert any(p.endswith(want) for p in r["problems"]), (want, r["problems"])


@pytest.mark.parametrize("device", sorted(PARAMS))
def test_schematic_parameter_one_step_off_is_named(verdicts, device):
    r, (old, new) = verdicts[0]["params"], verdicts[1]["params"][device]
    assert r["exit"] == 1 and not r["match"]
    key = PARAMS[device][0].upper()
    named = [p for p in r["problems"] if p.startswith(f"device {device} ~ layout ")]
    assert len(named) == 1 and f"{key} layout {old:g} / schematic {new:g}" in named[0], r["problems"]
