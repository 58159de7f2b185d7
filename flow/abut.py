#!/usr/bin/env python3
"""abut.py: layouts in which every library cell meets every other, for the kit's DRC (issue 11).

    abut.py check OUTDIR [--geo DIR] [--equiv none|x|xy] [--layouts N] [--jobs N]
        build the layouts into OUTDIR, run the kit's DRC (flow/drc.py: full deck, --no_density) on
        each, print every marker as the cell pair(s) it belongs to; exit 0 clean, 1 markers, 2 error
    abut.py build OUTDIR [--geo DIR] [--equiv ...] [--layouts N]
        only build them (OUTDIR/abut_<i>.gds, top cell abut_<i>) and print the covering's figures

The library is every lab with a labs/<lab>/cell.stick, read from GEO/<lab>.geo (default build/geo):
the logic cells, the tap (lab `tap`) and the fill cells (labs `fill_*`). Lengths in nm; one site
(row.site_width) is the unit of every offset. Nothing here is random: the same cells give the same
layouts.

Two kinds of meeting are built (docs/row.md: rows alternate R0 / MX and share rails):

* Beside: an Eulerian circuit of the complete directed graph with loops on the oriented cells (every
  lab in R0 and in MY) visits every ordered adjacency (a, b) once. It is laid out in long R0 rows
  ("lines") with a tap at least every tap.pitch; where a tap cuts the circuit, the cut cell is placed
  again after the tap, so no adjacency is lost. Lines stand alone (an empty row height above and
  below), so they meet nothing across a rail.

* Facing across a shared rail: stacks of rows R0, MX, R0, ... Each row repeats one *pattern*: a tap,
  a group of oriented cells and fill cells as padding, period P sites (P <= tap.pitch, so taps are
  never farther apart). Two facing rows with coprime periods P and Q put, within any P*Q sites, every
  cell of one pattern against every cell of the other at every relative site offset exactly once
  (the Chinese remainder theorem); a row is made P*Q plus the two widest cells long, so each offset
  at which the two cells overlap or touch at a corner falls inside. The cells are split into groups
  G_i (flip 0: R0 in an R0 row, MX in an MX row) and their mirror images G'_i (flip 1: MY, R180;
  without the cells that are their own mirror image). The
  rows of all stacks are one Eulerian circuit of the graph whose edges are the pattern pairs needed
  (lower pattern, upper pattern) across VDD (R0 row below) and across VSS (MX row below), cut into
  stacks (the cut row ends one stack and starts the next); the periods are chosen along the circuit
  so that neighbours are coprime, at the smallest total length.

--equiv says which facing pairs are built literally and which as their exact mirror image:
  none  every ordered pair (a below, b above), every orientation pair the rows allow
        (R0/MY below MX/R180 across VDD, MX/R180 below R0/MY across VSS), every offset, both rails
  x     (a below, b above) is the mirror image about the rail of (b below, a above) at the opposite
        offset: one of the two is built
  xy    also the mirror image about a vertical axis (every cell flipped, offset wa - wb - o): a
        quarter of the combinations is built; each of the others is the same polygons mirrored
A cell whose mirror image is itself (the tap, the fills) counts once for both orientations. The
kit's DRC rules are widths, spaces, enclosures and areas, the same in a mirror image. The test
(tests/test_abutment.py) builds `none` in two layouts: with today's 24 cells 66,134 combinations,
two layouts of about 225,000 um2 of rows, about 150 s of the kit's DRC each; x and xy take about
0.6 and 0.4 of the area.

Every placement is kept with its layout, row, position and orientation; `attribute` turns each DRC
marker into the neighbouring placements whose shapes it touches: "swarl_tap (R0) beside
swarl_xor2_x1 (MY)" or "swarl_inv_x1 (R0) below swarl_tap (MX) across VDD, offset +2" (offset =
upper cell's left edge minus lower cell's, in sites).
"""
import argparse
import bisect
import concurrent.futures as cf
import json
import math
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from geo import add_cell, new_layout, read_geo, save  # noqa: E402
from pinaccess import tech_values  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TECH = ROOT / "tech" / "swarl7t.tech"
ORIENT = {(False, 0): "R0", (False, 1): "MY", (True, 0): "MX", (True, 1): "R180"}
RAILS = ("VDD", "VSS")


