"""nocopy.py CELL.gds...: no Swarl cell equals a kit cell. For every Swarl cell and every sg13g2_stdcell
cell, the XOR of Activ, GatPoly and Metal1 must be non-empty in each of the 8 orientations of the kit
cell (as is, rotated 90, 180, 270, mirrored x, mirrored y and the two diagonal mirrors), with both
cells moved so that the lower-left corner of the bounding box of those three layers is at the origin:
a kit cell moved (by a site or by 5 nm), turned, mirrored or renamed is still a copy. The comparison is
exact (nm, the 5 nm grid): a cell one edge 5 nm away from a kit cell is not a copy. Prints the closest
pair; exits 1 if any pair is identical.

Speed: the XOR area of a pair is at least the sum over the layers of the difference of their areas
(areas do not change with an orientation or a move), so a pair whose bound already is no closer than the
closest pair found is skipped (it can neither be identical nor the closest): the result is the one of
comparing every pair in every orientation."""
import sys

import klayout.db as db
import kit

KIT = str(kit.pdk_root() / kit.NAME / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
LAYERS = [(1, 0), (5, 0), (8, 0)]
# the 8 orientations of the kit cell (KLayout's: M90 is x -> -x, M0 is y -> -y, M45 = R90 after M0)
ORIENTATIONS = [("as is", db.Trans.R0), ("rotated 90", db.Trans.R90), ("rotated 180", db.Trans.R180),
                ("rotated 270", db.Trans.R270), ("mirrored x", db.Trans.M90), ("mirrored y", db.Trans.M0),
                ("mirrored y, rotated 90", db.Trans.M45), ("mirrored y, rotated 270", db.Trans.M135)]


def regions(ly, cell):
    return [db.Region(cell.begin_shapes_rec(ly.layer(l, d))).merged() for l, d in LAYERS]


def normalized(regs, t=db.Trans.R0):
    """The layers' regions turned by t, then moved so that their common bounding box starts at the origin."""
    turned = [r.transformed(t) for r in regs]
    box = db.Box()
    for r in turned:
        box += r.bbox()
    if box.empty():
        return turned
    move = db.Trans(-box.left, -box.bottom)
    return [r.transformed(move) for r in turned]


class Kit:
    """A kit cell: its layers' areas, and its normalized layers in each orientation (made when first asked)."""
    def __init__(self, name, regs):
        self.name, self.regs, self.areas, self.turned = name, regs, [r.area() for r in regs], {}

    def oriented(self, label, t):
        if label not in self.turned:
            self.turned[label] = normalized(self.regs, t)
        return self.turned[label]


_KIT_CELLS = None


def kit_cells():
    global _KIT_CELLS
    if _KIT_CELLS is None:
        ly_kit = db.Layout()
        ly_kit.read(KIT)
        _KIT_CELLS = [Kit(c.name, regions(ly_kit, c)) for c in ly_kit.each_cell() if c.name.startswith("sg13g2_")]
    return _KIT_CELLS


def find(paths):
    """(copies, closest): every "CELL equals KIT (orientation)" among the top cells of the GDS files, and
    the closest pair (XOR area nm2, cell, kit cell, orientation)."""
    same, best = [], None
    for path in paths:
        ly = db.Layout()
        ly.read(str(path))
        for cell in ly.top_cells():
            raw = regions(ly, cell)
            mine, areas = normalized(raw), [r.area() for r in raw]
            bound = {k.name: sum(abs(a - b) for a, b in zip(areas, k.areas)) for k in kit_cells()}
            for k in sorted(kit_cells(), key=lambda k: (bound[k.name], k.name)):
                if bound[k.name] > 0 and best is not None and bound[k.name] >= best[0]:
                    continue      # neither identical nor closer than the closest pair
                for label, t in ORIENTATIONS:
                    diff = 0
                    for m, r in zip(mine, k.oriented(label, t)):
                        diff += (m ^ r).area()
                        if diff > 0 and best is not None and diff >= best[0]:
                            break
                    if best is None or diff < best[0]:
                        best = (diff, cell.name, k.name, label)
                    if diff == 0:
                        same.append(f"{cell.name} equals {k.name} ({label})")
    return same, best


def main(argv):
    same, best = find(argv[1:])
    print(f"nocopy: closest pair {best[1]} ~ {best[2]} ({best[3]}): XOR area {best[0] / 1e6:.6f} um2")   # exact: 1 nm2
    for s in same:
        print("COPY:", s)
    return 1 if same else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
