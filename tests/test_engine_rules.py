"""The engine's own rules one step past their limits and at them (issue 13; register:
tests/thresholds/engine.toml).

* Tech::validate (src/tech.cpp), run as `swarl --tech T --check-tech`: each row rule TV-nn of the
  inventory gets a copy of tech/swarl7t.tech with one key moved one grid step (5 nm) past the rule;
  the engine must exit 1 and print exactly the expected rule messages (the rule's own, and only where
  no key can move without tripping a neighbour first, that neighbour's too). A rule with room left
  in the committed tech also gets the copy moved exactly onto its limit, which must be accepted.
  Rules with no room are at their limit in the committed tech (case `committed`).
* The grid rules: a key off the 5 nm grid by 1 nm is refused; the syntax rules: one line each.
* The latch-up rule (TV-52 LU.a, TV-53 LU.b): taps tap.pitch apart leave no Activ farther from a tie
  than the kit allows, moved by the pitch, the tap width and each kit value.
* The quick checks before a cell is written (quick_check in src/geom.cpp, called by src/main.cpp):
  what a stick can put exactly at the limit, built by the engine and measured here; GatPoly area one
  step past through a tech whose Gat.e is raised onto the drawn area (nothing else reads rule.Gat_e);
  and every quick check on a built cell's .geo through `swarl --quick-check`: the figure at the limit
  (or one shape moved onto it) passes, one edge or cut moved 5 nm on fails with exactly its lines.
* The stick rules: every tests/cases/stick/bad_*.stick through the engine, each its own error.
"""
import functools
import itertools
import math
import re

import pytest

from conftest import ENGINE, LABS, ROOT, TECH, geo, run

# Tech::validate's messages in the order of its need() calls (inventory §2b numbering).
MSG = {
    "TV-01": "row.height != tracks x track_pitch",
    "TV-02": "rail wider than M1.e width: M1.e would apply",
    "TV-03": "rail narrower than M1.a",
    "TV-04": "lvl_n1 too close to the VSS rail (M1.b)",
    "TV-05": "lvl_n2 - lvl_n1 < M1.a + M1.b",
    "TV-06": "gate contact Metal1 at lvl_g1 too close to lvl_n2 (M1.b)",
    "TV-07": "gate contact Metal1 at lvl_g2 too close to lvl_p1 (M1.b)",
    "TV-08": "pad_offset puts a gate pad closer than Gat.b to the next gate line",
    "TV-09": "GatPoly pads at g1 and g2 closer than Gat.b",
    "TV-10": "lvl_p2 - lvl_p1 < M1.a + M1.b",
    "TV-11": "lvl_p2 too close to the VDD rail (M1.b)",
    "TV-12": "Cont at lvl_n1 not enclosed by N Activ (Cnt.c)",
    "TV-13": "Cont at lvl_n2 not enclosed by N Activ (Cnt.c)",
    "TV-14": "Cont at lvl_p2 not enclosed by P Activ (Cnt.c)",
    "TV-15": "Cont at lvl_p1 not enclosed by P Activ (Cnt.c)",
    "TV-16": "gate Cont at lvl_g1 too close to N Activ (Cnt.e)",
    "TV-17": "gate Cont at lvl_g2 too close to P Activ (Cnt.e)",
    "TV-18": "GatPoly pad at g1 too close to N Activ (Gat.d)",
    "TV-19": "GatPoly pad at g2 too close to P Activ (Gat.d)",
    "TV-20": "N gate end caps of mirrored rows closer than Gat.b",
    "TV-21": "P gate end caps of mirrored rows closer than Gat.b",
    "TV-22": "NWell edge too close to N Activ (NW.d)",
    "TV-23": "NWell does not enclose P Activ (NW.c)",
    "TV-24": "NWell top does not enclose P Activ (NW.c)",
    "TV-25": "pSD does not enclose PFET gates (pSD.i)",
    "TV-26": "pSD top does not enclose PFET gates (pSD.i)",
    "TV-27": "pSD too close to NFET gates (pSD.j)",
    "TV-28": "half_pitch_contacted < Gat.a/2 + Cnt.f + Cnt.a/2",
    "TV-29": "uncontacted gate pitch < Gat.a + Gat.b",
    "TV-30": "uncontacted pitch leaves no room for a gate pad",
    "TV-31": "break_pitch < contact Activ + Act.b",
    "TV-32": "edge_margin: Activ of abutted cells closer than Act.b",
    "TV-33": "pSD does not enclose P Activ at the cell edge (pSD.c)",
    "TV-34": "a neighbour's pSD reaches the tap's NWell tie (pSD.d1)",
    "TV-35": "substrate-tie pSD of abutted taps closer than pSD.b",
    "TV-36": "substrate-tie pSD of taps facing across VSS closer than pSD.b",
    "TV-37": "substrate-tie pSD too close to a mirrored row's NFET gates (pSD.j)",
    "TV-38": "substrate-tie pSD too close to a mirrored row's N Activ (pSD.d)",
    "TV-39": "substrate-tie Activ cannot hold a Cont (Cnt.c)",
    "TV-40": "substrate-tie pSD smaller than pSD.k",
    "TV-41": "the tap's pSD band under VDD narrower than pSD.a",
    "TV-42": "NWell-tie Activ cannot hold a Cont (Cnt.c)",
    "TV-43": "NWell does not enclose the NWell tie (NW.e)",
    "TV-44": "Activ narrower than Act.a",
    "TV-45": "Metal2 straps on neighbouring tracks closer than M2.b",
    "TV-46": "Metal2 strap wider than the M2.e width: M2.e would apply",
    "TV-47": "Via1 landing narrower than M1.a",
    "TV-48": "Via1 half width is off the manufacturing grid",
    "TV-52": "tap.pitch/2 + tap.width beyond LU.a: P+ Activ farther than LU.a from an NWell tie",
    "TV-53": "tap.pitch/2 + tap.width beyond LU.b: N+ Activ farther than LU.b from a substrate tie",
}
GRID49 = ("rule.V1_c", "rule.V1_c1", "rule.M2_c", "rule.M2_c1")  # "<key> is off the grid"
GRID50 = ("row.lvl_n1", "row.lvl_n2", "row.lvl_g1", "row.lvl_g2", "row.lvl_p1", "row.lvl_p2",
          "row.nact_y0", "row.nact_y1", "row.pact_y0", "row.pact_y1", "row.site_width",
          "row.half_pitch_contacted", "row.half_pitch_uncontacted", "row.break_pitch",
          "row.edge_margin", "row.pad_offset")  # "<key> is off the manufacturing grid"


