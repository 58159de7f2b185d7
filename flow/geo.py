"""Read the engine's .geo text (all geometry computed in C++) into klayout.db cells."""
import klayout.db as db


class GeoError(Exception):
    pass


def read_geo(path):
    """Return dict: name, width, height, transistors, pins [(dir,name)], rects [(l,d,x0,y0,x1,y1,net)], texts."""
    g = {"pins": [], "rects": [], "texts": [], "transistors": 0}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            try:
                if w[0] == "cell":
                    g["name"], g["width"], g["height"] = w[1], int(w[2]), int(w[3])
                elif w[0] == "transistors":
                    g["transistors"] = int(w[1])
                elif w[0] == "pin":
                    g["pins"].append((w[1], w[2]))
                elif w[0] == "rect":
                    g["rects"].append(tuple(int(v) for v in w[1:7]) + (w[7],))
                elif w[0] == "text":
                    g["texts"].append((int(w[1]), int(w[2]), int(w[3]), int(w[4]), w[5]))
                else:
                    raise ValueError(w[0])
            except (ValueError, IndexError) as e:
                raise GeoError(f"{path}:{n}: bad line: {line.strip()} ({e})")
    if "name" not in g:
        raise GeoError(f"{path}: no cell line")
    return g


def add_cell(layout, g):
    """Create cell g['name'] in layout (dbu 1 nm) from a read_geo dict; return the cell."""
    cell = layout.create_cell(g["name"])
    for l, d, x0, y0, x1, y1, _net in g["rects"]:
        cell.shapes(layout.layer(l, d)).insert(db.Box(x0, y0, x1, y1))
    for l, d, x, y, s in g["texts"]:
        t = db.Text(s, db.Trans(x, y))
        t.halign, t.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter
        cell.shapes(layout.layer(l, d)).insert(t)
    # merge each layer so the GDS holds polygons, not overlapping boxes
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype == 25:
            continue
        shapes = cell.shapes(li)
        region = db.Region(shapes)
        if region.is_empty():
            continue
        merged = region.merged()
        shapes.clear()
        shapes.insert(merged)
    return cell


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def save(layout, path):
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    layout.write(path, opt)
