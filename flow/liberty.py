"""liberty.py CORNER OUT.lib LAB...: the library's Liberty at one corner from build/char/LAB/CORNER.json.

The conventions are the kit's (its sg13g2_stdcell Liberty, fitted on its inv_1, buf_1 and xor2_1; the
header of each written file and docs/liberty.md state them):
- delays 50 % input to 50 % output; transitions 20-80 % (of an output's own settled swing where it stops
  short of a rail: pass-gate outputs); 7x7 NLDM tables on the kit's slew and load indices, the input
  the kit inv_1's own edge scaled to each slew (flow/char.py predriver_shape);
- internal_power per output edge: the mean of the energy drawn from VDD and the energy delivered into
  VSS over that edge (charge x VDD, from the start of the input's edge to the start of the next), less
  C_load V^2 / 2. Only the rails count (a held side input counts as the rail it is tied to); what the
  switching input's own source delivers does not (issue 17);
- pin capacitance: the charge drawn by the input over its whole edge (from the edge's start until the
  next edge, the outputs settled) / VDD, every output loaded with CAP_FULL_LOAD, at slew CAP_SLEW
  (flow/char.py: not the kit's 20-80 %, which leaves out the Miller charge a gate draws in a chain);
  rise_capacitance on the input's rising edge, fall_capacitance on its falling one, each the largest
  over the pin's arcs (outputs and side-input states); capacitance the mean of the two;
- max_capacitance per output: the largest load at which each of its transition tables stays within
  default_max_transition at every slew, interpolated on the load axis, extrapolated past the last load
  from the last two but never beyond 4x the last load; a slew at which the output is over the limit
  at the smallest load already (it follows its input) sets no bound (max_capacitance below);
- leakage per input state: the DC current from VDD x VDD; cell_leakage_power their mean.
Cells without devices (tap, fill) are listed with their area only. A cell whose check.spec gives
`dont_use: REASON` (one the tables cannot model honestly: issue 17) is marked dont_use, the reason in a
comment beside it; it keeps its tables, and synthesis and the blocks leave it out.

Each characterized cell states what it was made from: a comment `made from:` with the sha256 (first 16
hex digits) of its layout (build/geo/LAB.geo, and the tap cell's, between which it was extracted), its
schematic and its Verilog model. `make` writes a Liberty only from timing runs newer than the extraction
of those files (the Makefile's rules), so the stamp names the layout the tables were simulated on;
tests/test_views.py holds every corner's stamps to the files as they are (stamp_problems), which finds a
Liberty left behind by a changed cell at every corner without simulating it again.
"""
import hashlib
import json
import re
import sys
from pathlib import Path

from char import CAP_FULL_LOAD, CAP_SLEW, LOADS, SLEWS, cell_info, spec
from spice import CORNERS, LIB_NAMES

ROOT = Path(__file__).resolve().parent.parent


MAX_TRANSITION = 2.5074  # ns: the library's default_max_transition, the kit's (its largest slew index)
MAX_LOAD_FACTOR = 4       # max_capacitance never beyond 4x the largest table load (the kit: inv_4 1.2 pF)


def fmt(v):
    return f"{v:.6g}"


def made_from(lab, root=ROOT):
    """The files a cell's tables come from, each with the first 16 hex digits of its sha256."""
    files = [f"build/geo/{lab}.geo", "build/geo/tap.geo", f"labs/{lab}/cell.cdl", f"labs/{lab}/cell.v"]
    return ", ".join(f"{f} {hashlib.sha256((Path(root) / f).read_bytes()).hexdigest()[:16]}" for f in files)


def stamp_problems(lib_text, labs, root=ROOT):
    """Cells of labs (those with devices) whose `made from:` stamp in lib_text is missing or names other
    files than build/geo, labs/ hold now; [] when every stamp is current."""
    stamps = {}
    for m in re.finditer(r"^  cell \((\w+)\) \{$", lib_text, re.M):
        end = lib_text.find("\n  cell (", m.end())
        body = lib_text[m.end():end if end > 0 else len(lib_text)]
        got = re.search(r"/\* made from: (.*?) \*/", body)
        stamps[m.group(1)] = got.group(1) if got else None
    out = []
    for lab in labs:
        g = cell_info(lab)[0]
        if g["transistors"] == 0:
            continue
        want, have = made_from(lab, root), stamps.get(g["name"], "no cell")
        if have != want:
            out.append(f"{g['name']}: made from {have or 'nothing stated'}, the files are now {want}")
    return out


