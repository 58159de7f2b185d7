#!/usr/bin/env python3
"""abut_cases.py OUTDIR [GDSDIR]: two row neighbourhoods a placer makes and flow/assemble.py's
arrays do not, each as a small GDS from the cells in GDSDIR (build/gds), checked with the kit's
DRC (flow/drc.py). Exit 1 if any is not clean.

  diagonal   row 0 (R0): tap | inv_x1 | fill_x4 | tap
             row 1 (MX, VDD shared): tap | fill_x2 | fill_x1 | inv_x1 | fill_x1 | tap
             the two inverters touch only corner to corner across the VDD rail; fill has no pSD,
             so the two pSD bands meet in a 0.15 x 0.06 pinch: pSD.a.
             With --fill-psd the fill cells get the logic cells' pSD band (what def2gds.py does).
  tap_over_logic
             row 0 (MX, VSS shared on top): tap | inv_x1 | inv_x1 | tap
             row 1 (R0): tap | fill_x2 | tap | fill_x2 | tap
             a tap faces a logic cell across the shared VSS rail: its P+ tie's pSD comes within
             0.30 of the inverter's NFET gate: pSD.j. (OpenROAD's tapcell checkerboard makes this;
             block/pnr.tcl puts interior taps in aligned columns instead.)
"""
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
H = 2940


def build(path, top, rows, gds_dir, fill_psd=False):
    out = db.Layout()
    out.dbu = 0.001
    t = out.create_cell(top)
    cache = {}

    def cell(n):
        if n not in cache:
            src = db.Layout()
            src.read(str(Path(gds_dir) / f"{n}.gds"))
            c = out.create_cell(src.top_cell().name)
            c.copy_tree(src.top_cell())
            if fill_psd and n.startswith("fill_"):
                w = db.Region(c.begin_shapes_rec(out.layer(189, 4))).bbox().right
                c.shapes(out.layer(14, 0)).insert(db.Box(-75, 1550, w + 75, 2970))
            cache[n] = c
        return cache[n]

    for y, mirror, items in rows:
        x = 0
        for n in items:
            c = cell(n)
            tr = db.Trans(db.Trans.M0, x, y + H) if mirror else db.Trans(0, False, x, y)
            t.insert(db.CellInstArray(c.cell_index(), tr))
            x += db.Region(c.begin_shapes_rec(out.layer(189, 4))).bbox().right
    out.write(str(path))


CASES = {
    "diagonal": [(0, False, ["tap", "inv_x1", "fill_x4", "tap"]),
                 (H, True, ["tap", "fill_x2", "fill_x1", "inv_x1", "fill_x1", "tap"])],
    "tap_over_logic": [(0, True, ["tap", "inv_x1", "inv_x1", "tap"]),
                       (H, False, ["tap", "fill_x2", "tap", "fill_x2", "tap"])],
}


def main(argv):
    fill_psd = "--fill-psd" in argv
    argv = [a for a in argv if a != "--fill-psd"]
    out = Path(argv[1] if len(argv) > 1 else ROOT / "build/block/abut")
    gds_dir = argv[2] if len(argv) > 2 else ROOT / "build/gds"
    out.mkdir(parents=True, exist_ok=True)
    bad = 0
    for name, rows in CASES.items():
        gds = out / f"{name}.gds"
        build(gds, name, rows, gds_dir, fill_psd)
        p = subprocess.run([sys.executable, ROOT / "flow/drc.py", "--gds", gds, "--top", name,
                            "--run-dir", out / name], capture_output=True, text=True)
        print(f"{name}: {p.stdout.strip()}")
        bad += p.returncode != 0
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