def library_labs():
    """Every lab with a stick: the cells of the library."""
    return sorted(p.parent.name for p in (ROOT / "labs").glob("*/cell.stick"))


# ---------------------------------------------------------------- the cells

class Cell:
    def __init__(self, lab, g, site):
        self.lab, self.geo, self.name = lab, g, g["name"]
        self.width, self.height = g["width"], g["height"]
        if self.width % site:
            raise ValueError(f"{lab}: width {self.width} is not a multiple of the site {site}")
        self.sites = self.width // site
        rects = [r[:6] for r in g["rects"]]
        mirrored = [(l, d, self.width - x1, y0, self.width - x0, y1) for l, d, x0, y0, x1, y1 in rects]
        self.symmetric = sorted(rects) == sorted(mirrored)
        self.bbox = (min(r[2] for r in rects), min(r[3] for r in rects),
                     max(r[4] for r in rects), max(r[5] for r in rects))


class Library:
    def __init__(self, geo_dir, labs=None, tech=TECH):
        t = tech_values(tech)
        self.site, self.height = int(t["row.site_width"]), int(t["row.height"])
        self.pitch = int(t["tap.pitch"]) // self.site  # taps at most this many sites apart, centre to centre
        self.labs = list(labs or library_labs())
        self.cells = {l: Cell(l, read_geo(Path(geo_dir) / f"{l}.geo"), self.site) for l in self.labs}
        if "tap" not in self.cells:
            raise ValueError("no tap lab")
        self.fills = sorted((l for l in self.labs if l.startswith("fill")), key=lambda l: -self.cells[l].sites)
        if not self.fills or self.cells[self.fills[-1]].sites != 1:
            raise ValueError("the covering needs a one-site fill cell")
        for c in self.cells.values():
            if c.height != self.height:
                raise ValueError(f"{c.lab}: height {c.height}, the row is {self.height}")

    def w(self, lab):
        return self.cells[lab].sites

    def flip(self, lab, f):
        """A symmetric cell has one orientation: flip 0 stands for both."""
        return 0 if self.cells[lab].symmetric else f

    def fill(self, n):
        out = []
        for f in self.fills:
            while n >= self.w(f):
                out.append(f)
                n -= self.w(f)
        return out


# ---------------------------------------------------------------- rows and layouts

class Row:
    """Cells left to right from x = 0 (sites): [lab, flip]; a mirrored row is MX (its VDD at the bottom)."""

    def __init__(self, y, mirrored, kind):
        self.y, self.mirrored, self.kind = y, mirrored, kind  # kind: "stack" or "line"
        self.cells, self.x = [], []
        self.end = 0
        self.nudge = {}  # cell index -> (dx, dy) nm: only the self-test's deliberately bad placements

    def add(self, lib, lab, flip=0):
        self.x.append(self.end)
        self.cells.append((lab, lib.flip(lab, flip)))
        self.end += lib.w(lab)


class Layout:
    def __init__(self, name):
        self.name = name
        self.stack = []  # rows of the facing stack, bottom up (row i and i+1 share a rail)
        self.lines = []  # stand-alone R0 rows

    def rows(self):
        return self.stack + self.lines

    def area_um2(self, lib):
        return sum(r.end for r in self.rows()) * lib.site * lib.height / 1e6

    def placements(self):
        return sum(len(r.cells) for r in self.rows())


def shared_rail(lower):
    """The rail a row shares with the row above it: an R0 row has VDD on top, an MX row VSS."""
    return "VSS" if lower.mirrored else "VDD"


def write_gds(lib, layout, path):
    ly = new_layout()
    cells = {l: add_cell(ly, lib.cells[l].geo) for l in lib.labs}
    top = ly.create_cell(layout.name)
    H, s = lib.height, lib.site
    for row in layout.rows():
        for i, ((lab, f), x) in enumerate(zip(row.cells, row.x)):
            dx, dy = row.nudge.get(i, (0, 0))
            x0, y0, w = x * s + dx, row.y + dy, lib.cells[lab].width
            t = {"R0": db.Trans(x0, y0), "MY": db.Trans(db.Trans.M90, x0 + w, y0),
                 "MX": db.Trans(db.Trans.M0, x0, y0 + H),
                 "R180": db.Trans(db.Trans.R180, x0 + w, y0 + H)}[ORIENT[(row.mirrored, f)]]
            top.insert(db.CellInstArray(cells[lab].cell_index(), t))
    used = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell()]:
        if ci not in used:
            ly.delete_cell(ci)
    save(ly, str(path))