def msg(x):
    """A rule id, or a key of the grid rules, to the message Tech::validate prints."""
    if x in MSG:
        return MSG[x]
    return f"{x} is off the grid" if x in GRID49 else f"{x} is off the manufacturing grid"


# (case id, key, nm added to the committed value, what must be printed: empty = accepted).
# "-past" is one step past the rule; "-limit" sits exactly on it.  Where a key cannot move without
# tripping a neighbour rule first, the neighbour's message is expected too (and named in the register).
CASES = [
    ("committed", None, 0, ()),  # every rule with no room left is exactly at its limit here
    ("TV-01-past-above", "row.height", +5, ("TV-01",)),
    ("TV-01-past-below", "row.height", -5, ("TV-01", "TV-21")),  # the P end caps (TV-21) have no room either
    ("TV-02-past", "row.rail_width", +5, ("TV-02",)),
    ("TV-03-limit", "row.rail_width", -140, ()),
    ("TV-03-past", "row.rail_width", -145, ("TV-03",)),
    ("TV-04-limit", "row.lvl_n1", -10, ("TV-12",)),  # lowering n1 trips Cnt.c (TV-12) first
    ("TV-04-past", "row.lvl_n1", -15, ("TV-04", "TV-12")),
    ("TV-05-past", "row.lvl_n2", -5, ("TV-05",)),
    ("TV-06-past", "row.lvl_g1", -5, ("TV-06",)),
    ("TV-07-past", "row.lvl_p1", -5, ("TV-07",)),
    ("TV-08-past", "row.pad_offset", +5, ("TV-08",)),
    ("TV-09-past", "row.lvl_g1", +5, ("TV-09",)),
    ("TV-10-limit", "row.lvl_p1", +160, ()),
    ("TV-10-past", "row.lvl_p1", +165, ("TV-10",)),
    ("TV-11-limit", "row.lvl_p2", +10, ("TV-14",)),  # raising p2 trips Cnt.c (TV-14) first
    ("TV-11-past", "row.lvl_p2", +15, ("TV-11", "TV-14")),
    ("TV-12-past", "row.lvl_n1", -5, ("TV-12",)),
    ("TV-13-past", "row.nact_y1", -5, ("TV-13",)),
    ("TV-14-past", "row.lvl_p2", +5, ("TV-14",)),
    ("TV-15-limit", "row.pact_y0", +20, ()),
    ("TV-15-past", "row.pact_y0", +25, ("TV-15",)),
    ("TV-16-TV-18-limit", "row.nact_y1", +20, ()),  # Cnt.e and Gat.d at g1 are the same 220 nm here
    ("TV-16-TV-18-past", "row.nact_y1", +25, ("TV-16", "TV-18")),
    ("TV-17-past", "rule.Cnt_e", +5, ("TV-17",)),
    ("TV-19-past", "rule.Gat_d", +5, ("TV-19",)),
    ("TV-20-past", "row.nact_y0", -5, ("TV-20",)),
    ("TV-21-past", "row.pact_y1", +5, ("TV-21", "TV-26")),  # pSD.i over the P Activ has no room either
    ("TV-22-limit", "row.nwell_y0", -160, ()),
    ("TV-22-past", "row.nwell_y0", -165, ("TV-22",)),
    ("TV-23-limit", "row.nwell_y0", +160, ()),
    ("TV-23-past", "row.nwell_y0", +165, ("TV-23",)),
    ("TV-24-limit", "row.nwell_y1", -270, ()),
    ("TV-24-past", "row.nwell_y1", -275, ("TV-24",)),
    ("TV-25-past", "row.psd_y0", +5, ("TV-25",)),
    ("TV-26-past", "row.psd_y1", -5, ("TV-26", "TV-41")),  # the tap's pSD band (pSD.a) has no room either
    ("TV-27-limit", "row.psd_y0", -340, ()),
    ("TV-27-past", "row.psd_y0", -345, ("TV-27",)),
    ("TV-28-past", "rule.Cnt_f", +5, ("TV-28",)),
    ("TV-29-limit", "row.half_pitch_uncontacted", -45, ("TV-30",)),  # TV-30 is stricter while pad > Gat.a
    ("TV-29-past", "row.half_pitch_uncontacted", -50, ("TV-29", "TV-30")),
    ("TV-30-past", "row.half_pitch_uncontacted", -5, ("TV-30",)),
    ("TV-31-past", "row.break_pitch", -5, ("TV-31",)),
    ("TV-32-past", "row.edge_margin", -5, ("TV-32", "TV-33")),  # pSD.c at the edge has no room either
    ("TV-33-past", "row.psd_x_ext", -5, ("TV-33",)),
    ("TV-34-limit", "row.psd_x_ext", +135, ()),
    ("TV-34-past", "row.psd_x_ext", +140, ("TV-34",)),
    ("TV-35-limit", "tap.width", -10, ()),
    ("TV-35-past", "tap.width", -15, ("TV-35",)),
    ("TV-36-past", "tap.sub_psd_y0", -5, ("TV-36",)),
    ("TV-37-limit", "rule.pSD_j", +125, ()),
    ("TV-37-past", "rule.pSD_j", +130, ("TV-37",)),
    ("TV-38-limit", "rule.pSD_d", +245, ()),
    ("TV-38-past", "rule.pSD_d", +250, ("TV-38",)),
    ("TV-39-limit", "tap.sub_act_h", -80, ("TV-40",)),  # the tie's pSD area (TV-40) runs out first
    ("TV-39-past", "tap.sub_act_h", -85, ("TV-39", "TV-40")),
    # pSD.k is an area: 640 x (Activ + 60) moves by 3200 nm2 a step, so the limit is not on the grid;
    # -45 is the last grid point above it (2800 nm2 over), -50 one step past.  The kit's limit moved
    # onto the drawn area (281600 nm2) sits exactly on it, and one nm2 more is refused.
    ("TV-40-grid-limit", "tap.sub_act_h", -45, ()),
    ("TV-40-past", "tap.sub_act_h", -50, ("TV-40",)),
    ("TV-40-area-limit", "rule.pSD_k", +31600, ()),
    ("TV-40-area-past", "rule.pSD_k", +31601, ("TV-40",)),
    ("TV-41-past", "tap.band_y0", +5, ("TV-41",)),
    ("TV-42-limit", "tap.nw_act_h", -40, ()),
    ("TV-42-past", "tap.nw_act_h", -45, ("TV-42",)),
    ("TV-43-limit", "tap.band_y0", -670, ()),
    ("TV-43-past", "tap.band_y0", -675, ("TV-43",)),
    ("TV-44-limit", "rule.Act_a", +490, ()),  # the N Activ (640) is the narrower one
    ("TV-44-past", "rule.Act_a", +495, ("TV-44",)),
    ("TV-45-limit", "row.site_width", -70, ()),
    ("TV-45-past", "row.site_width", -75, ("TV-45",)),
    ("TV-46-limit", "rule.M2_e_w", -190, ()),
    ("TV-46-past", "rule.M2_e_w", -195, ("TV-46",)),
    ("TV-47-limit", "rule.V1_a", -50, ()),
    ("TV-47-past", "rule.V1_a", -55, ("TV-47", "TV-48")),  # 135: also an odd half width
    ("TV-47-past-even", "rule.V1_a", -60, ("TV-47",)),  # 130: the next size with its half on the grid
    ("TV-48-limit", "rule.V1_a", +10, ()),  # 200: the next Via1 size whose half width is on the grid
    ("TV-48-past-1nm", "rule.V1_a", +1, ("TV-48",)),
    ("TV-48-past-5nm", "rule.V1_a", +5, ("TV-48",)),
    # Latch-up: tap.pitch/2 + tap.width <= LU.a and LU.b (18000 + 960 vs 20000: 1040 nm of room; the pitch
    # counts half, so it has 2080).  The pitch or the tap width moves both; each kit value one alone.
    ("TV-52-TV-53-limit", "tap.pitch", +2080, ()),
    ("TV-52-TV-53-past", "tap.pitch", +2085, ("TV-52", "TV-53")),
    ("TV-52-TV-53-width-limit", "tap.width", +1040, ()),
    ("TV-52-TV-53-width-past", "tap.width", +1045, ("TV-52", "TV-53")),
    ("TV-52-limit", "rule.LU_a", -1040, ()),
    ("TV-52-past", "rule.LU_a", -1045, ("TV-52",)),
    ("TV-53-limit", "rule.LU_b", -1040, ()),
    ("TV-53-past", "rule.LU_b", -1045, ("TV-53",)),
    *[(f"TV-49-{k}", k, +1, (k,)) for k in GRID49],
    # Off the grid by 1 nm, on the side with room where there is one (else the neighbour's rule too).
    *[(f"TV-50-{k}", k, d, tuple(also) + (k,)) for k, d, also in (
        ("row.lvl_n1", -1, ["TV-12"]), ("row.lvl_n2", -1, ["TV-05"]), ("row.lvl_g1", -1, ["TV-06"]),
        ("row.lvl_g2", -1, ["TV-09"]), ("row.lvl_p1", +1, []), ("row.lvl_p2", -1, []),
        ("row.nact_y0", -1, ["TV-20"]), ("row.nact_y1", +1, []), ("row.pact_y0", +1, []),
        ("row.pact_y1", -1, ["TV-14"]), ("row.site_width", +1, []), ("row.half_pitch_contacted", +1, []),
        ("row.half_pitch_uncontacted", +1, []), ("row.break_pitch", +1, []), ("row.edge_margin", +1, []),
        ("row.pad_offset", -1, []))],
]

