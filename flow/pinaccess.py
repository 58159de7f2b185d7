"""pinaccess.py CELL.geo...: how many Metal2 tracks can reach each signal pin.

A Metal2 track (vertical, pitch = the site width, offset 0 in the kit's tech LEF) reaches a pin
when a Via1 (the kit's Via1_XX or Via1_YY: Metal1 0.29 x 0.21) centred on the track, with its
centre on the pin's Metal1 (its Metal1 patch then merges with the pin), keeps M1.b from every other net's Metal1 in the cell and stays inside
the cell's width. In a cell with Metal2 of its own (a stick's 'metal2' line; all of it is OBS in the
LEF, whatever net it carries), the Via1's Metal2 (Via1_XX: 0.29 x 0.20, Via1_YY: 0.20 x 0.29) must
also keep M2.b from the cell's Metal2, and so must the track's Metal2 wire (M2.a wide) from the via
to the cell's top or bottom edge, where the block's router comes in. Sizes from tech/swarl7t.tech.
Prints one line per pin; exits 1 if a pin has fewer than --min tracks.
"""
import argparse
import sys

from pathlib import Path

import klayout.db as db
from geo import read_geo

ROOT = Path(__file__).resolve().parent.parent
TECH_DEFAULT = "tech/swarl7t.tech"


def tech_values(path):
    v = {}
    for line in open(path):
        w = line.split("#")[0].split()
        if len(w) >= 2:
            v[w[0]] = " ".join(w[1:])
    return v


def via_sizes(t):
    """Half sizes from the tech values: Via1_XX's Metal1 and Metal2 (Via1_YY is the same turned),
    the Metal2 wire's half width and M2.b."""
    v = int(t["rule.V1_a"]) // 2
    m1 = (v + int(t["rule.V1_c1"]), v + int(t["rule.V1_c"]))
    m2 = (v + int(t["rule.M2_c1"]), v + int(t["rule.M2_c"]))
    return m1, m2, max(int(t["rule.M2_a"]) // 2, v + int(t["rule.M2_c"])), int(t["rule.M2_b"])


def pin_tracks(g, site, space, via_half=None, tech=None):
    """{pin: [track x, ...]} for every input/output pin of a read_geo() dict."""
    t = tech or tech_values(ROOT / TECH_DEFAULT)
    m1_half, m2_half, wire_half, m2_space = via_sizes(t)
    via_half = via_half or m1_half
    by_net, m2 = {}, db.Region()
    for l, d, x0, y0, x1, y1, net in g["rects"]:
        if (l, d) == (8, 0):
            by_net.setdefault(net, db.Region()).insert(db.Box(x0, y0, x1, y1))
        elif (l, d) == (10, 0):
            m2.insert(db.Box(x0, y0, x1, y1))
    m2 = m2.merged()

    def m2_clear(x, y, mx, my):
        """The via's Metal2 and the track's wire to the top or the bottom edge keep M2.b from the cell's Metal2."""
        if m2.is_empty():
            return True
        if not (db.Region(db.Box(x - mx, y - my, x + mx, y + my)).sized(m2_space - 1) & m2).is_empty():
            return False
        up = db.Region(db.Box(x - wire_half, y, x + wire_half, g["height"])).sized(m2_space - 1)
        down = db.Region(db.Box(x - wire_half, 0, x + wire_half, y)).sized(m2_space - 1)
        return (up & m2).is_empty() or (down & m2).is_empty()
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
            for (hx, hy), (mx, my) in ((via_half, m2_half), (via_half[::-1], m2_half[::-1])):
                col = mine & db.Region(db.Box(x - 1, -10**6, x + 1, 10**6))
                for b in col.each():
                    bb = b.bbox()
                    for y in range(bb.bottom, bb.top + 1, 5):
                        via = db.Box(x - hx, y - hy, x + hx, y + hy)
                        if not mine.interacting(db.Region(db.Box(x, y, x + 1, y + 1))).count():
                            continue  # the via's centre must sit on the pin; its Metal1 patch merges with it
                        if via.left < 0 or via.right > g["width"]:
                            continue
                        if (db.Region(via).sized(space - 1) & others).is_empty() and m2_clear(x, y, mx, my):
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
    bad = 0
    for p in a.geos:
        g = read_geo(p)
        for pin, tr in pin_tracks(g, site, space, tech=t).items():
            flag = "ok" if len(tr) >= a.min else "TOO FEW"
            bad += len(tr) < a.min
            print(f"{g['name']} {pin}: {len(tr)} Metal2 track(s) at x = {[x / 1000 for x in tr]} um  {flag}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
