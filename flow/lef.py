"""lef.py OUT.lef CELL.geo...: the library LEF (our SITE and one MACRO per cell) from the engine's
geometry. Pin ports are exactly the GDS pin shapes (Metal1 8/2); every other Metal1 is OBS, and so is
every Metal2 inside a cell (10/0, whatever net it carries: a cell's pins are reached on Metal1 only).

Antenna data (issue 11), in the kit's form (sg13g2_stdcell.lef), on every signal pin, from the cell's
own geometry (each .geo rect carries its net):
  ANTENNAPARTIALMETALAREA  the pin net's Metal1 (and Metal2, where the net has some inside the cell) area;
  ANTENNADIFFAREA          the source/drain area on the pin's net: Activ less GatPoly, cut into pieces,
                           each piece on the net of the Cont over it (the engine's Activ rects carry no
                           net; a piece with no Cont is a series node inside a stack and on no pin);
  ANTENNAMODEL OXIDE1 + ANTENNAGATEAREA  the gate area (GatPoly over Activ) of the pin net's gates.
A figure that is zero is left out (tests/test_antenna.py and flow/unmet.py require a gate area on every
input and a diffusion area on every output), and one that is not is written whatever the pin's
direction (a pass-gate input reaches diffusion, an output that feeds a gate inside the cell reaches a
gate; OpenROAD's check_antennas sums both over every pin on a net). um2, rounded half up, 4 decimals."""
import sys
from pathlib import Path

import klayout.db as db
from geo import read_geo
from pinaccess import tech_values

ROOT = Path(__file__).resolve().parent.parent


def um(v):
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".") if v % 1000 else str(v // 1000)


def rects(region):
    """Rectangles covering a merged Manhattan region, in a stable order."""
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids():
            b = t.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def area(a_nm2):
    """An area in nm2 (an integer) as um2 with at most 4 decimals, rounded half up, trailing zeros cut."""
    q = (a_nm2 + 50) // 100
    return f"{q // 10000}.{q % 10000:04d}".rstrip("0").rstrip(".")


ACTIV, GATPOLY, CONT, METAL1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0)


def antenna(g):
    """{net: {"gate", "diff", "Metal1", "Metal2"}} in nm2 for every net of the cell's geometry."""
    by = {}
    for l, d, x0, y0, x1, y1, net in g["rects"]:
        by.setdefault((l, d), {}).setdefault(net, db.Region()).insert(db.Box(x0, y0, x1, y1))
    every = {k: sum(v.values(), db.Region()).merged() for k, v in by.items()}
    activ, gatpoly = every.get(ACTIV, db.Region()), every.get(GATPOLY, db.Region())
    out = {}

    def add(net, key, a):
        if a:
            f = out.setdefault(net, {"gate": 0, "diff": 0, "Metal1": 0, "Metal2": 0})
            f[key] += a

    for net, r in by.get(GATPOLY, {}).items():
        add(net, "gate", (r.merged() & activ).area())
    conts = {net: r.merged() for net, r in by.get(CONT, {}).items() if net != "-"}
    for piece in (activ - gatpoly).merged().each():
        pr = db.Region(piece)
        nets = [n for n, c in conts.items() if not pr.overlapping(c).is_empty()]
        if len(nets) > 1:
            raise SystemExit(f"{g['name']}: one source/drain piece at {piece.bbox()} under Cont of {nets}")
        if nets:
            add(nets[0], "diff", pr.area())
    for layer, key in ((METAL1, "Metal1"), (METAL2, "Metal2")):
        for net, r in by.get(layer, {}).items():
            add(net, key, r.merged().area())
    return out


def antenna_lines(f):
    """The kit's antenna statements for one signal pin with figures f (nm2), in LEF 5.7 order."""
    lines = [f"    ANTENNAPARTIALMETALAREA {area(f[k])} LAYER {k} ;" for k in ("Metal1", "Metal2") if f[k]]
    if f["diff"]:
        lines.append(f"    ANTENNADIFFAREA {area(f['diff'])} LAYER Metal1 ;")
    if f["gate"]:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area(f['gate'])} LAYER Metal1 ;"]
    return lines


def macro(g, site):
    pin_shapes, m1, m2 = {}, db.Region(), db.Region()
    ant = antenna(g)
    for l, d, x0, y0, x1, y1, net in g["rects"]:
        if (l, d) == (8, 2):
            pin_shapes.setdefault(net, db.Region()).insert(db.Box(x0, y0, x1, y1))
        elif (l, d) == (8, 0):
            m1.insert(db.Box(x0, y0, x1, y1))
        elif (l, d) == (10, 0):
            m2.insert(db.Box(x0, y0, x1, y1))
    pins = [(n, "INPUT" if d == "input" else "OUTPUT", "SIGNAL") for d, n in g["pins"]]
    pins += [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]
    special = g["transistors"] == 0
    lines = [f"MACRO {g['name']}",
             f"  CLASS {'CORE WELLTAP' if 'tap' in g['name'] else 'CORE SPACER' if special else 'CORE'} ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {g['name']} 0 0 ;",
             f"  SIZE {um(g['width'])} BY {um(g['height'])} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    obs = m1.merged()
    for name, direction, use in pins:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += antenna_lines(ant.get(name, {"gate": 0, "diff": 0, "Metal1": 0, "Metal2": 0}))
        lines += ["    PORT", "      LAYER Metal1 ;"]
        region = pin_shapes.get(name, db.Region())
        lines += [f"        RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in rects(region)]
        lines += ["    END", f"  END {name}"]
        obs -= region
    if not obs.is_empty() or not m2.is_empty():
        lines.append("  OBS")
        if not obs.is_empty():
            lines.append("    LAYER Metal1 ;")
            lines += [f"      RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in rects(obs)]
        if not m2.is_empty():
            lines.append("    LAYER Metal2 ;")
            lines += [f"      RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in rects(m2)]
        lines.append("  END")
    lines.append(f"END {g['name']}")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    t = tech_values(ROOT / "tech/swarl7t.tech")
    site = t["row.site_name"]
    head = ["# Swarl 7-track library for IHP SG13G2; generated by flow/lef.py from the cells (do not edit)",
            "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {site}", "  CLASS CORE ;", "  SYMMETRY X Y ;",
            f"  SIZE {um(int(t['row.site_width']))} BY {um(int(t['row.height']))} ;", f"END {site}", ""]
    geos = sorted(argv[2:], key=lambda p: read_geo(p)["name"])
    body = [macro(read_geo(p), site) + "\n" for p in geos]
    Path(argv[1]).write_text("\n".join(head + body) + "END LIBRARY\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
