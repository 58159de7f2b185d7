"""nocopy.py CELL.gds...: no Swarl cell equals a kit cell. For every Swarl cell and every sg13g2_stdcell
cell, the XOR of Activ, GatPoly and Metal1 with both at the origin (and the kit cell mirrored in x and
in y) must be non-empty. Prints the closest pair; exits 1 if any pair is identical."""
import sys

import klayout.db as db
import kit

KIT = str(kit.pdk_root() / kit.NAME / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
LAYERS = [(1, 0), (5, 0), (8, 0)]


def regions(ly, cell):
    return [db.Region(cell.begin_shapes_rec(ly.layer(l, d))).merged() for l, d in LAYERS]


def main(argv):
    kit = db.Layout()
    kit.read(KIT)
    kit_cells = [(c.name, regions(kit, c), c.bbox()) for c in kit.each_cell() if c.name.startswith("sg13g2_")]
    same, best = [], None
    for path in argv[1:]:
        ly = db.Layout()
        ly.read(path)
        for cell in ly.top_cells():
            mine = regions(ly, cell)
            for name, theirs, bb in kit_cells:
                for label, t in (("as is", db.Trans()), ("mirrored x", db.Trans(db.Trans.M90, bb.left + bb.right, 0)),
                                 ("mirrored y", db.Trans(db.Trans.M0, 0, bb.bottom + bb.top))):
                    diff = sum((m ^ r.transformed(t)).area() for m, r in zip(mine, theirs))
                    if best is None or diff < best[0]:
                        best = (diff, cell.name, name, label)
                    if diff == 0:
                        same.append(f"{cell.name} equals {name} ({label})")
    print(f"nocopy: closest pair {best[1]} ~ {best[2]} ({best[3]}): XOR area {best[0] / 1e6:.3f} um2")
    for s in same:
        print("COPY:", s)
    return 1 if same else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
