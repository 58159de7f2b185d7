#!/usr/bin/env python3
"""charcal.py CORNER [OUT.json] [CELL...]: the characterizer calibrated on the kit's own cells.

Runs flow/char.py's own decks (the predriver edge, the windows, the charge meters, the pin-capacitance
deck) on cells of the kit's sg13g2_stdcell (their schematic netlists) at CALIB_PLAN's table points and
compares each figure with the kit's Liberty at that corner: if the characterizer's conventions are the
kit's, it repeats the kit's tables on the kit's cells. Prints one line per entry type and cell (the
worst ratio) and writes every figure to OUT.json (default build/char/calib/CORNER.json). Exit 1 when a
figure is off by more than TOL, 2 on bad input.

The default cells are CELLS (an inverter, a buffer and an XOR, as tests/benches calibrates on)."""
import json
import sys
from pathlib import Path

import kit
import libparse as L
from char import BUILD, CAP_LOAD, CAP_SLEW, LOADS, SLEWS, arcs, characterize, kit_cell, lib_point
from liberty import cond
from spice import CORNERS, LIB_NAMES, SimError

CELLS = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_xor2_1"]
# (load group index of char.LOAD_GROUPS, slews): 0.0234 and 0.039 pF at 0.0966 and 0.174 ns (the
# interior of the tables), 0.18 and 0.3 pF at 2.5074 ns (their far corner)
CALIB_PLAN = [(1, [SLEWS[1], SLEWS[2]]), (3, [SLEWS[6]])]
# How close the kit's cells must come to the kit's Liberty (ratio - 1), entry by entry:
# - delays and transitions 3 %: the predriver edge puts inv_1, buf_1 and xor2_1 within 2.3 % at every
#   point of CALIB_PLAN and corner; a linear ramp of slew / 0.6 put inv_1 9-12 % short;
# - internal energies 20 %, or POWER_FLOOR x C V^2 where the figure is small: they are the small
#   difference of two large charges, and the kit's own tables are rough: xor2_1 at slow, slew 2.5074 ns,
#   A -> X when B, rise_power runs 4.38, 4.21, 3.99, 4.27 fJ over 0.0648-0.3 pF (down 5 %, then up 7 %),
#   and inv_1 at typ gives 1.93 fJ rising against 2.27 fJ falling at 1.263 ns, 0.18 pF (18 % apart on
#   a symmetric gate); the characterizer's rows are smooth;
# - pin capacitances 10 %, in the kit's convention (char.py's "cap_kit"; Swarl's Liberty states the
#   whole edge, CAP_FULL_LOAD): the kit does not state how it measures them; at CAP_SLEW (0.03 ns) the kit's
#   three cells come out at 0.905-1.080 of its figures over the three corners, at 0.0186 ns 0.875-1.04,
#   at 0.174 ns up to 1.44 (buf_1, the second stage's Miller charge);
# - leakage 15 %: 0.93-0.99 here (the kit's netlist has no parasitics).
TOL = {"cell_rise": 0.03, "cell_fall": 0.03, "rise_transition": 0.03, "fall_transition": 0.03,
       "rise_power": 0.20, "fall_power": 0.20, "rise_capacitance": 0.10, "fall_capacitance": 0.10,
       "capacitance": 0.10, "leakage": 0.15}
POWER_FLOOR = 0.002  # of C V^2 at the point: an energy near zero is judged on this absolute share