# ---------------------------------------------------------------- beside: the Eulerian circuit

def euler_circuit(nodes, succ, start):
    """Hierholzer: a circuit using every edge of succ (node -> list of successors) once."""
    left = {n: list(reversed(succ[n])) for n in nodes}
    stack, out = [start], []
    while stack:
        v = stack[-1]
        if left[v]:
            stack.append(left[v].pop())
        else:
            out.append(stack.pop())
    return out[::-1]


def beside_sequence(lib):
    """Every oriented cell (lab, flip) beside every other in one sequence (both flips even for a
    symmetric cell: the circuit is the 48 x 48 of the library)."""
    nodes = [(l, f) for l in lib.labs for f in (0, 1)]
    return euler_circuit(nodes, {n: nodes for n in nodes}, ("tap", 0))


def beside_lines(lib, seq, width_sites):
    """Cut the circuit into R0 lines about width_sites long, a tap at least every lib.pitch sites
    (centre to centre) and at both ends; the cell before a cut is placed again after it."""
    tap, tw = "tap", lib.w("tap")
    room = lib.pitch - tw  # cells between two taps
    lines, cur, since = [], [("tap", 0)], 0
    i = 0
    while i < len(seq):
        lab, f = seq[i]
        if since + lib.w(lab) > room:
            cur.append((tap, 0))
            if sum(lib.w(l) for l, _ in cur) >= width_sites:
                lines.append(cur)
                cur = [(tap, 0)]
            since = 0
            if i > 0:
                i -= 1  # the cut cell again after the tap
                lab, f = seq[i]
        cur.append((lab, f))
        since += lib.w(lab)
        i += 1
    cur.append((tap, 0))
    lines.append(cur)
    return lines


# ---------------------------------------------------------------- facing: patterns, circuit, periods

def groups(lib):
    """The non-tap cells split into groups that fit between two taps with a site to spare,
    as even as the widths allow (largest first into the emptiest group)."""
    items = sorted((l for l in lib.labs if l != "tap"), key=lambda l: (-lib.w(l), l))
    room = lib.pitch - lib.w("tap") - 1
    total = sum(lib.w(l) for l in items)
    k = max(1, math.ceil(total / room))
    while True:
        bins = [[] for _ in range(k)]
        load = [0] * k
        for l in items:
            j = min(range(k), key=lambda j: (load[j], j))
            bins[j].append(l)
            load[j] += lib.w(l)
        if max(load) <= room:
            return bins
        k += 1


def pattern_pairs(nodes, equiv):
    """The (lower, upper) pattern pairs to build across VDD; nodes are (group, flip).
    Across VSS the same pairs are built reversed (see facing_design)."""
    def mirror_x(p):
        return (p[1], p[0])

    def mirror_y(p):
        return tuple((g, 1 - f) for g, f in p)

    out, seen = [], set()
    for a in nodes:
        for b in nodes:
            p = (a, b)
            orbit = {p}
            if equiv in ("x", "xy"):
                orbit |= {mirror_x(q) for q in orbit}
            if equiv == "xy":
                orbit |= {mirror_y(q) for q in orbit}
            if p == min(orbit) and p not in seen:
                seen |= orbit
                out.append(p)
    return out


def choose_periods(bases, pmax):
    """One period per row of the circuit (>= its base, <= pmax), neighbours coprime, least sum of
    products of neighbours (dynamic programming along the sequence)."""
    n = len(bases)
    opts = [list(range(b, pmax + 1)) for b in bases]
    if any(not o for o in opts):
        raise ValueError("a pattern does not fit between two taps")
    cost = [{p: 0 for p in opts[0]}]
    back = [{}]
    for i in range(1, n):
        ci, bi = {}, {}
        for p in opts[i]:
            best = None
            for q, c in cost[-1].items():
                if math.gcd(p, q) == 1 and (best is None or c + p * q < best[0]):
                    best = (c + p * q, q)
            if best is not None:
                ci[p], bi[p] = best
        if not ci:
            raise ValueError("no coprime periods")
        cost.append(ci)
        back.append(bi)
    p = min(cost[-1], key=lambda q: (cost[-1][q], q))
    out = [p]
    for i in range(n - 1, 0, -1):
        p = back[i][p]
        out.append(p)
    return out[::-1]