KEY_LINE = re.compile(r"^(\S+)(\s+)(\S+)(.*)$")


def moved(key, delta):
    """tech/swarl7t.tech with one key's value moved by delta (the key must be there once)."""
    out, hits = [], 0
    for line in TECH.read_text().splitlines():
        m = KEY_LINE.match(line)
        if key and m and m.group(1) == key:
            line = f"{key}{m.group(2)}{int(m.group(3)) + delta}{m.group(4)}"
            hits += 1
        out.append(line)
    assert hits == (1 if key else 0), f"{key} appears {hits} times in {TECH}"
    return "\n".join(out) + "\n"


def check_tech(path):
    p = run([ENGINE, "--tech", path, "--check-tech"])
    return p.returncode, p.stdout, p.stderr


@pytest.mark.parametrize("case,key,delta,expect", CASES, ids=[c[0] for c in CASES])
def test_tech_rule(work, case, key, delta, expect):
    t = work / "t.tech"
    t.write_text(moved(key, delta))
    rc, out, err = check_tech(t)
    if not expect:
        assert rc == 0 and "the row obeys every rule the engine checks" in out, err
        return
    lines = err.splitlines()
    assert rc == 1 and lines[0] == f"{t}: the row breaks the rules:", err
    assert sorted(l.strip() for l in lines[1:]) == sorted(msg(x) for x in expect), err


def test_every_rule_of_tech_cpp_has_a_case():
    """A rule added to Tech::validate without a case here fails this test (its message unknown)."""
    src = (ROOT / "src/tech.cpp").read_text()
    body = src[src.index("Tech::validate()"):src.index("Via1Sizes via1_sizes")]
    said = re.findall(r'need\([^;]*?,\s*"((?:[^"\\]|\\.)*)"\);', body, re.S)
    assert said and set(said) == set(MSG.values())
    loops = re.findall(r"for \(const char\* k : \{([^}]*)\}\)(.*?);\n", body, re.S)
    keys = [tuple(re.findall(r'"([^"]+)"', ks)) for ks, _ in loops]
    assert keys == [GRID49, GRID50]
    past = {x for c in CASES if "past" in c[0] or c[0].startswith(("TV-49", "TV-50")) for x in c[3]}
    assert set(MSG) | set(GRID49) | set(GRID50) <= past


