#!/usr/bin/env python3
"""drcdamage.py: built cells damaged one grid step past a kit DRC rule, all in one layout (issue 13).

    drcdamage.py OUT_DIR [--gds-dir build/gds]
        build the layout, run the kit's DRC once (flow/drc.py: main + extra rules, --no_density),
        print the damage table; exit 0 when every damaged copy fires its rules and every copy at
        the limit is clean, 1 otherwise, 2 on a tool error

Every case starts from a copy of a built cell (build/gds/<lab>.gds) standing between two taps, as
the sign-off strips do (flow/assemble.py strips), or of two taps facing across VSS, flattened and
merged per layer. Its edit moves one edge of one shape by one grid step (5 nm), or moves one cut
(Cont, Via1) by 5 nm, so that geometry drawn exactly at a rule's value is one step past it. Where
the built cells draw nothing at the rule's value (Act.a, Act.c, Act.d, Gat.e, V1.b, M2.b, M2.c,
M2.d, NW.c, NW.d, NW.f, pSD.d, pSD.j, pSD.k), the case first builds a copy at the limit
(`at_limit` edits), which must be clean, and the damage is one step more.

All copies (the undamaged benches, the copies built at the limit, the damaged copies) go into one
layout on a grid GAP apart, each with its own taps; one DRC run checks them all, and each marker is
given to the copy whose box holds it (attribute()); a marker in no copy's box is a fault too. A
damaged copy must show a marker of each rule in its case's `rules` within NEAR of the moved edge,
and no rule outside `rules` and `allow`; its figure at the site (measure(), klayout.db) must be one
step past the limit and the figure of the copy it starts from at the limit. A copy at the limit
must show no marker.

Lengths in nm (the layout's dbu is 1 nm); marker boxes from flow/drc.py are in um.
"""
import argparse
import json
import sys
import time
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pinaccess import tech_values  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TECH = ROOT / "tech" / "swarl7t.tech"
GRID = int(tech_values(TECH)["rule.grid"])
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Via1": (19, 0), "Metal2": (10, 0), "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}
TEXT = (8, 25)
GAP = 10000  # nm between copies: far past any rule's reach except LU (each copy has its own taps)
NEAR = 500  # nm: a damaged copy's marker of its rule must lie this close to the moved edge


def rule(key):
    return int(tech_values(TECH)[f"rule.{key}"])


# ---------------------------------------------------------------- copies of built cells

def read_cell(path):
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    shapes = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region()
        for q in top.begin_shapes_rec(li).each():
            if not q.shape().is_text():
                r.insert(q.shape().polygon.transformed(q.trans()))
        shapes[(info.layer, info.datatype)] = r
    texts = []
    if ly.find_layer(*TEXT) is not None:
        for s in top.shapes(ly.find_layer(*TEXT)).each():
            if s.is_text():
                texts.append((s.text.string, s.text.x, s.text.y))
    width = shapes[LAYERS["prBoundary"]].bbox().width()
    height = shapes[LAYERS["prBoundary"]].bbox().height()
    return {"shapes": shapes, "texts": texts, "width": width, "height": height}


class Copy:
    """A flat piece of layout: one merged db.Region per (layer, datatype) and the labels."""

    def __init__(self):
        self.shapes = {}
        self.texts = []

    def place(self, cell, trans):
        for k, r in cell["shapes"].items():
            self.shapes.setdefault(k, db.Region()).insert(r.transformed(trans))
        for s, x, y in cell["texts"]:
            p = trans * db.Point(x, y)
            self.texts.append((s, p.x, p.y))

    def merge(self):
        self.shapes = {k: r.merged() for k, r in self.shapes.items()}
        return self

    def clone(self):
        c = Copy()
        c.shapes = {k: r.dup() for k, r in self.shapes.items()}
        c.texts = list(self.texts)
        return c

    def layer(self, name):
        return self.shapes.setdefault(LAYERS[name], db.Region())

    def set(self, name, region):
        self.shapes[LAYERS[name]] = region.merged()

    def bbox(self):
        b = db.Box()
        for r in self.shapes.values():
            b += r.bbox()
        return b


def strip(cells, lab):
    """lab between two taps (R0), the left tap at x = 0, as flow/assemble.py strips places them."""
    c, x = Copy(), 0
    for name in ("tap", lab, "tap"):
        c.place(cells[name], db.Trans(x, 0))
        x += cells[name]["width"]
    return c.merge()


def facing_taps(cells):
    """Two taps facing across VSS: one in R0 above, one in MX below (a mirrored row's tap)."""
    c = Copy()
    c.place(cells["tap"], db.Trans(0, 0))
    c.place(cells["tap"], db.Trans(db.Trans.M0, 0, 0))
    return c.merge()


BENCHES = {"xor2": lambda cells: strip(cells, "xor2_x1"), "mfa": lambda cells: strip(cells, "mfa_x1"),
           "xnorxor": lambda cells: strip(cells, "xnorxor_x1"), "taps": facing_taps}
CELLS = ("tap", "xor2_x1", "mfa_x1", "xnorxor_x1")


# ---------------------------------------------------------------- edits (each returns the box it touched)

class EditError(Exception):
    """An edit that does not find the geometry it names (the cells changed)."""


def _polygon_at(region, p, what):
    hits = [q for q in region.each() if q.inside(p)]
    if len(hits) != 1:
        raise EditError(f"{what}: {len(hits)} polygons hold ({p.x}, {p.y})")
    return hits[0]