def facing_design(lib, equiv):
    """The rows of the facing stacks as one sequence: [(pattern cells, period)] and the needed length
    of each interface between consecutive rows (sites)."""
    gs = groups(lib)
    nodes = [(g, f) for g in range(len(gs)) for f in (0, 1)]
    vdd = pattern_pairs(nodes, equiv)
    # graph on (node, row parity): across VDD an R0 row (parity 0) below an MX row; across VSS the
    # same pairs reversed (an MX row below an R0 row). Reversing keeps in = out at every vertex.
    succ = defaultdict(list)
    for a, b in vdd:
        succ[(a, 0)].append((b, 1))
        succ[(b, 1)].append((a, 0))
    verts = sorted(succ)
    for v in verts:
        succ[v].sort()
    circ = euler_circuit(verts, succ, min(v for v in verts if v[1] == 0))
    if len(circ) != 2 * len(vdd) + 1:
        raise ValueError("the pattern graph is not connected")
    seq = [n for n, _parity in circ]

    def cells(node):  # a symmetric cell flipped is itself: only in G_i
        g, f = node
        return [(l, f) for l in gs[g] if not (f and lib.cells[l].symmetric)]

    bases = [lib.w("tap") + sum(lib.w(l) for l, _ in cells(n)) for n in seq]
    periods = choose_periods(bases, lib.pitch)
    rows = []
    for n, p, b in zip(seq, periods, bases):
        pat = [("tap", 0)] + cells(n) + [(f, 0) for f in lib.fill(p - b)]
        rows.append((pat, p, max(lib.w(l) for l, _ in pat)))
    need = [rows[i][1] * rows[i + 1][1] + rows[i][2] + rows[i + 1][2] for i in range(len(rows) - 1)]
    return rows, need


def split_stacks(need, n):
    """Cut rows 0..len(need) into n stacks [c_s, c_s+1] (the cut row in both) with the largest stack
    as small as it can be; a stack's cost is the sum of its rows' lengths."""
    m = len(need)
    n = max(1, min(n, m))

    def cost(a, b):  # rows a..b, interfaces a..b-1
        if b == a:
            return 0
        return need[a] + need[b - 1] + sum(max(need[i - 1], need[i]) for i in range(a + 1, b))

    best = {(0, 0): (0, [])}
    for s in range(1, n + 1):
        for b in range(s, m + 1):
            cand = []
            for a in range(s - 1, b):
                if (s - 1, a) in best and (s == 1) == (a == 0):
                    c0, cuts = best[(s - 1, a)]
                    cand.append((max(c0, cost(a, b)), cuts + [a]))
            if cand:
                best[(s, b)] = min(cand)
    _, cuts = best[(n, m)]
    return [(a, b) for a, b in zip(cuts, cuts[1:] + [m])]


def stack_rows(lib, rows, need, a, b, y0, parity0):
    """Rows a..b of the sequence as a stack from y0; row a is MX if parity0 is 1."""
    out = []
    for i in range(a, b + 1):
        pat, p, _w = rows[i]
        length = max([need[j] for j in (i - 1, i) if a <= j < b] or [0])
        r = Row(y0 + (i - a) * lib.height, (parity0 + i - a) % 2 == 1, "stack")
        k = 0
        while r.end < length:  # the last period may stop short: taps stay as close
            lab, f = pat[k % len(pat)]
            r.add(lib, lab, f)
            k += 1
        r.add(lib, "tap")
        out.append(r)
    return out


def build(lib, equiv="xy", n_layouts=4):
    """The layouts: facing stacks (one per layout) and the beside lines shared out among them."""
    rows, need = facing_design(lib, equiv)
    layouts = []
    for k, (a, b) in enumerate(split_stacks(need, n_layouts)):
        L = Layout(f"abut_{k}")
        L.stack = stack_rows(lib, rows, need, a, b, 0, a % 2)
        layouts.append(L)
    width = max(max(r.end for r in L.stack) for L in layouts)
    for line in beside_lines(lib, beside_sequence(lib), width):
        L = min(layouts, key=lambda L: (L.area_um2(lib), L.name))
        top = max(r.y for r in L.rows()) + lib.height
        r = Row(top + lib.height, False, "line")  # an empty row height between
        for lab, f in line:
            r.add(lib, lab, f)
        L.lines.append(r)
    return layouts


