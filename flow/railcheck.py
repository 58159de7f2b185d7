"""railcheck.py CELL.gds...: the DC test of cells without logic (tap, fill): no conducting path
between VDD and VSS. Conductors are Metal1, Cont, GatPoly and Activ (the wells are junctions, not
conductors); the labels VDD and VSS must end up on two different nets."""
import sys

import klayout.db as db


def rails_apart(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    m1 = l2n.make_layer(ly.layer(8, 0), "metal1")
    lbl = l2n.make_text_layer(ly.layer(8, 25), "label")
    cont = l2n.make_layer(ly.layer(6, 0), "cont")
    poly = l2n.make_layer(ly.layer(5, 0), "poly")
    act = l2n.make_layer(ly.layer(1, 0), "activ")
    for a, b in ((m1, cont), (cont, poly), (cont, act), (lbl, m1)):
        l2n.connect(a, b)
    for x in (m1, cont, poly, act):
        l2n.connect(x)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    names = {n.expanded_name() for n in circuit.each_net()}
    joined = [n for n in names if "VDD" in n.split(",") and "VSS" in n.split(",")]
    return not joined, sorted(names)


def main(argv):
    bad = 0
    for p in argv[1:]:
        ok, nets = rails_apart(p)
        print(f"{p}: {'VDD and VSS apart' if ok else 'VDD SHORTED TO VSS'} (nets: {', '.join(nets)})")
        bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
