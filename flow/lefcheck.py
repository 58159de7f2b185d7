"""lefcheck.py LIB.lef GDS...: every LEF pin port must equal the GDS pin shapes (Metal1 pin 8/2) of
the net whose label (8/25) sits on them, every MACRO SIZE the cell's prBoundary (189/4), the MACRO's
Metal1 obstruction (OBS LAYER Metal1) exactly the cell's Metal1 (8/0) that is not a pin shape (8/2),
and its Metal2 obstruction (OBS LAYER Metal2) exactly the cell's Metal2 (10/0): a cell's own Metal1
and Metal2 block the block's router, so none of it may be missing from the LEF (and none added).
Every comparison is an XOR of merged regions in nm (the 5 nm grid): no tolerance."""
import re
import sys

import klayout.db as db


def lef_macros(path):
    macros, cur, pin, obs = {}, None, None, None
    for line in open(path):
        w = line.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            cur = macros.setdefault(w[1], {"size": None, "pins": {}, "obs": {}})
            obs = None
        elif w[0] == "SIZE" and cur is not None:
            cur["size"] = (round(float(w[1]) * 1000), round(float(w[3]) * 1000))
        elif w[0] == "PIN" and cur is not None:
            pin = cur["pins"].setdefault(w[1], db.Region())
        elif w[0] == "END" and len(w) > 1 and cur is not None and pin is not None and w[1] not in macros:
            pin = None
        elif w[0] == "OBS" and cur is not None:
            pin, obs = None, "?"
        elif w[0] == "LAYER" and obs is not None:
            obs = w[1]
        elif w[0] == "END" and len(w) == 1 and obs is not None:
            obs = None
        elif w[0] == "RECT" and pin is not None:
            x0, y0, x1, y1 = (round(float(v) * 1000) for v in w[1:5])
            pin.insert(db.Box(x0, y0, x1, y1))
        elif w[0] == "RECT" and obs is not None:
            x0, y0, x1, y1 = (round(float(v) * 1000) for v in w[1:5])
            cur["obs"].setdefault(obs, db.Region()).insert(db.Box(x0, y0, x1, y1))
    return macros


def gds_pins(cell, ly):
    shapes = db.Region(cell.shapes(ly.layer(8, 2))).merged()
    out = {}
    for t in cell.shapes(ly.layer(8, 25)).each():
        if not t.is_text():
            continue
        p = t.text.trans.disp
        hit = shapes.interacting(db.Region(db.Box(p.x, p.y, p.x + 1, p.y + 1)))
        out.setdefault(t.text.string, db.Region()).insert(hit)
    return {k: v.merged() for k, v in out.items()}


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    macros = lef_macros(argv[1])
    bad = 0
    for path in argv[2:]:
        ly = db.Layout()
        ly.read(path)
        for cell in ly.top_cells():
            m = macros.get(cell.name)
            if m is None:
                print(f"{cell.name}: no MACRO in {argv[1]}")
                bad += 1
                continue
            bbox = db.Region(cell.shapes(ly.layer(189, 4))).bbox()
            if m["size"] != (bbox.width(), bbox.height()):
                print(f"{cell.name}: LEF SIZE {m['size']} but prBoundary {bbox.width()} x {bbox.height()}")
                bad += 1
            # the obstructions: Metal1 that is not a pin shape, and all of Metal2
            m1 = (db.Region(cell.begin_shapes_rec(ly.layer(8, 0))) - db.Region(cell.begin_shapes_rec(ly.layer(8, 2)))).merged()
            m2 = db.Region(cell.begin_shapes_rec(ly.layer(10, 0))).merged()
            for layer, gds, what in (("Metal1", m1, "GDS Metal1 minus its pin shapes"), ("Metal2", m2, "GDS Metal2")):
                d = gds ^ m["obs"].get(layer, db.Region()).merged()
                if not d.is_empty():
                    print(f"{cell.name}: LEF OBS {layer} differs from the {what} by {d.area() / 1e6:.4f} um2 at {d.bbox()}")
                    bad += 1
            gp = gds_pins(cell, ly)
            every = db.Region(cell.shapes(ly.layer(8, 2))).merged()
            lef_all = db.Region()
            for r in m["pins"].values():
                lef_all += r
            lef_all.merge()
            if not (lef_all ^ every).is_empty():
                d = lef_all ^ every
                print(f"{cell.name}: LEF ports differ from the GDS pin shapes by {d.area() / 1e6:.4f} um2 at {d.bbox()}")
                bad += 1
            for name in sorted(set(gp) | set(m["pins"])):
                lef_pin = m["pins"].get(name, db.Region()).merged()
                # the labelled GDS shapes lie in the LEF pin of their name, and that pin is made of whole GDS pin shapes
                # (a pin in several pieces joined through the devices carries its label on one of them)
                whole = every.interacting(lef_pin)
                if name not in gp or not (gp[name] - lef_pin).is_empty() or not (whole ^ lef_pin).is_empty():
                    d = (gp.get(name, db.Region()) - lef_pin) + (whole ^ lef_pin)
                    print(f"{cell.name}: pin {name}: LEF port differs from the GDS pin shapes"
                          f"{' (no GDS label)' if name not in gp else ''} at {d.bbox()}")
                    bad += 1
    print(f"lefcheck: {len(macros)} macros, {bad} problem(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
