#!/usr/bin/env python3
"""def2gds.py OUT.gds BLOCK.def TECH.lef CELL.lef GDSDIR [--top NAME] [--lvs-copy LVS.gds]

The routed block as GDS: KLayout reads the DEF (with both LEFs, for the vias and the macros'
sizes), then every Swarl cell's LEF abstract is replaced by its real layout from GDSDIR
(build/gds/<lab>.gds, any file there whose cells carry the macro's name). The same idea as
ORFS's def2stream, written for our cells; the layer map is ours (SG13G2 layer numbers).
Exit 1 when a placed macro has no layout."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

# (LEF layer, DEF purposes, GDS layer, datatype). Routing and pins on drawing; pin shapes also on
# the pin datatype; pin names as text on the text datatype (what the kit's LVS reads as labels).
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
VIAS = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125), ("TopVia2", 133)]


def layer_map():
    lines = []
    for name, n in METALS:
        lines += [f"{name} NET,SPNET,PIN,VIA {n} 0", f"{name} PIN {n} 2", f"NAME {name}/PIN {n} 25"]
    for name, n in VIAS:
        lines.append(f"{name} VIA,PIN {n} 0")
    lines.append("DIEAREA ALL 189 4")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("out")
    ap.add_argument("defin")
    ap.add_argument("tech_lef")
    ap.add_argument("cell_lef")
    ap.add_argument("gds_dir")
    ap.add_argument("--top", default="swarl_block")
    ap.add_argument("--lvs-copy", help="also write a copy without the cells' own pin texts (8/25): the "
                    "kit's LVS deck flattens, so those would name the block's nets after cell pins "
                    "(A, Y, ...) and flow/lvs.py's pin-binding check would read them as block pins")
    a = ap.parse_args()

    mapfile = Path(a.out).with_suffix(".map")
    mapfile.write_text(layer_map())
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(mapfile.resolve())
    cfg.lef_files = [str(Path(a.tech_lef).resolve()), str(Path(a.cell_lef).resolve())]
    cfg.read_lef_with_def = False
    cfg.produce_blockages = False
    cfg.produce_obstructions = False
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(a.defin, opt)
    top = ly.top_cell()
    top.name = a.top

    # every cell GDS: each cell from the file whose top cell it is (a composite layout in the same
    # folder, such as array.gds, holds copies of cells that may be older than the cells' own files)
    lib = {}
    for g in sorted(Path(a.gds_dir).glob("*.gds")):
        if g.name.endswith(".stick.gds"):
            continue
        src = db.Layout()
        src.read(str(g))
        for c in src.top_cells():
            lib.setdefault(c.name, (src, c.cell_index()))
    missing = []
    placed = {inst.cell.name for inst in top.each_inst()}
    for name in sorted(placed):
        if not name.startswith("swarl_"):
            continue  # vias the DEF reader made
        if name not in lib:
            missing.append(name)
            continue
        src, ci = lib[name]
        cell = ly.cell(name)
        cell.clear()
        cell.copy_tree(src.cell(ci))
    ly.write(a.out)
    if a.lvs_copy:
        texts = [li for li in ly.layer_indexes() if ly.get_info(li).datatype == 25]
        for c in ly.each_cell():
            if c.cell_index() != top.cell_index():
                for li in texts:
                    c.shapes(li).clear()
        ly.write(a.lvs_copy)
    n = sum(1 for _ in top.each_inst())
    print(f"def2gds: {a.out}: top {a.top}, {n} instances, {len(placed)} distinct cells"
          + (f"; NO LAYOUT for {', '.join(missing)}" if missing else ""))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