def max_capacitance(tables, loads=LOADS, limit=MAX_TRANSITION):
    """The largest load (pF) at which every transition table of an output (`tables`: values[slew][load])
    stays within `limit` at every slew: per row, the first crossing of the limit along the load axis,
    interpolated linearly between its two loads; a row still under the limit at its last load is
    extrapolated linearly from its last two loads (a row that does not rise there sets no bound); the
    least over rows and tables, never beyond MAX_LOAD_FACTOR x the last load. A row already over the
    limit at the smallest load sets no bound either: its output follows an input that is itself at the
    limit (a transmission gate's output at the slowest slew, 2.51 ns against 2.5074), and no load
    keeps it within. Rounded down to 0.1 fF, so that the tables interpolated at the written figure stay
    within the limit."""
    best = MAX_LOAD_FACTOR * loads[-1]
    for vals in tables:
        for row in vals:
            if row[0] > limit:
                continue
            for j in range(1, len(loads)):
                if row[j] > limit:
                    best = min(best, loads[j - 1] + (limit - row[j - 1]) * (loads[j] - loads[j - 1]) / (row[j] - row[j - 1]))
                    break
            else:
                rise = row[-1] - row[-2]
                if rise > 0:
                    best = min(best, loads[-1] + (limit - row[-1]) * (loads[-1] - loads[-2]) / rise)
    return int(best * 1e4 + 1e-9) / 1e4


def pin_caps(cap):
    """(capacitance, rise_capacitance, fall_capacitance) of an input pin from its {"rise", "fall"}
    figures (pF): capacitance is the mean of the two edges, as in the kit's Liberty."""
    return (cap["rise"] + cap["fall"]) / 2, cap["rise"], cap["fall"]


def table(kind, template, values, ind):
    rows = ", \\\n".join(f'{ind}    "{", ".join(fmt(v) for v in r)}"' for r in values)
    return [f"{ind}{kind} ({template}) {{",
            f'{ind}  index_1 ("{", ".join(fmt(s) for s in SLEWS)}");',
            f'{ind}  index_2 ("{", ".join(fmt(c) for c in LOADS)}");',
            f"{ind}  values ( \\\n{rows} \\\n{ind}  );", f"{ind}}}"]


def cond(side):
    return "&".join(p if v else "!" + p for p, v in sorted(side.items()))


def function(ins, truth, oi):
    """Sum of products from the truth table (the Verilog model's, via Icarus)."""
    terms = []
    for vec, res in truth:
        if res[oi] == "1":
            terms.append("&".join(p if b == "1" else "!" + p for p, b in zip(ins, vec)) or "1")
    if not terms:
        return "0"
    if len(terms) == len(truth):
        return "1"
    return "(" + ") | (".join(terms) + ")" if len(terms) > 1 else terms[0]