def _edge_at(region, p, what):
    hits = []
    for q in region.each():
        for e in q.each_edge():
            if e.contains(p) and p != e.p1 and p != e.p2:
                hits.append(e)
    if len(hits) != 1:
        raise EditError(f"{what}: {len(hits)} polygon edges pass through ({p.x}, {p.y})")
    return hits[0]


def move_edge(copy, layer, at, d):
    """Move the (merged) polygon edge of layer through point `at` by d nm along its normal: d > 0
    in +x for a vertical edge, +y for a horizontal one. The strip between the old and the new line
    is removed when it lies inside the polygon, added otherwise (so the edge moves in or out)."""
    r = copy.layer(layer)
    e = _edge_at(r, db.Point(*at), f"{layer} edge")
    if e.dx() == 0:
        y0, y1 = sorted((e.p1.y, e.p2.y))
        x = e.p1.x
        strip = db.Box(min(x, x + d), y0, max(x, x + d), y1)
    elif e.dy() == 0:
        x0, x1 = sorted((e.p1.x, e.p2.x))
        y = e.p1.y
        strip = db.Box(x0, min(y, y + d), x1, max(y, y + d))
    else:
        raise EditError(f"{layer} edge at {at} is not Manhattan")
    s = db.Region(strip)
    inside = not (r & s).is_empty()
    copy.set(layer, r - s if inside else r + s)
    return strip, "v" if e.dx() == 0 else "h"


def shift(copy, layer, at, dx, dy):
    """Move the polygon of layer that holds point `at` by (dx, dy)."""
    r = copy.layer(layer)
    q = _polygon_at(r, db.Point(*at), f"{layer} shape")
    copy.set(layer, (r - db.Region(q)) + db.Region(q.moved(dx, dy)))
    return q.bbox() + q.moved(dx, dy).bbox(), "h" if dy else "v"


def replace(copy, layer, at, box):
    """Replace the polygon of layer that holds point `at` by box (x0, y0, x1, y1)."""
    r = copy.layer(layer)
    q = _polygon_at(r, db.Point(*at), f"{layer} shape")
    b = db.Box(*box)
    copy.set(layer, (r - db.Region(q)) + db.Region(b))
    return q.bbox() + b, None


def remove(copy, layer, at):
    r = copy.layer(layer)
    q = _polygon_at(r, db.Point(*at), f"{layer} shape")
    copy.set(layer, r - db.Region(q))
    return q.bbox(), None


def add(copy, layer, box):
    b = db.Box(*box)
    copy.set(layer, copy.layer(layer) + db.Region(b))
    return b, None


OPS = {"edge": move_edge, "shift": shift, "replace": replace, "remove": remove, "add": add}


def apply(copy, edits):
    """Apply edits [(op, layer, args...)]; the pins (Metal1 pin, 8/2) stay inside Metal1, as drawn.
    Returns the box of all the edits (the site of the damage) and the orientation of the edges
    whose distance the last edit changed ("v", "h" or None)."""
    site, orient = db.Box(), None
    for op, layer, *args in edits:
        box, orient = OPS[op](copy, layer, *args)
        site += box
    copy.set("Metal1.pin", copy.layer("Metal1.pin") & copy.layer("Metal1"))
    return site, orient


# ---------------------------------------------------------------- what is measured at the site

def _pairs(ep, window, orient):
    """Distances of the edge pairs with an edge in the window (parallel to the moved edge)."""
    def inside(e):
        return (window.left <= max(e.p1.x, e.p2.x) and min(e.p1.x, e.p2.x) <= window.right
                and window.bottom <= max(e.p1.y, e.p2.y) and min(e.p1.y, e.p2.y) <= window.top)

    def along(e):
        return orient is None or all((x.dx() == 0) if orient == "v" else (x.dy() == 0) for x in (e.first, e.second))

    return [e.distance() for e in ep.each() if along(e) and (inside(e.first) or inside(e.second))]


def measure(copy, how, window, orient=None, pick=min):
    """The figure a rule judges, taken at the site with klayout.db's checks (up to 1 um): the
    smallest pair that touches the window, of edges parallel to the moved one (orient "v": vertical
    edges, "h": horizontal): width/space/sep/enc in nm; area in nm2 (the polygons that touch the
    window); size as the cut's (width, height); offgrid as the largest coordinate off the grid.
    pick: min for a rule with a lower limit, max for one with an upper limit."""
    kind, *a = how
    L = {n: copy.layer(n) for n in LAYERS}

    def expr(x):
        return x(L) if callable(x) else L[x]

    reach = 1000
    if kind == "width":
        d = _pairs(expr(a[0]).width_check(reach), window, orient)
    elif kind == "space":
        d = _pairs(expr(a[0]).space_check(reach), window, orient)
    elif kind == "sep":
        d = _pairs(expr(a[0]).separation_check(expr(a[1]), reach), window, orient)
    elif kind == "enc":
        metric = db.Metrics.Projection if len(a) > 2 and a[2] == "projection" else db.Metrics.Euclidian
        d = _pairs(expr(a[0]).enclosing_check(expr(a[1]), reach, metric), window, orient)
        inner = expr(a[1]) & db.Region(window)
        outside = inner - expr(a[0])
        if not outside.is_empty():
            d.append(0)
    elif kind == "area":
        c = window.center()
        d = [q.area() for q in expr(a[0]).each() if q.inside(c) or q.bbox().overlaps(window)]
    elif kind == "size":
        d = [(q.bbox().width(), q.bbox().height()) for q in expr(a[0]).each() if q.bbox().overlaps(window)]
        return d[0] if len(d) == 1 else None
    elif kind == "offgrid":
        pts = [p for q in expr(a[0]).each() if q.bbox().overlaps(window) for p in q.each_point_hull()]
        return max((p.x % GRID) or (p.y % GRID) for p in pts) if pts else None
    else:
        raise ValueError(kind)
    return pick(d) if d else None