LINE_OF_N1 = next(i for i, l in enumerate(TECH.read_text().splitlines(), 1) if l.startswith("row.lvl_n1 "))
SYNTAX = [  # (case, edit of the committed text, the one line printed; {t} is the file, {n} the last line)
    ("twice", lambda s: s + "row.lvl_n1 420\n", "{t}:{n}: key 'row.lvl_n1' given twice"),
    ("no-value", lambda s: re.sub(r"(?m)^row\.lvl_n1 .*$", "row.lvl_n1    # the value left out", s),
     "{t}:%d: key 'row.lvl_n1' has no value" % LINE_OF_N1),
    ("missing", lambda s: re.sub(r"(?m)^row\.lvl_n1 .*\n", "", s), "{t}: missing key 'row.lvl_n1'"),
    ("not-a-number", lambda s: re.sub(r"(?m)^row\.lvl_n1 +420", "row.lvl_n1  42O", s),
     "{t}: key 'row.lvl_n1' is not a number: 42O"),
    ("unit-suffix", lambda s: re.sub(r"(?m)^row\.lvl_n1 +420", "row.lvl_n1  420nm", s),
     "{t}: key 'row.lvl_n1' is not a number: 420nm"),
]


@pytest.mark.parametrize("case,edit,want", SYNTAX, ids=[s[0] for s in SYNTAX])
def test_tech_syntax_error_is_one_line(work, case, edit, want):
    t = work / "t.tech"
    text = edit(TECH.read_text())
    assert text != TECH.read_text()
    t.write_text(text)
    rc, out, err = check_tech(t)
    assert rc == 1 and err.splitlines() == [want.format(t=t, n=len(text.splitlines()))], err


# ---------------------------------------------------------------- quick checks (src/main.cpp)

def rects(geo_text):
    """(layer, x0, y0, x1, y1, net) of every drawing rect (datatype 0) of a .geo."""
    out = []
    for line in geo_text.splitlines():
        f = line.split()
        if f and f[0] == "rect" and f[2] == "0":
            out.append((int(f[1]), *map(int, f[3:7]), f[7] if len(f) > 7 else "-"))
    return out


def gap(a, b):
    sx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    sy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(sx, sy)


def covered(r, cover):
    """Box r inside the union of cover (as geom.cpp's covered)."""
    xs = sorted({r[0], r[2], *(v for c in cover for v in (c[0], c[2]) if r[0] < v < r[2])})
    ys = sorted({r[1], r[3], *(v for c in cover for v in (c[1], c[3]) if r[1] < v < r[3])})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            mx, my = x0 + x1, y0 + y1
            if not any(2 * c[0] <= mx <= 2 * c[2] and 2 * c[1] <= my <= 2 * c[3] for c in cover):
                return False
    return True


def encloses(cut, metal, side, endcap):
    """check_enclosure's test: end caps left and right or up and down, `side` on the other pair."""
    x0, y0, x1, y1 = cut
    return (covered((x0 - endcap, y0 - side, x1 + endcap, y1 + side), metal)
            or covered((x0 - side, y0 - endcap, x1 + side, y1 + endcap), metal))


def union_area(bs):
    xs = sorted({v for b in bs for v in (b[0], b[2])})
    ys = sorted({v for b in bs for v in (b[1], b[3])})
    return sum((x1 - x0) * (y1 - y0) for x0, x1 in zip(xs, xs[1:]) for y0, y1 in zip(ys, ys[1:])
               if any(2 * b[0] <= x0 + x1 <= 2 * b[2] and 2 * b[1] <= y0 + y1 <= 2 * b[3] for b in bs))


def piece_index(bs):
    """Connected pieces as geom.cpp's components (touching with a shared edge length), as lists of
    indices into bs in increasing order (the first is the shape whose net check_layer names)."""
    parent = list(range(len(bs)))

    def find(i):
        while parent[i] != i:
            i = parent[i]
        return i
    for i, j in itertools.combinations(range(len(bs)), 2):
        a, b = bs[i], bs[j]
        if gap(a, b) == 0 and (min(a[2], b[2]) > max(a[0], b[0]) or min(a[3], b[3]) > max(a[1], b[1])):
            parent[find(i)] = find(j)
    groups = {}
    for i in range(len(bs)):
        groups.setdefault(find(i), []).append(i)
    return list(groups.values())


def pieces(bs):
    return [[bs[i] for i in p] for p in piece_index(bs)]


RULE = {k: int(v) for k, v in re.findall(r"(?m)^rule\.(\w+)\s+(\d+)", TECH.read_text())}
STICKS = ROOT / "tests/cases/stick"


@pytest.fixture(scope="module")
def built_geo(tmp_path_factory):
    """Two good sticks built by the engine with the committed tech (its quick checks passed):
    good_join_p_row (Cont at Cnt.b) and good_metal2_xor3 (Via1 and Metal2); their .geo paths."""
    d = tmp_path_factory.mktemp("quick")
    out = {}
    for name in ("good_join_p_row", "good_metal2_xor3"):
        g = d / f"{name}.geo"
        p = run([ENGINE, "--tech", TECH, STICKS / f"{name}.stick", "-o", g])
        assert p.returncode == 0 and "quick check" not in p.stderr, p.stderr
        out[name] = g
    return out


@pytest.fixture(scope="module")
def built(built_geo):
    return {name: rects(g.read_text()) for name, g in built_geo.items()}


def layer(rs, n):
    return [r for r in rs if r[0] == n]


def min_gap_other_net(rs):
    return min(gap(a[1:5], b[1:5]) for a, b in itertools.combinations(rs, 2) if a[5] != b[5])


def at_limit(rs, cut, metal, side, endcap):
    """Every cut enclosed by (side, endcap) and at least one with neither 5 nm more side nor 5 nm
    more end cap: both numbers sit exactly at the limit somewhere."""
    cuts = layer(rs, cut)
    cover = lambda c: [m[1:5] for m in layer(rs, metal) if m[5] == c[5]]
    assert cuts and all(encloses(c[1:5], cover(c), side, endcap) for c in cuts)
    return any(not encloses(c[1:5], cover(c), side + 5, endcap) and not encloses(c[1:5], cover(c), side, endcap + 5)
               for c in cuts)