# ---------------------------------------------------------------- what a set of layouts covers

def facing_key(lib, rail, la, fa, lb, fb, o, equiv):
    """The canonical form of 'la (flip fa) below lb (flip fb) across rail at offset o'."""
    def norm(c):
        r, a, x, b, y, off = c
        return (r, a, lib.flip(a, x), b, lib.flip(b, y), off)

    c = norm((rail, la, fa, lb, fb, o))
    orbit = {c}
    if equiv in ("x", "xy"):
        orbit |= {(r, b, y, a, x, -off) for r, a, x, b, y, off in orbit}
    if equiv == "xy":
        orbit |= {norm((r, a, 1 - x, b, 1 - y, lib.w(a) - lib.w(b) - off)) for r, a, x, b, y, off in orbit}
    return min(orbit)


def facing_needed(lib, equiv):
    out = set()
    for rail in RAILS:
        for a in lib.labs:
            for b in lib.labs:
                for fa in (0, 1):
                    for fb in (0, 1):
                        for o in range(-lib.w(b), lib.w(a) + 1):  # overlapping or touching at a corner
                            out.add(facing_key(lib, rail, a, fa, b, fb, o, equiv))
    return out


def facing_pairs(lower, upper):
    """(i, j) for cells i of the lower row and j of the upper row that overlap or touch in x."""
    out, j0 = [], 0
    for i, xa in enumerate(lower.x):
        ea = lower.x[i + 1] if i + 1 < len(lower.x) else lower.end
        while j0 < len(upper.x) and (upper.x[j0 + 1] if j0 + 1 < len(upper.x) else upper.end) < xa:
            j0 += 1
        j = j0
        while j < len(upper.x) and upper.x[j] <= ea:
            out.append((i, j))
            j += 1
    return out


def covered(lib, layouts, equiv):
    """(facing keys realized, beside pairs realized in lines)."""
    face, side = set(), set()
    for L in layouts:
        for lo, up in zip(L.stack, L.stack[1:]):
            rail = shared_rail(lo)
            for i, j in facing_pairs(lo, up):
                (la, fa), (lb, fb) = lo.cells[i], up.cells[j]
                face.add(facing_key(lib, rail, la, fa, lb, fb, up.x[j] - lo.x[i], equiv))
        for r in L.lines:
            side |= set(zip(r.cells, r.cells[1:]))
    return face, side


def beside_needed(lib):
    return {((a, lib.flip(a, fa)), (b, lib.flip(b, fb))) for a in lib.labs for b in lib.labs
            for fa in (0, 1) for fb in (0, 1)}


# ---------------------------------------------------------------- markers back to cell pairs

def _orient_bbox(lib, row, i):
    (lab, f), c = row.cells[i], lib.cells[row.cells[i][0]]
    dx, dy = row.nudge.get(i, (0, 0))
    x0, w, H = row.x[i] * lib.site + dx, c.width, lib.height
    l, b, r, t = c.bbox
    if f:
        l, r = w - r, w - l
    if row.mirrored:
        b, t = H - t, H - b
    return (x0 + l, row.y + dy + b, x0 + r, row.y + dy + t)


