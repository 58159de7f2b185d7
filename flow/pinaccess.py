"""pinaccess.py CELL.geo...: how many Metal2 tracks can reach each signal pin.

A Metal2 track (vertical, pitch = the site width, offset 0 in the kit's tech LEF) reaches a pin
when a Via1 (the kit's Via1_XX or Via1_YY: Metal1 V1.a + 2 V1.c1 by V1.a + 2 V1.c = 0.29 x 0.21,
from the tech file) centred on the track, with its
centre on the pin's Metal1 (its Metal1 patch then merges with the pin), keeps M1.b from every other net's Metal1 in the cell and stays inside
the cell's width. Prints one line per pin; exits 1 if a pin has fewer than --min tracks.
"""
import argparse
import sys

import klayout.db as db
from geo import read_geo

TECH_DEFAULT = "tech/swarl7t.tech"


def tech_values(path):
    v = {}
    for line in open(path):
        w = line.split("#")[0].split()
        if len(w) >= 2:
            v[w[0]] = " ".join(w[1:])
    return v


def via_half(t):
    """Half sizes of the Via1's Metal1 patch from tech values: (V1.a + 2 V1.c1, V1.a + 2 V1.c) / 2."""
    v1, c, c1 = int(t["rule.V1_a"]), int(t["rule.V1_c"]), int(t["rule.V1_c1"])
    return (v1 + 2 * c1) // 2, (v1 + 2 * c) // 2


def pin_tracks(g, site, space, via_half):
    """{pin: [track x, ...]} for every input/output pin of a read_geo() dict."""
    by_net = {}
    for l, d, x0, y0, x1, y1, net in g["rects"]:
        if (l, d) == (8, 0):
            by_net.setdefault(net, db.Region()).insert(db.Box(x0, y0, x1, y1))
    out = {}
    for _dir, pin in g["pins"]:
        mine = by_net.get(pin, db.Region()).merged()
        others = db.Region()
        for n, r in by_net.items():
            if n != pin:
                others += r
        tracks = []
        for x in range(site, g["width"], site):
            ok = False
            for hx, hy in (via_half, via_half[::-1]):
                col = mine & db.Region(db.Box(x - 1, -10**6, x + 1, 10**6))
                for b in col.each():
                    bb = b.bbox()
                    for y in range(bb.bottom, bb.top + 1, 5):
                        via = db.Box(x - hx, y - hy, x + hx, y + hy)
                        if not mine.interacting(db.Region(db.Box(x, y, x + 1, y + 1))).count():
                            continue  # the via's centre must sit on the pin; its Metal1 patch merges with it
                        if via.left < 0 or via.right > g["width"]:
                            continue
                        if (db.Region(via).sized(space - 1) & others).is_empty():
                            ok = True
                            break
                    if ok:
                        break
                if ok:
                    break
            if ok:
                tracks.append(x)
        out[pin] = tracks
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("geos", nargs="+")
    ap.add_argument("--tech", default=TECH_DEFAULT)
    ap.add_argument("--min", type=int, default=2)
    a = ap.parse_args(argv[1:])
    t = tech_values(a.tech)
    site, space = int(t["row.site_width"]), int(t["rule.M1_b"])
    vh = via_half(t)
    bad = 0
    for p in a.geos:
        g = read_geo(p)
        for pin, tr in pin_tracks(g, site, space, vh).items():
            flag = "ok" if len(tr) >= a.min else "TOO FEW"
            bad += len(tr) < a.min
            print(f"{g['name']} {pin}: {len(tr)} Metal2 track(s) at x = {[x / 1000 for x in tr]} um  {flag}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