# The drawn figure exactly at the quick check's limit in a cell the engine accepted.
QUICK_AT_LIMIT = {
    "M1.b": lambda b: min_gap_other_net(layer(b["good_join_p_row"], 8)) == RULE["M1_b"],
    "Gat.b": lambda b: min_gap_other_net(layer(b["good_metal2_xor3"], 5)) == RULE["Gat_b"],
    "Cnt.a": lambda b: {(r[3] - r[1], r[4] - r[2]) for r in layer(b["good_join_p_row"], 6)} == {(RULE["Cnt_a"],) * 2},
    "Cnt.b": lambda b: min(gap(x[1:5], y[1:5]) for x, y in itertools.combinations(layer(b["good_join_p_row"], 6), 2)
                           if x[1:5] != y[1:5]) == RULE["Cnt_b"],
    "V1.a": lambda b: {(r[3] - r[1], r[4] - r[2]) for r in layer(b["good_metal2_xor3"], 19)} == {(RULE["V1_a"],) * 2},
    "V1.c-V1.c1": lambda b: at_limit(b["good_metal2_xor3"], 19, 8, RULE["V1_c"], RULE["V1_c1"]),
    "M2.c-M2.c1": lambda b: at_limit(b["good_metal2_xor3"], 19, 10, RULE["M2_c"], RULE["M2_c1"]),
    "M2.a": lambda b: min(min(r[3] - r[1], r[4] - r[2]) for r in layer(b["good_metal2_xor3"], 10)) == RULE["M2_a"],
}


@pytest.mark.xdist_group("engine_quick")
@pytest.mark.parametrize("rule", list(QUICK_AT_LIMIT))
def test_quick_check_passes_at_the_limit(built, rule):
    assert QUICK_AT_LIMIT[rule](built), f"no drawn figure exactly at {rule} any more: find another case"


@pytest.fixture(scope="module")
def gat_area(tmp_path_factory):
    """The smallest GatPoly piece good_break_join draws with the committed tech (nm2)."""
    g = tmp_path_factory.mktemp("gate") / "c.geo"
    p = run([ENGINE, "--tech", TECH, STICKS / "good_break_join.stick", "-o", g])
    assert p.returncode == 0, p.stderr
    return min(union_area(pc) for pc in pieces([r[1:5] for r in layer(rects(g.read_text()), 5)]))


@pytest.mark.xdist_group("engine_quick")
@pytest.mark.parametrize("case,extra", [("limit", 0), ("past", 1)], ids=["limit", "past"])
def test_quick_check_gatpoly_area(work, gat_area, case, extra):
    """rule.Gat_e is read by the quick check alone: raised onto the drawn piece it passes, one nm2
    more and the engine refuses the cell (quick check Gat.e) and writes no geometry."""
    t = work / "t.tech"
    t.write_text(moved("rule.Gat_e", gat_area + extra - RULE["Gat_e"]))
    g = work / "c.geo"
    p = run([ENGINE, "--tech", t, STICKS / "good_break_join.stick", "-o", g])
    if extra == 0:
        assert p.returncode == 0 and g.exists(), p.stderr
    else:
        assert p.returncode == 1 and not g.exists(), p.stderr
        assert f"quick check Gat.e: GatPoly piece of net B has area {gat_area / 1e6:.6f} um2" in p.stderr, p.stderr


# ---------------------------------------------------------------- quick checks on a damaged .geo
# `swarl --tech T --quick-check CELL.geo [--metal2]` reads a .geo back and runs quick_check (src/geom.cpp),
# the one function main.cpp calls before it writes a cell. Per rule: a figure of a built cell at the
# limit (or one shape moved onto it) passes; the same moved one step (5 nm) on fails, printing exactly
# the expected lines. Sources: build/geo/xor2_x1.geo (Metal1, GatPoly and Cont at their spaces),
# build/geo/mfa_x1.geo (the closest Metal2 and Via1 pairs of any cell, 215 and 225 nm), the first lab
# with a piece that cuts exactly onto an area limit, and good_metal2_xor3 built above (Via1 enclosures
# at the limit). The damaged copies go under tmp_path.

SIDE = {"left": (0, -1), "bottom": (1, -1), "right": (2, 1), "top": (3, 1)}
STEP = {"left": (-5, 0), "right": (5, 0), "bottom": (0, -5), "top": (0, 5)}
GDS = {n: int(re.search(rf"(?m)^layer\.{n}\s+(\d+)\s+0\b", TECH.read_text()).group(1))
       for n in ("Metal1", "GatPoly", "Cont", "Metal2", "Via1")}  # drawing layers (datatype 0) of the tech
# The enclosure rules: metal -> (rule printed, side, end cap) as main.cpp passes them.
ENC = {"Metal1": ("V1.c/V1.c1", RULE["V1_c"], RULE["V1_c1"]), "Metal2": ("M2.c/M2.c1", RULE["M2_c"], RULE["M2_c1"])}


def grow(b, side, d):
    """Box b with one edge moved d nm outward (d < 0: inward)."""
    i, s = SIDE[side]
    b = list(b)
    b[i] += s * d
    return tuple(b)


def overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def shift(b, dx, dy):
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


def bbox(bs):
    return (min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs))


def facing(a, b):
    """The side of a that faces b when the two are apart along one axis only (else None)."""
    sx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    sy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    if sx and not sy:
        return "right" if a[2] <= b[0] else "left"
    if sy and not sx:
        return "top" if a[3] <= b[1] else "bottom"
    return None


class Geo:
    """A .geo's lines, and its drawing rects as (line number, GDS layer, box, net) in file order."""

    def __init__(self, path):
        self.path = path
        self.lines = path.read_text().splitlines()
        self.rects = []
        for i, line in enumerate(self.lines):
            f = line.split()
            if f and f[0] == "rect" and f[2] == "0":
                self.rects.append((i, int(f[1]), tuple(map(int, f[3:7])), f[7]))

    def on(self, name):
        return [r for r in self.rects if r[1] == GDS[name]]

    def write(self, path, edits):
        """A copy with rect lines given a new box ({line: box}) or dropped ({line: None})."""
        out = []
        for i, line in enumerate(self.lines):
            if i in edits and edits[i] is None:
                continue
            if i in edits:
                f = line.split()
                line = " ".join(f[:3] + [str(v) for v in edits[i]] + f[7:])
            out.append(line)
        path.write_text("\n".join(out) + "\n")
        return path


