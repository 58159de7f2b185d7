"""picture.py IN.gds OUT.png [CELL]: a PNG of a cell with the kit's layer colours (KLayout in batch mode)."""
import os
import sys

import klayout.db as db
import kit
import klayout.lay as lay

LYP = str(kit.pdk_root() / kit.NAME / "libs.tech/klayout/tech/sg13g2.lyp")
SHOW = {(1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (10, 0), (14, 0), (19, 0), (31, 0), (189, 4)}


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("default-text-size", "0.25")
    idx = view.load_layout(argv[1], False)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    ly = view.cellview(idx).layout()
    if len(argv) > 3:
        view.select_cell(ly.cell(argv[3]).cell_index(), idx)
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        p.visible = (p.source_layer, p.source_datatype) in SHOW
        view.set_layer_properties(it, p)
        it.next()
    view.max_hier()
    cell = ly.cell(argv[3]) if len(argv) > 3 else ly.top_cell()
    bb = cell.dbbox().enlarged(0.3, 0.3)
    scale = max(40, min(220, int(4000 / max(bb.width(), bb.height()))))  # pixels per um
    w, h = int(bb.width() * scale), int(bb.height() * scale)
    view.resize(w, h)
    view.zoom_box(bb)
    view.save_image(argv[2], w, h)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