# ---------------------------------------------------------------- the cases

class Case:
    """One rule, one damage. rules: names the deck must report near the site; allow: names it may
    also report in this copy (side effects the geometry or the deck makes unavoidable: why).
    how: what measure() takes at the site; limit and side: the rule's value and the side of it the
    damage goes past ("lower": a minimum, "upper": a maximum or the width where a rule starts to
    apply, "rule": a yes/no rule such as the grid)."""

    def __init__(self, id, rules, layer, bench, what, damage, how, limit, side, at_limit=(), allow=(),
                 why="", note=""):
        self.id, self.rules, self.layer, self.bench, self.what = id, list(rules), layer, bench, what
        self.damage, self.how, self.limit, self.side = damage, how, limit, side
        self.at_limit, self.allow, self.why, self.note = list(at_limit), list(allow), why, note

    def pick(self):
        return max if self.side == "upper" else min

    def limit_name(self):
        """The copy that is exactly at the limit: the undamaged bench, or one built at the limit."""
        return f"{self.id}@limit" if self.at_limit else self.bench

    def at_the_limit(self, before):
        """None when the figure measured on the copy at the limit sits on the limit (an area within
        one step of it: `one_step_past` checks the step), else what is wrong."""
        kind, lim = self.how[0], self.limit
        if before is None:
            return "nothing measured at the site"
        if kind == "size":
            return None if before == (lim, lim) else f"the cut is {before}, not {lim} x {lim}"
        if kind == "offgrid":
            return None if before == 0 else f"{before} nm off the grid"
        if kind == "area":
            return None if before >= lim else f"area {before} below {lim}"
        return None if before == lim else f"{before} nm, not the limit {lim} nm"

    def one_step_past(self, before, after):
        """None when the damaged copy's figure is one step past the limit on the case's side, else what
        is wrong. One step: GRID nm for a length; for an area, the area one edge moved by GRID takes
        away (the copy at the limit lies less than that over the limit)."""
        kind, lim, g = self.how[0], self.limit, GRID
        if after is None or before is None:
            return "nothing measured at the site"
        if kind == "size":
            want = {"upper": lim + g, "lower": lim - g}[self.side]
            ok = want in after and set(after) <= {lim, want}
            return None if ok else f"the cut is {after}, not {want} on one side"
        if kind == "offgrid":
            return None if 0 < after < g else f"{after} nm off the grid"
        if kind == "area":
            return None if after < lim <= before else f"area {before} -> {after} does not cross {lim}"
        want = lim + g if self.side == "upper" else lim - g
        return None if after == want else f"{after} nm, not {want} nm"


