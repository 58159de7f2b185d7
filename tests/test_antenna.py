"""Issue 11: the LEF's antenna figures, recomputed by another route. flow/lef.py takes them from the
engine's .geo (every rect names its net); here they come from the GDS alone (build/gds/<lab>.gds),
through KLayout's netlist extraction (klayout.db.LayoutToNetlist): source/drain is Activ less GatPoly,
GatPoly and source/drain join Metal1 through Cont, Metal1 joins Metal2 through Via1, and a net is
named by the pin label (8/25) on its Metal1. For every signal pin of every macro of lib/swarl.lef:

  ANTENNAGATEAREA          = GatPoly over Activ on the pin's net (under ANTENNAMODEL OXIDE1)
  ANTENNADIFFAREA          = source/drain on the pin's net
  ANTENNAPARTIALMETALAREA  = the pin net's Metal1 (LAYER Metal1) and Metal2 (LAYER Metal2) area

each present exactly when the GDS figure is not zero, and equal to it within the LEF's rounding (4
decimals of um2: half a unit of the last, 50 nm2). Every input must have a gate area and every output
a diffusion area. Damaged copies of the LEF (a figure doubled, a pin's antenna line removed) must fail."""
import re

import klayout.db as db
import pytest
from conftest import BUILD, LABS, ROOT

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0)}
LABEL = (8, 25)
TOL = 50e-6  # um2: half a unit of the LEF's 4th decimal
KEYS = ("gate", "diff", "Metal1", "Metal2")


def gds_nets(path):
    """(cell name, {net name: {gate, diff, Metal1, Metal2} in um2}) of one cell GDS."""
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    L = {k: l2n.make_polygon_layer(ly.layer(*v), k) for k, v in LAYERS.items()}
    labels = l2n.make_text_layer(ly.layer(*LABEL), "labels")
    sd = L["activ"] - L["gatpoly"]
    l2n.register(sd, "sd")
    for r in (*L.values(), sd):
        l2n.connect(r)
    for a, b in ((L["gatpoly"], L["cont"]), (sd, L["cont"]), (L["cont"], L["metal1"]),
                 (L["metal1"], L["via1"]), (L["via1"], L["metal2"])):
        l2n.connect(a, b)
    l2n.connect(L["metal1"], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    activ = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["activ"]))).merged()
    nets = {}
    for net in circuit.each_net():
        if not net.name:
            continue

        def area(layer):
            return l2n.shapes_of_net(net, layer, True).merged()

        nets[net.name] = {"gate": (area(L["gatpoly"]) & activ).area() / 1e6, "diff": area(sd).area() / 1e6,
                          "Metal1": area(L["metal1"]).area() / 1e6, "Metal2": area(L["metal2"]).area() / 1e6}
    return top.name, nets


def lef_pins(text):
    """{macro: {pin: {"dir", "use", "figs": {key: (value, text line)}, "model": bool}}} from a LEF text."""
    macros, macro, pin = {}, None, None
    for line in text.splitlines():
        w = line.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = macros.setdefault(w[1], {})
        elif w[0] == "PIN" and macro is not None:
            pin = macro.setdefault(w[1], {"dir": None, "use": None, "figs": {}, "model": False, "bad": []})
        elif w[0] == "END" and pin is not None and len(w) > 1 and w[1] in macro:
            pin = None
        elif pin is not None and w[0] in ("DIRECTION", "USE"):
            pin["dir" if w[0] == "DIRECTION" else "use"] = w[1]
        elif pin is not None and w[0] == "ANTENNAMODEL":
            pin["model"] = w[1:] == ["OXIDE1"]
        elif pin is not None and w[0].startswith("ANTENNA"):
            layer = w[3] if len(w) > 3 and w[2] == "LAYER" else None
            key = {"ANTENNAGATEAREA": "gate", "ANTENNADIFFAREA": "diff"}.get(w[0])
            if w[0] == "ANTENNAPARTIALMETALAREA":
                key = layer
            if key not in KEYS or key in pin["figs"] or (key == "gate" and not pin["model"]):
                pin["bad"].append(line.strip())
            else:
                pin["figs"][key] = (float(w[1]), line.strip())
    return macros