def twins(rs, r):
    """r and every rect of its layer and net with the same box (the file may repeat a shape)."""
    return [x for x in rs if x[2] == r[2] and x[3] == r[3]]


def new_close(rs, moved, box, space):
    """Rects that a shape moved to `box` comes closer than `space` to and did not before."""
    lines = {m[0] for m in moved}
    return [x for x in rs if x[0] not in lines and gap(box, x[2]) < space <= gap(moved[0][2], x[2])]


def pair(rule, name, a, abox, b, bbox_=None):
    """check_layer / check_cut's line for a pair (the first in the file is named first)."""
    (p, pb), (q, qb) = sorted([(a, abox), (b, bbox_ or b[2])])
    return (rule, f"{name} {p[3]} / {q[3]}", bbox([pb, qb]))


def cover(g, metal, net, edits=None):
    """The boxes of `metal` of one net, with edits applied."""
    edits = edits or {}
    return [edits.get(r[0], r[2]) for r in g.on(metal) if r[3] == net and edits.get(r[0], r[2])]


def enclosed(g, via_box, net, metal, edits=None):
    return encloses(via_box, cover(g, metal, net, edits), *ENC[metal][1:])


def pad_of(g, via, metal):
    """The rect of `metal` that is exactly the kit's enclosure of the via (end caps along x or y), and
    the sides of it that are side edges and end-cap edges."""
    _, side, end = ENC[metal]
    x0, y0, x1, y1 = via[2]
    along_x, along_y = (x0 - end, y0 - side, x1 + end, y1 + side), (x0 - side, y0 - end, x1 + side, y1 + end)
    for r in g.on(metal):
        if r[3] == via[3] and r[2] in (along_x, along_y):
            caps = ("left", "right") if r[2] == along_x else ("bottom", "top")
            sides = ("bottom", "top") if r[2] == along_x else ("left", "right")
            return r, sides, caps
    return None, (), ()


class Case:
    """One rule's damage: the source, whether the Metal2 checks run, the edits one step past, the lines
    they must print (rule, what, box), and the edits that put the figure exactly at the limit (None:
    the source itself sits there)."""

    def __init__(self, src, metal2, past, want, limit=None):
        self.src, self.metal2, self.past, self.want, self.limit = src, metal2, past, want, limit


def space_case(g, name, space, rule, metal2=False):
    """The closest facing pair of two nets at `space` or more: one facing edge moved onto `space`
    (nothing to move when it sits there), then 5 nm more."""
    rs = g.on(name)
    pairs = sorted((gap(a[2], b[2]), a[0], b[0], a, b) for a, b in itertools.combinations(rs, 2)
                   if a[3] != b[3] and facing(a[2], b[2]) and gap(a[2], b[2]) >= space)
    for d, _, _, a, b in pairs:
        for r, o in ((a, b), (b, a)):
            side, moved = facing(r[2], o[2]), twins(rs, r)
            lim, past = grow(r[2], side, int(d) - space), grow(r[2], side, int(d) - space + 5)
            close = new_close(rs, moved, past, space)
            if new_close(rs, moved, lim, space) or o not in close or any(x[3] == r[3] for x in close):
                continue  # the limit already trips something, or a same-net neighbour (a notch) too
            want = [pair(rule, name, m, past, x) for m in moved for x in close]
            return Case(g, metal2, {m[0]: past for m in moved}, want,
                        {m[0]: lim for m in moved} if d > space else None)
    raise AssertionError(f"{g.path}: no {name} pair of two nets to move onto {rule}: find another case")


def area_case(sources, name, limit, rule, metal2=False):
    """The smallest piece that one of its edges (every rect clipped at one x or y) cuts back to exactly
    `limit` nm2, then 5 nm more. A Metal2 cut takes the Via1 it leaves without Metal2 with it, and leaves
    no rect narrower than M2.a (that check would fire too)."""
    for g in sources:
        rs, vias = g.on(name), g.on("Via1")
        for idx in sorted(piece_index([r[2] for r in rs]), key=lambda p: union_area([rs[i][2] for i in p])):
            piece = [rs[i] for i in idx]
            net = piece[0][3]
            if not limit <= union_area([r[2] for r in piece]) <= 4 * limit:
                continue
            for side, (i, s) in SIDE.items():
                def clip(c):
                    e = {}
                    for r in piece:
                        b = list(r[2])
                        b[i] = min(b[i], c) if s > 0 else max(b[i], c)
                        e[r[0]] = tuple(b) if b[2] > b[0] and b[3] > b[1] else None
                    if name == "Metal2":  # the Via1 left without Metal2
                        kept = [b for b in e.values() if b]
                        e.update({v[0]: None for v in vias if v[3] == net and not any(overlap(v[2], b) for b in kept)})
                    return e

                def kept(e):
                    return [e[r[0]] for r in piece if e[r[0]]]
                c = bbox([r[2] for r in piece])[i]
                while True:
                    c -= s * 5
                    lim = clip(c)
                    if not kept(lim) or union_area(kept(lim)) < limit:
                        break
                    if union_area(kept(lim)) > limit:
                        continue
                    past = clip(c - s * 5)
                    ks = [kept(lim), kept(past)]
                    ok = all(len(piece_index(k)) == 1 for k in ks)
                    if name == "Metal2":
                        ok = ok and all(min(b[2] - b[0], b[3] - b[1]) >= RULE["M2_a"] for k in ks for b in k)
                        ok = ok and all(enclosed(g, v[2], net, "Metal2", e) for e in (lim, past) for v in vias
                                        if v[3] == net and v[0] not in e)
                    if not ok:
                        break
                    want = [(rule, f"{name} piece of net {net} has area {union_area(ks[1]) / 1e6:.6f} um2", bbox(ks[1]))]
                    return Case(g, metal2, past, want, lim)
    raise AssertionError(f"no {name} piece cuts exactly onto {rule}: find another case")


