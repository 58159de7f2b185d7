"""Assemble test layouts from the engine's cells (klayout.db; geometry comes from the .geo files).

    assemble.py strips OUT.gds A.geo B.geo ... [--top NAME]   each cell between two taps, one strip per cell
    assemble.py flat   OUT.gds CELL.geo                       the cell between two taps, flattened into a
                                                              top cell named like the cell (for LVS)
    assemble.py array  OUT.gds A.geo B.geo ... [--top NAME]   two mirrored rows in which every cell stands
                                                              beside every other (see array_rows)
The tap cell comes from --tap (default build/geo/swarl_tap.geo); fill cells from --fill.
"""
import argparse
import sys

import klayout.db as db
from geo import GeoError, add_cell, new_layout, read_geo, save


class Lib:
    """The cells of a set of .geo files in one klayout layout, with their widths."""

    def __init__(self, geos):
        self.ly = new_layout()
        self.cells, self.width = {}, {}
        self.height = None
        for p in geos:
            g = read_geo(p)
            if g["name"] in self.cells:
                continue
            self.cells[g["name"]] = add_cell(self.ly, g)
            self.width[g["name"]] = g["width"]
            self.height = g["height"]

    def place_row(self, top, names, x, y, mirror):
        """Place cells left to right from x; a mirrored row is flipped about its middle (MX)."""
        for n in names:
            t = db.Trans(db.Trans.M0, x, y + self.height) if mirror else db.Trans(x, y)
            top.insert(db.CellInstArray(self.cells[n].cell_index(), t))
            x += self.width[n]
        return x

    def keep_only(self, top):
        keep = set(top.called_cells()) | {top.cell_index()}
        for ci in [c.cell_index() for c in self.ly.each_cell()]:
            if ci not in keep:
                self.ly.delete_cell(ci)


def fill_to(lib, fills, gap):
    """Fill names (widest first) that close a gap of `gap` nm exactly."""
    out = []
    for f in sorted(fills, key=lambda n: -lib.width[n]):
        while gap >= lib.width[f]:
            out.append(f)
            gap -= lib.width[f]
    if gap:
        raise GeoError(f"cannot fill {gap} nm with {fills}")
    return out


def array_rows(names, tap, tap_pitch, widths):
    """Two rows that put every cell beside every other cell's left and right edge.

    Row 0 holds the cells in order, row 1 (mirrored) in reverse, then both rows again shifted by one,
    so that each ordered pair (a, b) with a != b meets somewhere. Taps start and end each row and are
    inserted before the distance since the last tap would exceed tap_pitch.
    """
    seq = []
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            seq += [a, b, a]
    rows = [seq[: len(seq) // 2 + 1], seq[len(seq) // 2 :]]
    out = []
    for r in rows:
        row, since = [tap], 0
        for n in r:
            if since + widths[n] > tap_pitch:
                row.append(tap)
                since = 0
            row.append(n)
            since += widths[n]
        out.append(row + [tap])
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=["strips", "flat", "array"])
    ap.add_argument("out")
    ap.add_argument("geos", nargs="+")
    ap.add_argument("--top", default=None)
    ap.add_argument("--tap", default="build/geo/swarl_tap.geo")
    ap.add_argument("--fill", nargs="*", default=[])
    ap.add_argument("--tap-pitch", type=int, default=36000)
    a = ap.parse_args(argv[1:])
    try:
        lib = Lib([a.tap] + a.fill + a.geos)
        tap = read_geo(a.tap)["name"]
        names = [read_geo(p)["name"] for p in a.geos]
        fills = [read_geo(p)["name"] for p in a.fill]
        if a.mode == "strips":
            top = lib.ly.create_cell(a.top or "swarl_strips")
            for i, n in enumerate(names):  # 3 row heights apart: wells and implants do not interact
                lib.place_row(top, [tap, n, tap], 0, i * 3 * lib.height, False)
        elif a.mode == "flat":
            core = lib.cells[names[0]]
            core.name = names[0] + "_core"
            top = lib.ly.create_cell(names[0])
            lib.place_row(top, [tap, names[0], tap], 0, 0, False)
            top.flatten(True)
        else:
            top = lib.ly.create_cell(a.top or "swarl_array")
            rows = array_rows(names, tap, a.tap_pitch, lib.width)
            ends = [sum(lib.width[n] for n in r) for r in rows]
            for i, r in enumerate(rows):
                pad = fill_to(lib, fills, max(ends) - ends[i]) if fills else []
                lib.place_row(top, r[:-1] + pad + r[-1:], 0, i * lib.height, i % 2 == 1)
        lib.keep_only(top)
        save(lib.ly, a.out)
    except (GeoError, OSError, KeyError) as e:
        print(f"assemble: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