def problems(lef_text, gds):
    """Every disagreement between a LEF's antenna figures and the GDS figures gds ({cell: nets})."""
    out = []
    macros = lef_pins(lef_text)
    for cell, nets in sorted(gds.items()):
        pins = macros.get(cell)
        if pins is None:
            out.append(f"{cell}: no MACRO")
            continue
        for name, p in sorted(pins.items()):
            if p["use"] != "SIGNAL":
                if p["figs"] or p["bad"]:
                    out.append(f"{cell} {name}: antenna data on a {p['use']} pin")
                continue
            if name not in nets:
                out.append(f"{cell} {name}: no labelled net of that name in the GDS")
                continue
            want = nets[name]
            need = "gate" if p["dir"] == "INPUT" else "diff"
            if not want[need]:
                out.append(f"{cell} {name}: the {p['dir']} pin reaches no {need} in the GDS")
            out += [f"{cell} {name}: unexpected line '{b}'" for b in p["bad"]]
            for k in KEYS:
                have = p["figs"].get(k)
                if have is None and want[k]:
                    out.append(f"{cell} {name}: {k} {want[k]:.6f} um2 in the GDS, none in the LEF")
                elif have is not None and abs(have[0] - want[k]) > TOL + 1e-9:
                    out.append(f"{cell} {name}: {k}: LEF '{have[1]}' but the GDS has {want[k]:.6f} um2")
    return out


@pytest.fixture(scope="module")
def gds():
    out = {}
    for lab in LABS:
        cell, nets = gds_nets(BUILD / "gds" / f"{lab}.gds")
        out[cell] = nets
    return out


@pytest.fixture(scope="module")
def lef():
    return (ROOT / "lib/swarl.lef").read_text()


def test_lef_antenna_equals_gds(gds, lef):
    bad = problems(lef, gds)
    assert not bad, "\n".join(bad)
    # every antenna line of the LEF was compared: as many as the GDS has figures that are not zero
    pins = lef_pins(lef)
    lines = sum(len(p["figs"]) for c in pins.values() for p in c.values())
    figures = sum(1 for c in gds for n, p in pins[c].items() if p["use"] == "SIGNAL" for k in KEYS if gds[c][n][k])
    assert lines == figures == len(re.findall(r"^ +ANTENNA(?:GATE|DIFF|PARTIALMETAL)AREA ", lef, re.M)) > 0


def test_every_macro_is_a_cell(gds, lef):
    assert set(lef_pins(lef)) == set(gds)


def _figure_line(lef, cell, pin, word, layer=None):
    """(start, end) of the number on the line `word` of pin `pin` of macro `cell`."""
    m = re.search(rf"^MACRO {cell}\n.*?^  PIN {pin}\n(.*?)^  END {pin}\n", lef, re.S | re.M)
    assert m, f"{cell} {pin}"
    line = re.compile(rf"^ +{word} ([0-9.]+)" + (rf" LAYER {layer}" if layer else ""), re.M).search(lef, m.start(1),
                                                                                                  m.end(1))
    assert line, f"{cell} {pin} {word}"
    return line


@pytest.mark.parametrize("cell,pin,word,layer", [
    ("swarl_inv_x1", "A", "ANTENNAGATEAREA", None),
    ("swarl_mfa_x1", "S", "ANTENNADIFFAREA", None),
    ("swarl_mfa_x1", "CI", "ANTENNAPARTIALMETALAREA", "Metal2"),
    ("swarl_xor3tg_x1", "C", "ANTENNADIFFAREA", None),
])
def test_doubled_figure_fails(gds, lef, cell, pin, word, layer):
    m = _figure_line(lef, cell, pin, word, layer)
    bad = lef[:m.start(1)] + f"{2 * float(m.group(1)):.4f}" + lef[m.end(1):]
    found = problems(bad, gds)
    assert len(found) == 1 and found[0].startswith(f"{cell} {pin}: "), found


@pytest.mark.parametrize("cell,pin,word,layer", [
    ("swarl_inv_x1", "Y", "ANTENNADIFFAREA", None),
    ("swarl_mfa_x1", "CI", "ANTENNAGATEAREA", None),
    ("swarl_xor2_x1", "B", "ANTENNAPARTIALMETALAREA", "Metal1"),
])
def test_removed_line_fails(gds, lef, cell, pin, word, layer):
    m = _figure_line(lef, cell, pin, word, layer)
    s, e = lef.rindex("\n", 0, m.start()) + 1, lef.index("\n", m.end()) + 1
    bad = lef[:s] + lef[e:]
    found = problems(bad, gds)
    assert len(found) == 1 and found[0].startswith(f"{cell} {pin}: ") and "none in the LEF" in found[0], found


def test_gate_area_without_its_model_fails(gds, lef):
    """ANTENNAGATEAREA counts for OpenROAD's default (OXIDE1) model only after ANTENNAMODEL OXIDE1."""
    i = lef.index("ANTENNAMODEL OXIDE1 ;")
    bad = lef[:lef.rindex("\n", 0, i) + 1] + lef[lef.index("\n", i) + 1:]
    assert problems(bad, gds)