def size_case(g, name, size, space, rule, d, metal2=False):
    """A cut with one edge moved d = +-5 nm: no longer a square of `size`. Wider, the first one whose
    new edge comes no closer than `space` to another cut and, for a Via1, keeps its Metal2 enclosure
    (the Metal1 landing is V1.a + 2 V1.c1 by V1.a + 2 V1.c: no room on any side, so V1.c/V1.c1 fires too)."""
    rs = g.on(name)
    for r in rs:
        for side in SIDE:
            b, moved = grow(r[2], side, d), twins(rs, r)
            if new_close(rs, moved, b, space) or (name == "Via1" and not enclosed(g, b, r[3], "Metal2")):
                continue
            want = [(rule, f"{name} of net {r[3]} is not a square of the {name} size", b)] * len(moved)
            if name == "Via1" and not enclosed(g, b, r[3], "Metal1"):
                want += [(ENC["Metal1"][0], f"Via1 of net {r[3]} not enclosed by Metal1", b)] * len(moved)
            return Case(g, metal2, {m[0]: b for m in moved}, want)
    raise AssertionError(f"{g.path}: no {name} to move one edge of: find another case")


def cut_space_case(g, name, space, rule, metal2=False):
    """The closest facing pair of cuts at `space` or more: one moved onto `space` (with its Metal1 landing
    and Metal2 pad, for a Via1, so they keep enclosing it), then 5 nm more. The moved pad or landing
    comes as close to the other net's metal as its rules allow; those lines are expected too."""
    rs = g.on(name)
    pairs = sorted((gap(a[2], b[2]), a[0], b[0], a, b) for a, b in itertools.combinations(rs, 2)
                   if a[2] != b[2] and facing(a[2], b[2]) and gap(a[2], b[2]) >= space)
    metals = {"Metal1": RULE["M1_b"], "Metal2": RULE["M2_b"]} if name == "Via1" else {}
    rules = {"Metal1": "M1.b", "Metal2": "M2.b"}
    for d, _, _, a, b in pairs:
        for r, o in ((a, b), (b, a)):
            dx, dy = STEP[facing(r[2], o[2])]
            k = (int(d) - space) // 5
            stack = [(name, twins(rs, r))]
            for m in metals:
                p, _, _ = pad_of(g, r, m)
                if p is None:
                    break
                stack.append((m, twins(g.on(m), p)))
            else:
                def moved(n):
                    return {x[0]: shift(x[2], dx * n, dy * n) for _, xs in stack for x in xs}
                lim, past = moved(k), moved(k + 1)
                if any(new_close(g.on(m), xs, lim[xs[0][0]], metals.get(m, space)) for m, xs in stack):
                    continue
                close = new_close(rs, stack[0][1], past[r[0]], space)
                if o not in close:
                    continue
                want = [pair(rule, name, m, past[m[0]], x) for m in stack[0][1] for x in close]
                for m, xs in stack[1:]:
                    want += [pair(rules[m], m, y, past[y[0]], x) for y in xs
                             for x in new_close(g.on(m), xs, past[y[0]], metals[m])]
                return Case(g, metal2, past, want, lim if k else None)
    raise AssertionError(f"{g.path}: no {name} pair to move onto {rule}: find another case")


def enclosure_case(g, metal, which):
    """A Via1 whose `metal` is its own pad at the kit's enclosure (end caps on one axis, sides on the other)
    with nothing else of the net beyond it there: the pad's end-cap edge (`cap`) or side edge (`side`)
    moved 5 nm in. A Metal2 pad is M2.a wide (V1.a + 2 M2.c): its side edge in by 5 nm would trip M2.a
    as well, so there the Via1 moves 5 nm towards the side instead, its Metal1 landing with it."""
    rule = ENC[metal][0]
    vias = g.on("Via1")
    for v in vias:
        p, sides, caps = pad_of(g, v, metal)
        for edge in (sides if which == "side" else caps):
            if metal == "Metal2" and which == "side":
                land, _, _ = pad_of(g, v, "Metal1")
                if land is None:
                    continue
                dx, dy = STEP[edge]
                vb, lb = shift(v[2], dx, dy), shift(land[2], dx, dy)
                moved = twins(vias, v) + twins(g.on("Metal1"), land)
                edits = {x[0]: (vb if x[1] == GDS["Via1"] else lb) for x in moved}
                if (new_close(vias, twins(vias, v), vb, RULE["V1_b"]) or
                        new_close(g.on("Metal1"), twins(g.on("Metal1"), land), lb, RULE["M1_b"]) or
                        not enclosed(g, vb, v[3], "Metal1", edits)):
                    continue
            else:
                vb = v[2]
                edits = {x[0]: grow(p[2], edge, -5) for x in twins(g.on(metal), p)}
            if enclosed(g, vb, v[3], metal, edits):
                continue  # more of the net's metal there: not at the limit
            n = len(twins(vias, v))
            return Case(g, True, edits, [(rule, f"Via1 of net {v[3]} not enclosed by {metal}", vb)] * n)
    raise AssertionError(f"{g.path}: no Via1 with {metal} at the {which} limit: find another case")


def narrow_case(g):
    """A Metal2 rect exactly M2.a wide away from any Via1, its long edge moved 5 nm in."""
    vias = g.on("Via1")
    rs = g.on("Metal2")
    for r in rs:
        x0, y0, x1, y1 = r[2]
        if min(x1 - x0, y1 - y0) != RULE["M2_a"] or any(overlap(r[2], v[2]) for v in vias):
            continue
        b = grow(r[2], "top" if x1 - x0 > y1 - y0 else "right", -5)
        moved = twins(rs, r)
        return Case(g, True, {m[0]: b for m in moved},
                    [("M2.a", f"Metal2 of net {r[3]} narrower than M2.a", b)] * len(moved))
    raise AssertionError(f"{g.path}: no Metal2 exactly M2.a wide: find another case")


