#!/usr/bin/env python3
"""prep.py BUILD: make the run-time inputs of the block flow under BUILD (build/block).

- BUILD/lib/swarl.lef, BUILD/lib/swarl.v: only when lib/swarl.lef, lib/swarl.v (made by
  `make views`) are missing; made the same way (flow/lef.py on build/geo, labs/*/cell.v).
- BUILD/lib/swarl_placeholder_{typ,slow}.lib: a crude Liberty for development, written from the
  LEF (area, pins) and the cells' truth tables (function, unateness), with a linear delay model.
  It stands in for lib/swarl_typ.lib / lib/swarl_slow.lib until the characterizer writes them.
- BUILD/tech.lef: a copy of the kit's technology LEF (the kit is read where it lies; the copy only
  lets every tool name one path).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cells import ROOT, Library, default_views  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH_LEF = Path(PDK_ROOT) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def sop(ins, table):
    if table == 0:
        return "0"
    if table == (1 << (1 << len(ins))) - 1:
        return "1"
    terms = []
    for k in range(1 << len(ins)):
        if (table >> k) & 1:
            terms.append("(" + " & ".join(p if (k >> i) & 1 else f"!{p}" for i, p in enumerate(ins)) + ")")
    return " | ".join(terms)


def unateness(ins, table, i):
    pos = neg = False
    for k in range(1 << len(ins)):
        if not (k >> i) & 1:
            a, b = (table >> k) & 1, (table >> (k | 1 << i)) & 1
            pos |= b > a
            neg |= b < a
    return "non_unate" if pos and neg else "negative_unate" if neg else "positive_unate"


SLEWS = (0.02, 0.1, 0.5)
LOADS = (0.001, 0.01, 0.05)


def table(name, f):
    vals = ", \\\n          ".join('"' + ", ".join(f"{f(s, c):.4f}" for c in LOADS) + '"' for s in SLEWS)
    return (f"        {name} (tmpl) {{\n          index_1 (\"{', '.join(map(str, SLEWS))}\");\n"
            f"          index_2 (\"{', '.join(map(str, LOADS))}\");\n          values ( {vals} );\n        }}\n")


def liberty(lib, corner, scale, volt, temp):
    out = [f"/* PLACEHOLDER Liberty for Swarl ({corner}): written by block/prep.py from the LEF and the cells'",
           "   truth tables with a made-up linear delay model. Not characterized: replace by lib/swarl_*.lib. */",
           f"library (swarl_placeholder_{corner}) {{",
           "  delay_model : table_lookup; time_unit : \"1ns\"; voltage_unit : \"1V\"; current_unit : \"1mA\";",
           "  capacitive_load_unit (1, pf); pulling_resistance_unit : \"1kohm\"; leakage_power_unit : \"1nW\";",
           "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;",
           "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;",
           "  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;",
           "  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;",
           f"  nom_process : 1; nom_voltage : {volt}; nom_temperature : {temp};",
           f"  operating_conditions ({corner}) {{ process : 1; voltage : {volt}; temperature : {temp}; }}",
           f"  default_operating_conditions : {corner};",
           "  lu_table_template (tmpl) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;",
           f"    index_1 (\"{', '.join(map(str, SLEWS))}\"); index_2 (\"{', '.join(map(str, LOADS))}\"); }}"]
    for c in sorted(lib.macros):
        m = lib.macros[c]
        ins, outs = lib.io[c]
        w, h = m["size"]
        drive = int(re.search(r"_x(\d+)", c).group(1)) if re.search(r"_x(\d+)", c) else 1
        r = 6.0 / drive                       # kOhm
        ndev = len(lib.cdl.get(c, ((), []))[1])
        out += [f"  cell ({c}) {{", f"    area : {w * h:.4f};"]
        if not outs and "WELLTAP" not in m["class"]:
            out.append("    dont_touch : true;")
        out += ["    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }",
                "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }"]
        for p in ins:
            out.append(f"    pin ({p}) {{ direction : input; capacitance : 0.002; "
                       "related_power_pin : VDD; related_ground_pin : VSS; }")
        t = lib.tables.get(c, {})
        for o in outs:
            out.append(f"    pin ({o}) {{ direction : output; related_power_pin : VDD; related_ground_pin : VSS;")
            if o in t:
                out.append(f"      function : \"{sop(ins, t[o])}\";")
            out.append(f"      max_capacitance : {0.06 * drive:.3f};")
            d0 = scale * (0.025 + 0.004 * ndev / max(len(outs), 1))
            for i, p in enumerate(ins):
                sense = unateness(ins, t.get(o, 0), i) if o in t else "non_unate"
                out.append(f"      timing () {{ related_pin : \"{p}\"; timing_sense : {sense};")
                for kind, k in (("cell_rise", 1.1), ("cell_fall", 1.0)):
                    out.append(table(kind, lambda s, cl, k=k: k * (d0 + 0.3 * s * scale + scale * r * cl)))
                for kind in ("rise_transition", "fall_transition"):
                    out.append(table(kind, lambda s, cl: scale * (0.02 + 2.0 * r * cl) + 0.1 * s))
                out.append("      }")
            out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


def main(argv):
    build = Path(argv[1] if len(argv) > 1 else ROOT / "build/block")
    (build / "lib").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(TECH_LEF, build / "tech.lef")
    if not (ROOT / "lib/swarl.lef").exists():
        geos = sorted(str(p) for p in (ROOT / "build/geo").glob("*.geo") if not p.name.endswith(".stick.geo"))
        py = ROOT / ".venv/bin/python"
        subprocess.run([str(py if py.exists() else sys.executable), str(ROOT / "flow/lef.py"),
                        str(build / "lib/swarl.lef"), *geos], check=True)
    if not (ROOT / "lib/swarl.v").exists():
        with open(build / "lib/swarl.v", "w") as f:
            f.write("// Swarl behavioural models (copy made by block/prep.py from labs/*/cell.v)\n")
            for p in sorted(ROOT.glob("labs/*/cell.v")):
                f.write(f"\n// {p.relative_to(ROOT)}\n" + p.read_text())
    lef, models, cdl = default_views(build)
    lib = Library(lef, models, cdl)
    for corner, scale, volt, temp in (("typ", 1.0, 1.2, 25), ("slow", 1.6, 1.08, 125)):
        (build / f"lib/swarl_placeholder_{corner}.lib").write_text(liberty(lib, corner, scale, volt, temp))
    print(f"prep: {lef} ({len(lib.macros)} macros), models {models}; roles: "
          + ", ".join(f"{c}={lib.roles[c][0]}" for c in sorted(lib.roles)))
    for p in lib.problems:
        print("prep: note: " + p)
    missing = [c for c in lib.macros if lib.io[c][1] and c not in lib.roles]
    if missing:
        print("prep: no role recognised for " + ", ".join(missing))
    if lib.disagree:
        print("prep: ERROR model and schematic disagree for " + ", ".join(lib.disagree))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