class Index:
    """Every placement of a layout with the box of its shapes, for marker look-up."""

    def __init__(self, lib, layout):
        self.lib = lib
        self.rows = layout.rows()
        self.above = {id(lo): up for lo, up in zip(layout.stack, layout.stack[1:])}
        self.boxes = [[_orient_bbox(lib, r, i) for i in range(len(r.cells))] for r in self.rows]
        self.reach = max(c.sites for c in lib.cells.values()) + 2

    def touching(self, box):
        """(row, i) of every placement whose shapes' bbox meets box (nm; touching counts)."""
        l, b, r, t = box
        out = []
        for k, row in enumerate(self.rows):
            if row.y - self.lib.height > t or row.y + 2 * self.lib.height < b:
                continue
            i0 = max(bisect.bisect_right(row.x, l // self.lib.site - self.reach) - 1, 0)
            for i in range(i0, len(row.x)):
                bl, bb, br, bt = self.boxes[k][i]
                if bl > r:
                    break
                if br >= l and bb <= t and bt >= b:
                    out.append((row, i))
        return out

    def name(self, row, i):
        lab, f = row.cells[i]
        return f"{self.lib.cells[lab].name} ({ORIENT[(row.mirrored, f)]})"

    def pairs(self, hits):
        """[(text, offset or None, members)] for the neighbouring pairs among hits: beside in a row,
        or facing across a shared rail (overlapping or touching at a corner); the single cells if none."""
        out = []
        for p, (ra, i) in enumerate(hits):
            for rb, j in hits[p + 1:]:
                if ra is rb:
                    if abs(i - j) == 1:
                        i0, j0 = min(i, j), max(i, j)
                        out.append((f"{self.name(ra, i0)} beside {self.name(ra, j0)}", None,
                                    (self.name(ra, i0), self.name(ra, j0))))
                    continue
                for lo, a, up, c in ((ra, i, rb, j), (rb, j, ra, i)):
                    if self.above.get(id(lo)) is up:
                        xa, xb = lo.x[a], up.x[c]
                        if xb <= xa + self.lib.w(lo.cells[a][0]) and xa <= xb + self.lib.w(up.cells[c][0]):
                            out.append((f"{self.name(lo, a)} below {self.name(up, c)} across {shared_rail(lo)}",
                                        xb - xa, (self.name(lo, a), self.name(up, c))))
        if not out:
            out = [(f"{self.name(r, i)} alone", None, (self.name(r, i),)) for r, i in hits]
        return out


def attribute(lib, layout, result):
    """Every DRC marker of result (flow/drc.py's run_drc) as a dict: rule, where (um), pairs
    [(text, offset in sites or None, cell names)] of the neighbouring placements it touches."""
    ix = Index(lib, layout)
    out = []
    for v in result.get("violations", []):
        for w in v["where"]:
            hits = ix.touching(tuple(int(round(c * 1000)) for c in w))
            out.append({"rule": v["rule"], "where": w, "layout": layout.name, "pairs": ix.pairs(hits)})
    return out


def culprits(findings):
    """Cells that explain the markers, greedily: the cell (name, any orientation) in a pair of the
    most markers first, then the next for the markers left. [(cell, {rule: count})]."""
    left = list(range(len(findings)))
    cells_of = [{n.split(" (")[0] for _t, _o, ms in f["pairs"] for n in ms} for f in findings]
    out = []
    while left:
        count = defaultdict(int)
        for m in left:
            for c in cells_of[m]:
                count[c] += 1
        if not count:
            break
        best = min(count, key=lambda c: (-count[c], c))
        rules = defaultdict(int)
        for m in left:
            if best in cells_of[m]:
                rules[findings[m]["rule"]] += 1
        out.append((best, dict(rules)))
        left = [m for m in left if best not in cells_of[m]]
    if left:
        out.append(("no cell", {"markers": len(left)}))
    return out


def report(findings, limit=40):
    """Text lines: the cells that explain the markers, then the markers grouped by rule and by the
    pairs they touch (offsets listed), most frequent first."""
    lines = ["markers explained by: " + "; ".join(
        f"{c} ({', '.join(f'{r} x{n}' for r, n in sorted(rs.items()))})" for c, rs in culprits(findings))]
    groups_ = defaultdict(list)
    for f in findings:
        groups_[(f["rule"], tuple(sorted({t for t, _o, _m in f["pairs"]})))].append(f)
    body = []
    for (rule, texts), fs in sorted(groups_.items(), key=lambda kv: (-len(kv[1]), kv[0])):
        offs = defaultdict(set)
        for f in fs:
            for t, o, _m in f["pairs"]:
                if o is not None:
                    offs[t].add(o)
        desc = " | ".join(t + (f", offset {','.join(f'{o:+d}' for o in sorted(offs[t]))}" if offs[t] else "")
                          for t in texts)
        w = fs[0]["where"]
        body.append(f"{desc}: {rule} x{len(fs)} [{fs[0]['layout']} at ({w[0]:.2f}, {w[1]:.2f}) um]")
    more = [f"... and {len(body) - limit} more groups"] if len(body) > limit else []
    return lines + body[:limit] + more


# ---------------------------------------------------------------- a deliberately bad layout

def damaged(lib, lab=None, tech=TECH):
    """A small layout with two deliberately bad placements of a logic cell `lab` (default xor2_x1),
    one grid step off, and what attribute() must then name:
      beside: lab (MY) then lab (R0) overlapping by one grid step (their Activ, Act.b/2 inside each
              edge, come one grid step closer than Act.b);
      facing: lab (MX) below lab (R0) across VSS at offset 0, the upper one lowered by one grid
              step (the two GatPoly end caps, Gat.b/2 from the rail each, closer than Gat.b).
    Returns (layout, [(pair text, offset or None, rule)])."""
    logic = [l for l in lib.labs if l != "tap" and not l.startswith("fill")]
    lab = lab or ("xor2_x1" if "xor2_x1" in logic else logic[0])
    grid, H = int(tech_values(tech)["rule.grid"]), lib.height
    L = Layout("abut_damaged")
    lo, up = Row(0, True, "stack"), Row(H, False, "stack")  # an MX row below an R0 row: VSS shared
    for r in (lo, up):
        for c in ("tap", lab, "tap"):
            r.add(lib, c)
    up.nudge[1] = (0, -grid)
    line = Row(4 * H, False, "line")
    for c, f in (("tap", 0), (lab, 1), (lab, 0), ("tap", 0)):
        line.add(lib, c, f)
    line.nudge.update({2: (-grid, 0), 3: (-grid, 0)})  # the rest of the row moves with it
    L.stack, L.lines = [lo, up], [line]
    n = lib.cells[lab].name
    return L, [(f"{n} (MX) below {n} (R0) across VSS", 0, "Gat.b"), (f"{n} (MY) beside {n} (R0)", None, "Act.b")]


# ---------------------------------------------------------------- command line

def describe(lib, layouts, equiv):
    face, side = covered(lib, layouts, equiv)
    fn, sn = facing_needed(lib, equiv), beside_needed(lib)
    out = []
    for L in layouts:
        ns = sum(len(r.cells) for r in L.stack)
        nl = sum(len(r.cells) for r in L.lines)
        out.append(f"{L.name}: stack {len(L.stack)} rows, {ns} cells, {max(r.end for r in L.stack)} sites wide; "
                   f"{len(L.lines)} beside lines, {nl} cells; {L.area_um2(lib):.0f} um2 of rows")
    out.append(f"facing: {len(fn & face)} of {len(fn)} combinations (equiv {equiv}); "
               f"beside: {len(sn & side)} of {len(sn)} ordered pairs")
    return out


def check_one(lib, layout, out_dir):
    from drc import run_drc
    import time
    gds = Path(out_dir) / f"{layout.name}.gds"
    write_gds(lib, layout, gds)
    t = time.monotonic()
    r = run_drc(str(gds), layout.name, str(Path(out_dir) / f"drc_{layout.name}"))
    r["seconds"] = round(time.monotonic() - t, 1)
    return r


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=["build", "check"])
    ap.add_argument("out")
    ap.add_argument("--geo", default=str(ROOT / "build" / "geo"))
    ap.add_argument("--equiv", choices=["none", "x", "xy"], default="none")
    ap.add_argument("--layouts", type=int, default=2)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv[1:])
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        lib = Library(a.geo)
        layouts = build(lib, a.equiv, a.layouts)
    except (ValueError, OSError) as e:
        print(f"abut: {e}", file=sys.stderr)
        return 2
    for line in describe(lib, layouts, a.equiv):
        print(line)
    if a.mode == "build":
        for L in layouts:
            write_gds(lib, L, out / f"{L.name}.gds")
        return 0
    bad = 0
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        futs = {ex.submit(check_one, lib, L, out): L for L in layouts}
        for fut in cf.as_completed(futs):
            L = futs[fut]
            r = fut.result()
            f = attribute(lib, L, r)
            print(f"{L.name}: {'clean' if not f else f'{len(f)} markers'} (DRC {r['seconds']} s)")
            for line in (report(f) if f else []):
                print("  " + line)
            bad += bool(f)
            (out / f"{L.name}.markers.json").write_text(json.dumps(f, indent=0))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