def cases():
    g = GRID
    p_gate = lambda L: L["GatPoly"] & L["Activ"] & L["pSD"]  # noqa: E731
    n_activ_in_nwell = lambda L: (L["Activ"] & L["NWell"]) - L["pSD"]  # noqa: E731
    p_activ_pwell = lambda L: (L["Activ"] & L["pSD"]) - L["NWell"]  # noqa: E731
    n_activ_pwell = lambda L: L["Activ"] - L["pSD"] - L["NWell"]  # noqa: E731
    p_activ_nwell = lambda L: L["Activ"] & L["pSD"] & L["NWell"]  # noqa: E731
    n_gate = lambda L: (L["GatPoly"] & L["Activ"]) - L["pSD"]  # noqa: E731
    cont_on_gat = lambda L: L["Cont"] & L["GatPoly"]  # noqa: E731
    cont_on_act = lambda L: L["Cont"] & L["Activ"]  # noqa: E731
    # xor2 strip: the left tap at x 0..960, swarl_xor2_x1 at 960..5280, the right tap at 5280..6240.
    # mfa strip: swarl_mfa_x1 at 960..9120. Coordinates below are the strip's (nm).
    return [
        # ------------------------------------------------ Activ
        Case("Act.a-width", ["Act.a"], "Activ", "xor2",
             "a 150 nm wide Activ finger under the left tap's NWell tie (built at the limit), its right edge 5 nm in",
             [("edge", "Activ", (555, 2100), -g)], ("width", "Activ"), rule("Act_a"), "lower",
             at_limit=[("add", "Activ", (405, 1990, 555, 2290))],
             note="no built cell draws Activ narrower than 0.34 um"),
        Case("Act.b-space", ["Act.b"], "Activ", "xor2",
             "the NMOS Activ right of the break grown 5 nm left (space 0.205)",
             [("edge", "Activ", (2595, 500), -g)], ("space", "Activ"), rule("Act_b"), "lower"),
        Case("Act.c-extension", ["Act.c"], "Activ", "xor2",
             "the NMOS end diffusion left of gate B cut to 0.23 um past the gate, its Cont removed (built at "
             "the limit), then its edge 5 nm further in (0.225)",
             [("edge", "Activ", (1175, 500), g)], ("enc", "Activ", "GatPoly", "projection"), rule("Act_c"),
             "lower", at_limit=[("remove", "Cont", (1200, 760)), ("edge", "Activ", (1065, 500), 110)],
             note="every built end diffusion holds a Cont and extends 0.34 um"),
        Case("Act.d-area", ["Act.d"], "Activ", "xor2",
             "the left tap's NWell tie made 400 x 305 nm = 0.122 um2 (built at the limit), its lower edge "
             "5 nm up (0.120 um2)",
             [("edge", "Activ", (480, 2305), g)], ("area", "Activ"), rule("Act_d"), "lower",
             at_limit=[("replace", "Activ", (480, 2460), (280, 2305, 680, 2610))],
             note="the smallest built Activ is 0.1632 um2"),
        # ------------------------------------------------ GatPoly
        Case("Gat.a-width", ["Gat.a"], "GatPoly", "xor2",
             "gate B narrowed 5 nm from the left (0.125)",
             [("edge", "GatPoly", (1405, 500), g)], ("width", "GatPoly"), rule("Gat_a"), "lower",
             allow=["Gat.a1", "Gat.a2"],
             why="Gat.a1 and Gat.a2 are the 1.2 V NFET's and PFET's channel-length rules, the same 0.13 um"),
        Case("Gat.b-space", ["Gat.b"], "GatPoly", "xor2",
             "gate B's contact pad grown 5 nm right toward gate A (0.175)",
             [("edge", "GatPoly", (1735, 1600), g)], ("space", "GatPoly"), rule("Gat_b"), "lower"),
        Case("Gat.c-endcap", ["Gat.c"], "GatPoly", "xor2",
             "gate B's end cap over the PMOS cut 5 nm (0.175 past Activ)",
             [("edge", "GatPoly", (1470, 2850), -g)], ("enc", "GatPoly", "Activ", "projection"), rule("Gat_c"),
             "lower"),
        Case("Gat.d-space-to-Activ", ["Gat.d"], "GatPoly", "xor2",
             "gate B's contact pad grown 5 nm up toward the PMOS Activ (0.065)",
             [("edge", "GatPoly", (1650, 1780), g)], ("sep", "GatPoly", "Activ"), rule("Gat_d"), "lower"),
        Case("Gat.e-area", ["Gat.e"], "GatPoly", "xor2",
             "a 300 x 300 nm = 0.09 um2 GatPoly piece in the left tap (built at the limit), its top edge 5 nm "
             "down (0.0885 um2)",
             [("edge", "GatPoly", (480, 1200), -g)], ("area", "GatPoly"), rule("Gat_e"), "lower",
             at_limit=[("add", "GatPoly", (330, 900, 630, 1200))],
             note="the smallest built GatPoly piece is 0.2083 um2"),
        # ------------------------------------------------ Cont
        Case("Cnt.a-larger", ["Cnt.a"], "Cont", "xor2",
             "the left tap's NWell-tie Cont grown 5 nm up and 5 nm right (0.165 x 0.165)",
             [("edge", "Cont", (480, 2540), g), ("edge", "Cont", (560, 2460), g)], ("size", "Cont"), rule("Cnt_a"),
             "upper", allow=["CntB.a", "CntB.a1"],
             why="the extra deck takes every Cont of more than 0.16 x 0.16 um2 for a ContBar: one wider "
                       "than 0.16 both ways is too wide for a ContBar (CntB.a), one shorter than 0.34 too short "
                       "(CntB.a1)"),
        Case("Cnt.a-smaller", ["Cnt.a"], "Cont", "xor2",
             "the left tap's NWell-tie Cont shrunk 5 nm from the top and 5 nm from the right (0.155 x 0.155)",
             [("edge", "Cont", (480, 2540), -g), ("edge", "Cont", (560, 2460), -g)], ("size", "Cont"),
             rule("Cnt_a"), "lower"),
        Case("Cnt.a-one-edge-out", ["CntB.a1"], "Cont", "xor2",
             "the left tap's NWell-tie Cont grown 5 nm up only (0.16 x 0.165): the deck takes a Cont that is "
             "not square for a ContBar, and one 0.165 long is shorter than a ContBar may be (CntB.a1, 0.34)",
             [("edge", "Cont", (480, 2540), g)], ("size", "Cont"), rule("Cnt_a"), "upper",
             note="the same Cont shrunk 5 nm on one side only (0.16 x 0.155) is reported by no rule of the "
                  "deck: Cnt.a judges square Conts only and the ContBar rules start above 0.16 x 0.16"),
        Case("Cnt.b-space", ["Cnt.b", "M1.c", "Cnt.h"], "Cont", "xor2",
             "the NMOS VSS-side Cont under the n1 wire moved 5 nm up toward the Cont above it (0.175); it "
             "then sticks 5 nm out of its 0.16 um Metal1 wire",
             [("shift", "Cont", (2235, 420), 0, g)], ("space", "Cont"), rule("Cnt_b"), "lower",
             allow=["M1.c1"],
             why="every Cont pair at 0.18 sits in two 0.16 um Metal1 wires 0.18 apart: a Cont moved "
                       "5 nm leaves its wire (M1.c, and the extra deck's Cnt.h: Cont not covered by Metal1; "
                       "its M1.c1 says the same) or its wire must move (M1.b)"),
        Case("Cnt.c-Activ-enclosure", ["Cnt.c"], "Cont", "xor2",
             "the NMOS Activ's lower edge moved 5 nm up (Cont enclosure 0.065)",
             [("edge", "Activ", (1500, 270), g)], ("enc", "Activ", "Cont"), rule("Cnt_c"), "lower"),
        Case("Cnt.d-GatPoly-enclosure", ["Cnt.d"], "Cont", "xor2",
             "gate B's contact pad's top edge moved 5 nm down (Cont enclosure 0.065)",
             [("edge", "GatPoly", (1650, 1780), -g)], ("enc", "GatPoly", "Cont"), rule("Cnt_d"), "lower"),
        Case("Cnt.e-Cont-on-GatPoly-to-Activ", ["Cnt.e", "Cnt.d"], "Cont", "xor2",
             "gate B's pad Cont moved 5 nm up toward the PMOS Activ (0.135), its Metal1 end cap above "
             "with it",
             [("edge", "Metal1", (1600, 1760), g), ("shift", "Cont", (1585, 1630), 0, g)],
             ("sep", cont_on_gat, "Activ"), rule("Cnt_e"), "lower",
             why="Cnt.e (0.14) = Gat.d (0.07) + Cnt.d (0.07) on every pad: the Cont moved toward Activ "
                       "leaves its pad's enclosure (Cnt.d); the pad moved instead breaks Gat.d"),
        Case("Cnt.f-Cont-on-Activ-to-GatPoly", ["Cnt.f"], "Cont", "xor2",
             "gate B widened 5 nm left toward the n1 Conts (0.105)",
             [("edge", "GatPoly", (1405, 500), -g)], ("sep", cont_on_act, "GatPoly"), rule("Cnt_f"), "lower"),
        # ------------------------------------------------ Metal1
        Case("M1.a-width", ["M1.a"], "Metal1", "xor2",
             "the VSS stub from the rail to the Cont at x 1.645 narrowed 5 nm from the left (0.155)",
             [("edge", "Metal1", (1645, 250), g)], ("width", "Metal1"), rule("M1_a"), "lower"),
        Case("M1.b-space", ["M1.b"], "Metal1", "xor2",
             "the Metal1 pad over that Cont grown 5 nm up toward the n1 wire (0.175)",
             [("edge", "Metal1", (1700, 500), g)], ("space", "Metal1"), rule("M1_b"), "lower"),
        Case("M1.c1-endcap", ["M1.c1"], "Metal1", "xor2",
             "the n1 wire's end cap over its NMOS Cont cut 5 nm (0.045; the Cont's other sides are 0)",
             [("edge", "Metal1", (1085, 760), g)], ("enc", "Metal1", "Cont", "projection"), rule("M1_c1"),
             "lower"),
        Case("M1.d-area", ["M1.d"], "Metal1", "xnorxor",
             "the 0.09015 um2 Metal1 pin piece of swarl_xnorxor_x1 shortened 5 nm from the left (0.08935)",
             [("edge", "Metal1", (2155, 1630), g)], ("area", "Metal1"), rule("M1_d"), "lower",
             note="drawn at 0.09015 um2, less than one step (5 nm x 0.16 um = 0.0008 um2) over"),
        Case("M1.e-wide-line", ["M1.e"], "Metal1", "xor2",
             "the VSS rail's top edge between two stubs moved 5 nm up: the rail 0.305 wide, so M1.e "
             "(0.22 to a line wider than 0.30) applies to the n1 wire 0.185 above it",
             [("edge", "Metal1", (2500, 150), g)], ("width", "Metal1"), rule("M1_e_w"), "upper",
             note="rails are drawn exactly 0.30 wide (row.rail_width), at the width where M1.e starts"),
        # ------------------------------------------------ Via1 / Metal2 (swarl_mfa_x1 draws Metal2)
        Case("V1.a-larger", ["V1.a"], "Via1", "mfa",
             "the cn Via1 at x 7.42 grown 5 nm left (0.195 x 0.19)",
             [("edge", "Via1", (7420, 1150), -g)], ("size", "Via1"), rule("V1_a"), "upper"),
        Case("V1.a-smaller", ["V1.a"], "Via1", "mfa",
             "the same Via1 shrunk 5 nm from the right (0.185 x 0.19)",
             [("edge", "Via1", (7610, 1150), -g)], ("size", "Via1"), rule("V1_a"), "lower"),
        Case("V1.b-space", ["V1.b", "M2.b"], "Via1", "mfa",
             "the CI Via1 below the cn Via1 (0.225 apart) with its Metal1 and Metal2 top edges moved 5 nm "
             "up (built at the limit: Via1 0.22, Metal2 0.21), then 5 nm more (Via1 0.215)",
             [("shift", "Via1", (1725, 1635), 0, g), ("edge", "Metal1", (1800, 1740), g),
              ("edge", "Metal2", (2500, 1735), g)], ("space", "Via1"), rule("V1_b"), "lower",
             at_limit=[("shift", "Via1", (1725, 1630), 0, g), ("edge", "Metal1", (1800, 1735), g),
                       ("edge", "Metal2", (2500, 1730), g)],
             why="the two Via1 sit in Metal2 wires 0.215 apart whose enclosure is 0.005: a Via1 one "
                       "step closer than 0.22 needs its Metal2 one step closer than M2.b too (or M2.c breaks)",
             note="the closest built Via1 pair is 0.225 apart"),
        Case("V1.c-Metal1-enclosure", ["V1.c"], "Via1", "mfa",
             "the Metal1 landing under the cn Via1 at x 7.42: its lower edge 5 nm up (enclosure 0.005)",
             [("edge", "Metal1", (7500, 1045), g)], ("enc", "Metal1", "Via1"), rule("V1_c"), "lower",
             allow=["V1.c1"], why="the extra deck's V1.c1 also reports a Metal1 enclosure under 0.01"),
        Case("V1.c1-Metal1-endcap", ["V1.c1"], "Via1", "mfa",
             "the Metal1 end cap right of the cn Via1 at (1.63, 1.95) cut 5 nm (0.045; the other sides 0.01)",
             [("edge", "Metal1", (1870, 2000), -g)], ("enc", "Metal1", "Via1", "projection"), rule("V1_c1"),
             "lower"),
        Case("M2.a-width", ["M2.a"], "Metal2", "mfa",
             "the cn Metal2 wire's left edge (x 1.115) moved 5 nm right (0.195)",
             [("edge", "Metal2", (1115, 1500), g)], ("width", "Metal2"), rule("M2_a"), "lower"),
        Case("M2.b-space", ["M2.b"], "Metal2", "mfa",
             "the CI Metal2 wire's top edge moved 5 nm up (built at the limit: 0.21 from cn), then 5 nm more "
             "(0.205)",
             [("edge", "Metal2", (2500, 1735), g)], ("space", "Metal2"), rule("M2_b"), "lower",
             at_limit=[("edge", "Metal2", (2500, 1730), g)], note="drawn 0.215, one step over"),
        Case("M2.c-enclosure", ["M2.c"], "Metal2", "mfa",
             "the CI Metal2 wire moved 5 nm up over the CI Via1 at x 1.63 (built at the limit: its top edge "
             "up, enclosure 0.01 / 0.005 at the lower edge), then its lower edge 5 nm up (enclosure 0)",
             [("edge", "Metal2", (2500, 1530), g)], ("enc", "Metal2", "Via1"), rule("M2_c"), "lower",
             at_limit=[("edge", "Metal2", (2500, 1730), g)],
             note="the lower edge sits at 0.005 as drawn; the top edge moves first so that the wire stays "
                  "0.20 wide (M2.a) when the lower edge moves"),
        Case("M2.c1-endcap", ["M2.c1"], "Metal2", "mfa",
             "the CI Metal2 wire's end cap left of its Via1 at x 1.63 cut 5 nm (0.045)",
             [("edge", "Metal2", (1580, 1630), g)], ("enc", "Metal2", "Via1", "projection"), rule("M2_c1"),
             "lower"),
        Case("M2.d-area", ["M2.d"], "Metal2", "mfa",
             "a 360 x 400 nm = 0.144 um2 Metal2 piece in the left tap (built at the limit), its top edge 5 nm "
             "down (0.142 um2)",
             [("edge", "Metal2", (480, 1300), -g)], ("area", "Metal2"), rule("M2_d"), "lower",
             at_limit=[("add", "Metal2", (300, 900, 660, 1300))],
             note="the smallest built Metal2 piece is 0.769 um2"),
        # ------------------------------------------------ NWell
        Case("NW.c-P+Activ-enclosure", ["NW.c"], "NWell", "xor2",
             "the NWell's lower edge moved up to 0.31 below the PMOS Activ (built at the limit), then 5 nm "
             "more (0.305)",
             [("edge", "NWell", (3000, 1540), g)], ("enc", "NWell", p_activ_nwell), rule("NW_c"), "lower",
             at_limit=[("edge", "NWell", (3000, 1380), 160)], note="drawn 0.47"),
        Case("NW.d-space-to-N+Activ", ["NW.d"], "NWell", "xor2",
             "the NWell's lower edge moved down to 0.31 above the NMOS Activ (built at the limit), then 5 nm "
             "more (0.305)",
             [("edge", "NWell", (3000, 1220), -g)], ("sep", "NWell", n_activ_pwell), rule("NW_d"), "lower",
             at_limit=[("edge", "NWell", (3000, 1380), -160)], note="drawn 0.47"),
        Case("NW.e-tie-enclosure", ["NW.e"], "NWell", "xor2",
             "the left tap's NWell tie grown 5 nm left toward the NWell's edge (0.235)",
             [("edge", "Activ", (240, 2460), -g)], ("enc", "NWell", n_activ_in_nwell), rule("NW_e"), "lower"),
        Case("NW.f-space-to-substrate-tie", ["NW.f"], "NWell", "taps",
             "the upper tap's NWell lower edge moved down to 0.24 above its substrate tie (built at the "
             "limit), then 5 nm more (0.235)",
             [("edge", "NWell", (480, 805), -g)], ("sep", "NWell", p_activ_pwell), rule("NW_f"), "lower",
             at_limit=[("edge", "NWell", (480, 1380), -575)], note="drawn 0.815"),
        # ------------------------------------------------ pSD
        Case("pSD.a-width", ["pSD.a"], "pSD", "xor2",
             "the left tap's pSD band (0.31 wide) narrowed 5 nm from below (0.305)",
             [("edge", "pSD", (400, 2660), g)], ("width", "pSD"), rule("pSD_a"), "lower"),
        Case("pSD.b-space", ["pSD.b"], "pSD", "taps",
             "of two taps facing across VSS (pSD 0.31 apart), the upper tap's substrate-tie pSD grown 5 nm "
             "down (0.305)",
             [("edge", "pSD", (480, 155), -g)], ("space", "pSD"), rule("pSD_b"), "lower"),
        Case("pSD.c-P+Activ-in-NWell", ["pSD.c"], "pSD", "xor2",
             "swarl_xor2_x1's pSD left edge moved 5 nm right (0.175 round the PMOS Activ)",
             [("edge", "pSD", (885, 2000), g)], ("enc", "pSD", p_activ_nwell), rule("pSD_c"), "lower"),
        Case("pSD.c1-P+Activ-in-PWell", ["pSD.c1"], "pSD", "xor2",
             "the left tap's substrate-tie pSD: its lower edge 5 nm up (0.025)",
             [("edge", "pSD", (480, 155), g)], ("enc", "pSD", p_activ_pwell), rule("pSD_c1"), "lower"),
        Case("pSD.d-space-to-N+Activ", ["pSD.d"], "pSD", "xor2",
             "the left tap's substrate-tie pSD grown right to 0.18 from the NMOS Activ (built at the limit), "
             "then 5 nm more (0.175)",
             [("edge", "pSD", (885, 400), g)], ("sep", "pSD", n_activ_pwell), rule("pSD_d"), "lower",
             at_limit=[("edge", "pSD", (800, 400), 85)], note="drawn 0.265 (tap beside a cell)"),
        Case("pSD.d1-space-to-N+Activ-in-NWell", ["pSD.d1"], "pSD", "xor2",
             "the left tap's NWell tie grown 5 nm up toward the pSD band (0.025)",
             [("edge", "Activ", (480, 2630), g)], ("sep", "pSD", n_activ_in_nwell), rule("pSD_d1"), "lower"),
        Case("pSD.k-area", ["pSD.k"], "pSD", "xor2",
             "the left tap's substrate-tie pSD narrowed to 570 x 440 nm = 0.2508 um2 (built within one step of "
             "the limit), then its right edge 5 nm in (0.2486 um2)",
             [("edge", "pSD", (770, 400), -g)], ("area", "pSD"), rule("pSD_k"), "lower",
             at_limit=[("edge", "pSD", (160, 400), 40), ("edge", "pSD", (800, 400), -30)],
             note="the smallest built pSD piece is 0.2816 um2; no rectangle round the tie is exactly 0.25 um2 "
                  "on the 5 nm grid, so the copy at the limit is 0.0008 um2 over it, less than one step"),
        Case("pSD.i-PFET-gate-enclosure", ["pSD.i"], "pSD", "xor2",
             "swarl_xor2_x1's pSD lower edge moved 5 nm up (0.295 round the PFET gates)",
             [("edge", "pSD", (3000, 1550), g)], ("enc", "pSD", p_gate), rule("pSD_i"), "lower"),
        Case("pSD.j-space-to-NFET-gate", ["pSD.j"], "pSD", "xor2",
             "swarl_xor2_x1's pSD lower edge moved down to 0.30 above the NFET gates (built at the limit), "
             "then 5 nm more (0.295)",
             [("edge", "pSD", (3000, 1210), -g)], ("sep", "pSD", n_gate), rule("pSD_j"), "lower",
             at_limit=[("edge", "pSD", (3000, 1550), -340)], note="drawn 0.605"),
        # ------------------------------------------------ the grid
        Case("offgrid-Metal1", ["metal1_drw_Offgrid"], "Metal1", "xor2",
             "the left tap's VDD stub's right edge moved 1 nm (off the 5 nm grid)",
             [("edge", "Metal1", (610, 2500), 1)], ("offgrid", "Metal1"), GRID, "rule"),
    ]


