"""libspot.py CORNER LIB LAB...: the Liberty against a fresh simulation at its spot points.

`char.py spot LAB CORNER` re-runs the characterization decks of a cell at two points of every table
(char.SPOT) and writes build/char/LAB/spot_CORNER.json. This compares those figures with the
Liberty's table entries at the same grid points, its leakage, and each input's capacitance,
rise_capacitance and fall_capacitance (char.CAP_SLEW, char.CAP_FULL_LOAD). The Liberty must repeat them
within TOL: the tables are within 1 % of runs at a 4x finer time step (flow/char.py), and a re-run
on another machine differs in the solver's rounding only (different CPUs and libm give different
last bits; the figures are not bit-identical across machines).
Prints one line per figure out of tolerance; exit 1 when there is one, 2 on missing input.
"""
import json
import sys
from pathlib import Path

import libparse as L
from char import BUILD, CORNERS, LOADS, SLEWS, cell_info
from liberty import cond, pin_caps

# (relative, absolute) tolerance per figure. An internal energy is the mean of the energies drawn from
# VDD and delivered into VSS less what the load takes (C V^2 / 2): a small difference of two large
# figures, so its absolute floor is a share of C V^2 at that point (load_share), not of the difference.
# Pin capacitances (capacitance, rise_capacitance, fall_capacitance) come from a deck of their own at
# char.CAP_SLEW, char.CAP_FULL_LOAD (the whole edge), which the spot run repeats.
TOL = {"delay": (0.01, 0.0005),      # ns: 1 %, and 0.5 ps
       "power": (0.01, 0.00002),     # pJ: 1 %, and 0.02 fJ
       "load_share": 0.002,          # 0.2 % of C V^2 at the point
       "leakage": (0.02, 0.01),      # pW: 2 %, and 0.01 pW
       "cap": (0.01, 0.00001)}       # pF: 1 %, and 0.01 fF


def off(sim, lib, rel, ab):
    return abs(sim - lib) > rel * abs(lib) + ab


def lib_cell(lib, name):
    c = L.cells(lib).get(name)
    if c is None:
        raise KeyError(name)
    return c


def groups_for(cell, pin, related, when, kind):
    out = []
    for p in L.sub(cell, "pin"):
        if p["name"] != pin:
            continue
        for g in L.sub(p, kind):
            if g["attrs"].get("related_pin") == related and (g["attrs"].get("when") or "") in ("", when):
                out.append(g)
    # one group per arc: with several for a pin pair the one whose when matches
    exact = [g for g in out if g["attrs"].get("when") == when]
    return exact or out


def entry(group, key, slew, load):
    t = L.sub(group, key)
    if not t:
        raise KeyError(key)
    xs, ys, vals = L.table(t[0])
    return vals[xs.index(min(xs, key=lambda x: abs(x - slew)))][ys.index(min(ys, key=lambda y: abs(y - load)))]


def compare(lab, corner, lib_text=None, lib_path=None, spot=None):
    """Lines, one per figure of the spot run that the Liberty does not repeat within TOL."""
    spot = spot or json.loads((BUILD / "char" / lab / f"spot_{corner}.json").read_text())
    lib = L.parse(lib_text if lib_text is not None else Path(lib_path).read_text())
    name = spot["cell"]
    vdd = CORNERS[corner][1]
    bad, seen = [], 0
    try:
        cell = lib_cell(lib, name)
    except KeyError:
        return [f"{name}: not in the Liberty"]
    leak = {g["attrs"].get("when", ""): float(g["attrs"]["value"]) for g in L.sub(cell, "leakage_power")}
    ins = spot["inputs"]
    for state, pw in spot["leakage"].items():
        w = "&".join(p if b == "1" else "!" + p for p, b in zip(ins, state))
        seen += 1
        if w not in leak:
            bad.append(f"{name}: no leakage_power when {w or '(always)'}")
        elif off(pw, leak[w], *TOL["leakage"]):
            bad.append(f"{name}: leakage when {w}: simulated {pw:.5g} pW, Liberty {leak[w]:.5g} pW")
    pins = {p["name"]: p["attrs"] for p in L.sub(cell, "pin")}
    for p, c in spot["cap"].items():
        # the kit's three figures: each edge's, and their mean (liberty.pin_caps)
        for key, sim in zip(("capacitance", "rise_capacitance", "fall_capacitance"), pin_caps(c)):
            seen += 1
            lib_v = float(pins.get(p, {}).get(key, "nan"))
            if lib_v == lib_v and not off(sim, lib_v, *TOL["cap"]):  # NaN: no such pin or attribute
                continue
            bad.append(f"{name}: pin {p} {key}: simulated {sim:.5g} pF, Liberty "
                       + (f"{lib_v:.5g} pF" if lib_v == lib_v else "none"))
    for a in spot["arcs"]:
        w = cond(a["when"])
        what = f"{name} {a['from']}->{a['to']} when {w or '-'}"
        timing = groups_for(cell, a["to"], a["from"], w, "timing")
        power = groups_for(cell, a["to"], a["from"], w, "internal_power")
        if len(timing) != 1 or len(power) != 1:
            bad.append(f"{what}: {len(timing)} timing and {len(power)} internal_power groups in the Liberty, expected one each")
            continue
        for pt in a["points"]:
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
                g = power[0] if key.endswith("power") else timing[0]
                seen += 1
                try:
                    want = entry(g, key, pt["slew"], pt["load"])
                except (KeyError, ValueError):
                    bad.append(f"{what}: no {key} table")
                    continue
                sim = pt[key]
                if key.endswith("power"):
                    rel, ab = TOL["power"]
                    ab += TOL["load_share"] * pt["load"] * vdd * vdd
                else:
                    rel, ab = TOL["delay"]
                if off(sim, want, rel, ab):
                    unit = "pJ" if key.endswith("power") else "ns"
                    bad.append(f"{what}: {key} at slew {pt['slew']} ns, load {pt['load']} pF: simulated "
                               f"{sim:.5g} {unit}, Liberty {want:.5g} {unit} ({(sim - want) / abs(want) * 100 if want else float('inf'):+.2f} %)")
    if seen == 0:
        bad.append(f"{name}: the spot run holds no figures")
    return bad


def main(argv):
    if len(argv) < 4 or argv[1] not in CORNERS:
        print(__doc__, file=sys.stderr)
        return 2
    corner, lib_path, labs = argv[1], Path(argv[2]), argv[3:]
    if not lib_path.exists():
        print(f"libspot: no {lib_path}", file=sys.stderr)
        return 2
    text = lib_path.read_text()
    bad = 0
    for lab in labs:
        p = BUILD / "char" / lab / f"spot_{corner}.json"
        if not p.exists():
            print(f"libspot: no {p} (make spot)", file=sys.stderr)
            return 2
        lines = compare(lab, corner, lib_text=text)
        bad += len(lines)
        for l in lines:
            print(l)
        if not lines:
            print(f"{cell_info(lab)[0]['name']} {corner}: ok")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