def cell(lab, corner):
    g, ins, outs = cell_info(lab)
    area = g["width"] * g["height"] / 1e6
    path = ROOT / "build/char" / lab / f"{corner}.json"
    if g["transistors"] == 0 or not path.exists():
        return [f"  cell ({g['name']}) {{", f"    area : {fmt(area)};", "    dont_use : true;",
                "    cell_leakage_power : 0;", "  }"]
    d = json.loads(path.read_text())
    leak = d["leakage"]
    L = [f"  cell ({g['name']}) {{", f"    /* made from: {made_from(lab)} */", f"    area : {fmt(area)};",
         f"    cell_leakage_power : {fmt(sum(leak.values()) / len(leak))};"]
    why = spec(lab).get("dont_use")
    if why:  # labs/LAB/check.spec: a cell the tables cannot model honestly stays out of synthesis
        L[2:2] = ["    dont_use : true;", f"    /* dont_use: {why.replace('*/', '* /')} */"]
    for state, pw in sorted(leak.items()):
        w = "&".join(p if b == "1" else "!" + p for p, b in zip(ins, state))
        L += ["    leakage_power () {", f"      value : {fmt(pw)};"] + ([f'      when : "{w}";'] if w else []) + ["    }"]
    if spec(lab).get("kind") == "passgate":
        L.append("    /* pass-gate cell: an output is partly charged and discharged from an input through pass devices. "
                 "internal_power counts the rails only (VDD, VSS, and the side inputs held at them): the charge the "
                 "switching input's source moves into or out of the output is in no table (its pin capacitance holds "
                 "what the input draws over its edge at a 1 fF load, not what it moves into the load), so an edge's "
                 "figure can be negative where "
                 "the input, not VDD, charges the load (docs/liberty.md) */")
    for p in ins:
        c, cr, cf = pin_caps(d["cap"].get(p, {"rise": 0.0, "fall": 0.0}))
        L += [f"    pin ({p}) {{", "      direction : input;", f"      capacitance : {fmt(c)};",
              f"      rise_capacitance : {fmt(cr)};", f"      fall_capacitance : {fmt(cf)};", "    }"]
    for oi, o in enumerate(outs):
        mine = [a for a in d["arcs"] if a["to"] == o]
        L += [f"    pin ({o}) {{", "      direction : output;", f'      function : "{function(ins, d["truth"], oi)}";']
        if mine:  # from the output's own tables (a tie cell has none, and, as the kit's, no figure)
            # from the tables as this file states them (6 digits), so that a reader of the file finds
            # the same figure (tests/test_views.py recomputes it)
            cmax = max_capacitance([[[float(fmt(v)) for v in row] for row in a[k]]
                                    for a in mine for k in ("rise_transition", "fall_transition")])
            L.append(f"      max_capacitance : {fmt(cmax)};")
        lv = [d["levels"][i] for i, a in enumerate(d["arcs"]) if a["to"] == o and d.get("levels") and d["levels"][i]]
        if lv:
            L.append(f"      /* pass-gate output: settles between {fmt(max(x[0] for x in lv))} V and {fmt(min(x[1] for x in lv))} V "
                     f"at worst; its transitions are 20-80 % of its own swing per arc (flow/char.py) */")
        for a in mine:
            many = sum(1 for b in mine if b["from"] == a["from"]) > 1
            w = cond(a["when"])
            L += ["      timing () {", f'        related_pin : "{a["from"]}";', f"        timing_sense : {a['sense']};"]
            if many and w:
                L += [f'        when : "{w}";', f'        sdf_cond : "{w}";']
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += table(k, "TIMING_DELAY_7x7ds1", a[k], "        ")
            L.append("      }")
        for a in mine:
            many = sum(1 for b in mine if b["from"] == a["from"]) > 1
            w = cond(a["when"])
            L += ["      internal_power () {", f'        related_pin : "{a["from"]}";']
            if many and w:
                L.append(f'        when : "{w}";')
            for k in ("rise_power", "fall_power"):
                L += table(k, "POWER_7x7ds1", a[k], "        ")
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def main(argv):
    if len(argv) < 4 or argv[1] not in CORNERS:
        print(__doc__, file=sys.stderr)
        return 2
    corner, out, labs = argv[1], Path(argv[2]), argv[3:]
    model, vdd, temp = CORNERS[corner]
    name = f"swarl_{LIB_NAMES[corner]}"
    idx1, idx2 = ", ".join(fmt(s) for s in SLEWS), ", ".join(fmt(c) for c in LOADS)
    L = [f"/* Swarl 7-track library, corner {corner} ({model}, {vdd} V, {temp} C).",
         "   Generated by flow/liberty.py from ngspice runs on klayout-pex extracted netlists; do not edit.",
         "   Conventions (the kit's sg13g2_stdcell Liberty; docs/liberty.md):",
         "   - cell_rise/cell_fall: 50 % of the input to 50 % of the output; rise/fall_transition: 20-80 % of VDD, or of",
         "     a pass-gate output's own settled swing (stated on the pin). Tables on the kit's 7x7 slew x load indices;",
         "     the input is the edge of the kit's sg13g2_inv_1 at this corner (driven by a step into 0.05 pF), scaled so",
         "     that its 20-80 % lasts the slew (not a linear ramp: flow/char.py predriver_shape); the load a capacitor",
         "     to ground.",
         "   - internal_power, per output edge (pJ): the mean of the energy drawn from VDD and the energy delivered into",
         "     VSS over the edge (charge x VDD, from the start of the input's edge to the start of the next), less",
         "     C_load VDD^2 / 2. Only the rails count (a side input held at a rail counts as that rail).",
         "   - capacitance (pF): the charge drawn by the input over its whole edge (from its start until the next edge,",
         f"     the outputs settled) / VDD, at slew {fmt(CAP_SLEW)} ns, every output loaded with {fmt(CAP_FULL_LOAD)} pF (not the kit's",
         "     20-80 %, which leaves out the charge the input's gate-drain capacitance takes while the cell's output swings:",
         "     a gate in a chain draws it); rise_capacitance on the input's rising edge, fall_capacitance on its falling",
         "     edge, each the largest over the pin's arcs (outputs, side-input states); capacitance the mean of the two.",
         f"   - max_capacitance per output: the largest load at which its transitions stay within {fmt(MAX_TRANSITION)} ns",
         "     (default_max_transition) at every slew, interpolated on the load axis (past the last load, linearly from",
         f"     the last two), at most {MAX_LOAD_FACTOR} x the last table load; a slew at which the output is over the limit",
         "     at the smallest load (a pass-gate output following its input) sets no bound.",
         "   - leakage_power per input state: the DC current drawn from VDD x VDD; cell_leakage_power their mean. */",
         f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  pulling_resistance_unit : "1kohm";',
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
         "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;", f"  default_max_transition : {fmt(MAX_TRANSITION)};",
         "  default_fanout_load : 1;",
         f"  nom_process : 1;", f"  nom_temperature : {temp};", f"  nom_voltage : {vdd};",
         f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {temp};", f"    voltage : {vdd};", "  }",
         f"  default_operating_conditions : {name};",
         "  lu_table_template (TIMING_DELAY_7x7ds1) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }",
         "  power_lut_template (POWER_7x7ds1) {", "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }"]
    for lab in sorted(labs, key=lambda l: cell_info(l)[0]["name"]):
        L += cell(lab, corner)
    L.append("}")
    out.write_text("\n".join(L) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