# ---------------------------------------------------------------- the layouts and the runs

class Piece:
    """One copy in a layout: kind "bench" (a built cell between taps, undamaged), "limit" (built at
    a rule's limit) or "damaged"; site and orient: where the damage is (damaged copies)."""

    def __init__(self, name, kind, case, copy, site=None, orient=None):
        self.name, self.kind, self.case, self.copy, self.site, self.orient = name, kind, case, copy, site, orient


def build(gds_dir=ROOT / "build" / "gds", only=None):
    """Every piece: the benches, the copies built at the limit and the damaged copies (of the cases
    whose id is in `only`, default all)."""
    cells = {n: read_cell(Path(gds_dir) / f"{n}.gds") for n in CELLS}
    bench = {k: f(cells) for k, f in BENCHES.items()}
    out = [Piece(k, "bench", None, c) for k, c in bench.items()]
    for case in cases():
        if only is not None and case.id not in only:
            continue
        base = bench[case.bench].clone()
        if case.at_limit:
            apply(base, case.at_limit)
            out.append(Piece(case.limit_name(), "limit", case, base.clone()))
        dam = base.clone()
        site, orient = apply(dam, case.damage)
        out.append(Piece(case.id, "damaged", case, dam, site, orient))
    return out


def write(pieces, path, top, columns=6):
    """The pieces on a grid GAP apart in one flat top cell; returns {name: (offset, box)} (nm, top)."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    pitch_x = max(p.copy.bbox().width() for p in pieces) + GAP
    pitch_y = max(p.copy.bbox().height() for p in pieces) + GAP
    where = {}
    for i, p in enumerate(pieces):
        b = p.copy.bbox()
        dx = (i % columns) * pitch_x - b.left
        dy = -(i // columns) * pitch_y - b.bottom
        for (l, d), r in p.copy.shapes.items():
            cell.shapes(ly.layer(l, d)).insert(r.moved(dx, dy))
        for s, x, y in p.copy.texts:
            cell.shapes(ly.layer(*TEXT)).insert(db.Text(s, db.Trans(x + dx, y + dy)))
        where[p.name] = ((dx, dy), b.moved(dx, dy))
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    return where


def attribute(result, where):
    """{piece name: [(rule, marker box in nm in the piece's own coordinates)]} for every marker of a
    run_drc result; markers in no piece's box (GAP/2 around it) go to "(nowhere)"."""
    out = {n: [] for n in where}
    out["(nowhere)"] = []
    for v in result["violations"]:
        for w in v["where"]:
            box = db.Box(*[int(round(c * 1000)) for c in w])
            owner = [n for n, (_o, b) in where.items() if b.enlarged(GAP // 2, GAP // 2).contains(box.center())]
            if len(owner) != 1:
                out["(nowhere)"].append((v["rule"], box))
                continue
            (dx, dy), _b = where[owner[0]]
            out[owner[0]].append((v["rule"], box.moved(-dx, -dy)))
    return out


def judge(pieces, markers):
    """{piece name: verdict}: rules found, marker boxes (um), ok; for a damaged piece also the rules
    found near the site, the case's rules missing there, the rules found that the case neither names
    nor allows, and the figure at the site before (on the piece at the limit) and after the damage."""
    out = {}
    at_limit = {p.name: p for p in pieces if p.kind != "damaged"}
    for p in pieces:
        found = markers.get(p.name, [])
        rules = sorted({r for r, _b in found})
        where = [(r, [round(x / 1000, 3) for x in (b.left, b.bottom, b.right, b.top)]) for r, b in found]
        v = {"kind": p.kind, "case": p.case.id if p.case else None, "rules": rules, "markers": where}
        if p.kind != "damaged":
            v["ok"] = not found
        else:
            c, zone = p.case, p.site.enlarged(NEAR, NEAR)
            near = sorted({r for r, b in found if b.overlaps(zone) or b.touches(zone)})
            v["near"] = near
            v["missing"] = [r for r in c.rules if r not in near]
            v["extra"] = [r for r in rules if r not in c.rules and r not in c.allow]
            window = _window(p.site, p.orient)
            v["before"] = measure(at_limit[c.limit_name()].copy, c.how, window, p.orient, c.pick())
            v["after"] = measure(p.copy, c.how, window, p.orient, c.pick())
            v["figures"] = c.one_step_past(v["before"], v["after"])
            v["ok"] = not v["missing"] and not v["extra"] and v["figures"] is None
        out[p.name] = v
    stray = markers.get("(nowhere)", [])
    out["(nowhere)"] = {"kind": "stray", "case": None, "ok": not stray, "rules": sorted({r for r, _b in stray}),
                        "markers": [(r, [x / 1000 for x in (b.left, b.bottom, b.right, b.top)]) for r, b in stray]}
    return out


def _window(site, orient):
    """Where the figure is taken: the site, one grid step wider across the moved edge and 1 nm
    shorter along it (so the unmoved stretches beside it do not count)."""
    if orient == "h":
        return db.Box(site.left + 1, site.bottom - GRID, site.right - 1, site.top + GRID)
    if orient == "v":
        return db.Box(site.left - GRID, site.bottom + 1, site.right + GRID, site.top - 1)
    return site.enlarged(GRID, GRID)


class Checked:
    """The outcome of check(): the pieces, the run_drc result, the verdict per piece, the seconds."""

    def __init__(self, pieces, result, verdicts, seconds):
        self.pieces, self.result, self.verdicts, self.seconds = pieces, result, verdicts, seconds


def check(out_dir, gds_dir=ROOT / "build" / "gds", only=None):
    """Build the pieces, write them into one layout, run the kit's DRC on it once (flow/drc.py
    run_drc, as the sign-off tests call it), give each marker to its piece and judge every piece."""
    from drc import run_drc
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    pieces = build(gds_dir, only)
    gds = out_dir / "drc_rules.gds"
    where = write(pieces, gds, "drc_rules")
    t = time.monotonic()
    result = run_drc(str(gds), "drc_rules", str(out_dir / "drc"))
    seconds = round(time.monotonic() - t, 1)
    return Checked(pieces, result, judge(pieces, attribute(result, where)), seconds)


def fmt(v):
    if v is None:
        return "-"
    if isinstance(v, tuple):
        return " x ".join(f"{x / 1000:g}" for x in v)
    return f"{v / 1000:g}" if v < 10000 else f"{v / 1e6:g} um2"


def table(checked):
    lines = ["| case | rule | layer | what moved | at the limit | damaged | markers near the site | "
             "other markers in the copy | ok |", "|---|---|---|---|---|---|---|---|---|"]
    for p in checked.pieces:
        if p.kind != "damaged":
            continue
        v, c = checked.verdicts[p.name], p.case
        other = [r for r in v["rules"] if r not in v["near"]]
        lines.append(f"| {p.name} | {', '.join(c.rules)} | {c.layer} | {c.what} | {fmt(v['before'])} | "
                     f"{fmt(v['after'])} | {', '.join(v['near']) or '**none**'} | {', '.join(other) or '-'} | "
                     f"{'yes' if v['ok'] else '**NO** ' + str(v['missing'] or v['extra'] or v['figures'])} |")
    clean = [p.name for p in checked.pieces if p.kind != "damaged"]
    bad = [f"{n}: {', '.join(checked.verdicts[n]['rules'])}" for n in clean if not checked.verdicts[n]["ok"]]
    lines += ["", f"copies at the limit: {len(clean)}, clean: {len(clean) - len(bad)}"
              + (f"; NOT clean: {'; '.join(bad)}" if bad else "")]
    stray = checked.verdicts["(nowhere)"]
    if not stray["ok"]:
        lines.append(f"markers in no copy: {stray['markers']}")
    return "\n".join(lines)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("out")
    ap.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"))
    a = ap.parse_args(argv[1:])
    from drc import ToolError
    try:
        checked = check(a.out, a.gds_dir)
    except (ToolError, EditError, OSError) as e:
        print(f"drcdamage: {e}", file=sys.stderr)
        return 2
    print(table(checked))
    print(f"DRC: {checked.seconds} s; {len(checked.pieces)} copies")
    Path(a.out, "verdicts.json").write_text(json.dumps(checked.verdicts, indent=1, default=str))
    ok = all(v["ok"] for v in checked.verdicts.values())
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