# One step past each quick check (both sides of the exact ones); the case whose limit geometry the
# at-the-limit test runs is named in QUICK_LIMIT.
QUICK_PAST = {
    "M1.b": lambda s: space_case(s["xor2_x1"], "Metal1", RULE["M1_b"], "M1.b"),
    "M1.d": lambda s: area_case(s["labs"], "Metal1", RULE["M1_d"], "M1.d"),
    "Gat.b": lambda s: space_case(s["xor2_x1"], "GatPoly", RULE["Gat_b"], "Gat.b"),
    "Gat.e": lambda s: area_case(s["labs"], "GatPoly", RULE["Gat_e"], "Gat.e"),
    "Cnt.a-wider": lambda s: size_case(s["xor2_x1"], "Cont", RULE["Cnt_a"], RULE["Cnt_b"], "Cnt.a", +5),
    "Cnt.a-narrower": lambda s: size_case(s["xor2_x1"], "Cont", RULE["Cnt_a"], RULE["Cnt_b"], "Cnt.a", -5),
    "Cnt.b": lambda s: cut_space_case(s["xor2_x1"], "Cont", RULE["Cnt_b"], "Cnt.b"),
    "M2.b": lambda s: space_case(s["mfa_x1"], "Metal2", RULE["M2_b"], "M2.b", metal2=True),
    "M2.d": lambda s: area_case([s["good_metal2_xor3"], s["mfa_x1"]], "Metal2", RULE["M2_d"], "M2.d", metal2=True),
    "M2.a": lambda s: narrow_case(s["good_metal2_xor3"]),
    "V1.a-wider": lambda s: size_case(s["good_metal2_xor3"], "Via1", RULE["V1_a"], RULE["V1_b"], "V1.a", +5, True),
    "V1.a-narrower": lambda s: size_case(s["good_metal2_xor3"], "Via1", RULE["V1_a"], RULE["V1_b"], "V1.a", -5, True),
    "V1.b": lambda s: cut_space_case(s["mfa_x1"], "Via1", RULE["V1_b"], "V1.b", metal2=True),
    "V1.c": lambda s: enclosure_case(s["good_metal2_xor3"], "Metal1", "side"),
    "V1.c1": lambda s: enclosure_case(s["good_metal2_xor3"], "Metal1", "cap"),
    "M2.c": lambda s: enclosure_case(s["good_metal2_xor3"], "Metal2", "side"),
    "M2.c1": lambda s: enclosure_case(s["good_metal2_xor3"], "Metal2", "cap"),
}
QUICK_LIMIT = {k.split("-")[0]: k for k in QUICK_PAST if not k.endswith("-wider")}


@pytest.fixture(scope="module")
def quick_case(built_geo):
    """The cases, each built on first use from the sources (read once)."""
    labs = [Geo(geo(lab)) for lab in LABS]
    src = {"xor2_x1": Geo(geo("xor2_x1")), "mfa_x1": Geo(geo("mfa_x1")),
           "good_metal2_xor3": Geo(built_geo["good_metal2_xor3"]),
           "labs": [g for g in labs if not g.on("Via1")]}
    return functools.lru_cache(maxsize=None)(lambda case: QUICK_PAST[case](src))


def quick(path, metal2):
    return run([ENGINE, "--tech", TECH, "--quick-check", path] + (["--metal2"] if metal2 else []))


def um(b):
    """A box as main.cpp prints it (um, C++ stream defaults)."""
    return "(%g,%g)-(%g,%g) um" % tuple(v / 1000 for v in b)


@pytest.mark.xdist_group("engine_quick")
@pytest.mark.parametrize("case", list(QUICK_PAST))
def test_quick_check_geo_one_step_past_fails(work, quick_case, case):
    """The damaged copy: exit 1, exactly the expected lines on stderr, nothing on stdout."""
    c = quick_case(case)
    path = c.src.write(work / "past.geo", c.past)
    p = quick(path, c.metal2)
    want = sorted(f"{path}: quick check {r}: {w} at {um(b)}" for r, w, b in c.want)
    assert p.returncode == 1 and sorted(p.stderr.splitlines()) == want, p.stderr
    assert p.stdout == ""


@pytest.mark.xdist_group("engine_quick")
@pytest.mark.parametrize("rule", list(QUICK_LIMIT))
def test_quick_check_geo_at_the_limit_passes(work, quick_case, rule):
    """The figure the past case moves, exactly at the limit: the source as built, or one shape moved onto it."""
    c = quick_case(QUICK_LIMIT[rule])
    path = c.src.path if c.limit is None else c.src.write(work / "limit.geo", c.limit)
    p = quick(path, c.metal2)
    assert p.returncode == 0 and p.stdout.startswith(f"{path}: passes the engine's quick checks"), p.stderr


def test_quick_check_reads_back_every_built_cell():
    """Every build/geo/<lab>.geo passed quick_check when the engine wrote it; read back, it passes again
    (the Via1/Metal2 checks for the labs that draw them)."""
    for lab in LABS:
        metal2 = bool(Geo(geo(lab)).on("Via1"))
        p = quick(geo(lab), metal2)
        assert p.returncode == 0, p.stderr
        assert ("Metal2, Via1)" if metal2 else "not Metal2, Via1)") in p.stdout


def test_quick_check_bad_geo_names_its_line(work):
    g = work / "bad.geo"
    lines = geo("inv_x1").read_text().splitlines() + ["rect 99 0 0 0 100 100 A"]
    g.write_text("\n".join(lines) + "\n")
    p = quick(g, False)
    assert p.returncode == 1 and p.stderr == f"{g}:{len(lines)}: a layer the engine does not draw: rect 99 0 0 0 100 100 A\n"


# ---------------------------------------------------------------- the stick rules (src/stick.cpp)

BAD = sorted(p.stem for p in STICKS.glob("bad_*.stick"))
GOOD_FAST = ["good_break_join", "good_join_p_row", "good_join_same_net"]  # tens of ms each


@pytest.mark.parametrize("name", BAD)
def test_bad_stick_refused(work, name):
    """Each bad_*.stick breaks one stick rule: the engine prints the error its first line expects,
    at file:line:col with a hint, and writes nothing."""
    s = STICKS / f"{name}.stick"
    want = s.read_text().splitlines()[0].removeprefix("# expect: ")
    g = work / "x.geo"
    p = run([ENGINE, "--tech", TECH, s, "-o", g])
    assert p.returncode == 1 and not g.exists(), p.stderr
    assert p.stderr.startswith(f"{s}:") and want in p.stderr and "\n  hint: " in p.stderr, p.stderr


@pytest.mark.parametrize("name", GOOD_FAST)
def test_good_stick_accepted(work, name):
    g = work / "x.geo"
    p = run([ENGINE, "--tech", TECH, STICKS / f"{name}.stick", "-o", g])
    assert p.returncode == 0 and g.exists(), p.stderr