def kit_lib(corner):
    return kit.path(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{LIB_NAMES[corner]}.lib")


def timing_group(pin, rel, sense, when, kind="timing"):
    """The kit's group of `kind` for related pin `rel` whose `when` is `when`, else its when-less one
    (of the same timing_sense, for timing groups)."""
    cands = [g for g in L.sub(pin, kind) if g["attrs"].get("related_pin") == rel
             and (kind != "timing" or g["attrs"].get("timing_sense") == sense)]
    exact = [g for g in cands if g["attrs"].get("when") == when]
    plain = [g for g in cands if "when" not in g["attrs"]]
    return (exact or plain or [None])[0]


def compare_cell(result, arc_list, tables, libcell, vdd):
    """[(entry, where, measured, kit)] for every figure of one cell."""
    rows = []
    pins = {p["name"]: p for p in L.sub(libcell, "pin")}
    for a, (p, o, side, sense) in enumerate(arc_list):
        when = cond(side)
        tg = timing_group(pins[o], p, sense, when)
        pg = timing_group(pins[o], p, sense, when, "internal_power")
        for (slew, load), t in sorted(tables[a].items()):
            got = lib_point(t, sense == "positive_unate")
            where = f"{p}->{o} when {when or '-'} at {slew} ns, {load} pF"
            for entry, value in got.items():
                grp = tg if entry.startswith(("cell", "rise_tr", "fall_tr")) else pg
                sub = L.sub(grp, entry) if grp else []
                if sub:
                    rows.append((entry, where, value, L.interp(L.table(sub[0]), slew, load), load * vdd * vdd))
    for p, c in result["cap_kit"].items():  # the kit's convention (the Liberty's own is the whole edge)
        attrs = pins[p]["attrs"]
        for entry, value in (("rise_capacitance", c["rise"]), ("fall_capacitance", c["fall"]),
                             ("capacitance", (c["rise"] + c["fall"]) / 2)):
            rows.append((entry, f"{p} at {CAP_SLEW} ns, {CAP_LOAD} pF", value, float(attrs[entry]), None))
    for g in L.sub(libcell, "leakage_power"):
        when = g["attrs"].get("when", "")
        states = [s for s in result["leakage"] if all(
            s[result["inputs"].index(t.lstrip("!"))] == ("0" if t.startswith("!") else "1")
            for t in when.split("&") if t.lstrip("!") in result["inputs"])]
        if states and when:
            got = sum(result["leakage"][s] for s in states) / len(states)
            rows.append(("leakage", f"when {when}", got, float(g["attrs"]["value"]), None))  # pW, as the kit states it
    return rows


def off(entry, got, want, cv2):
    """How far a figure is off, in units of its tolerance (over 1: out)."""
    if entry.endswith("power") and cv2 is not None:
        return abs(got - want) / max(TOL[entry] * abs(want), POWER_FLOOR * cv2)
    return abs(got / want - 1) / TOL[entry]


def main(argv):
    if len(argv) < 2 or argv[1] not in CORNERS:
        print(__doc__, file=sys.stderr)
        return 2
    corner = argv[1]
    out = Path(argv[2]) if len(argv) > 2 else BUILD / "char" / "calib" / f"{corner}.json"
    cells = argv[3:] or CELLS
    vdd = CORNERS[corner][1]
    lib = L.cells(L.parse(kit_lib(corner).read_text()))
    report, bad = {"corner": corner, "cells": {}}, 0
    for name in cells:
        if name not in lib:
            print(f"charcal: the kit's Liberty has no cell {name}", file=sys.stderr)
            return 2
        try:
            cell = kit_cell(name, out.parent / name)
            result, arc_list, tables = characterize(cell, corner, CALIB_PLAN, kit_caps=True)
        except SimError as e:
            print(f"charcal: {e}", file=sys.stderr)
            return 1
        rows = compare_cell(result, arc_list, tables, lib[name], vdd)
        report["cells"][name] = [{"entry": e, "where": w, "swarl_char": g, "kit": k, "ratio": g / k if k else None,
                                  "off": off(e, g, k, cv2)} for e, w, g, k, cv2 in rows]
        for entry in TOL:
            mine = [r for r in report["cells"][name] if r["entry"] == entry]
            if not mine:
                continue
            worst = max(mine, key=lambda r: r["off"])
            bad += sum(r["off"] > 1 for r in mine)
            print(f"{corner} {name} {entry}: {len(mine)} figures, ratio {min(r['ratio'] for r in mine):.3f}-"
                  f"{max(r['ratio'] for r in mine):.3f}, worst {worst['where']}: {worst['swarl_char']:.4g} / "
                  f"{worst['kit']:.4g} {'ok' if worst['off'] <= 1 else 'OFF (tolerance %g)' % TOL[entry]}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1) + "\n")
    print(f"charcal: {corner}: {bad} figures off; {out}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
