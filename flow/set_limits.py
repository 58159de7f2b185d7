"""set_limits.py LAB...: the instructor's tool for the grading limits in labs/LAB/check.spec.

Measures the reference cell's graded arc on its extracted netlist (typ corner, slew 0.1 ns, load
0.01 pF) and writes delay_corner, delay_slew_ns, delay_load_pf and delay_max_ns = 1.15 x the
reference's slower edge (rounded up to 1 ps) into the spec; area_max_um2 = the reference's area.
Run it after changing a reference cell, check the diff, commit it: the limits are then stated
numbers in the lab, not computed at grading time.
"""
import math
import sys
from pathlib import Path

from char import BUILD, ROOT, arc_delays, cell_info, find_arc, parse_when, pex_netlist, spec

SLEW, LOAD, MARGIN = 0.1, 0.01, 1.15


def set_keys(path, values):
    lines = path.read_text().splitlines()
    seen = set()
    for i, line in enumerate(lines):
        k = line.split(":", 1)[0].strip()
        if k in values and not line.lstrip().startswith("#"):
            lines[i] = f"{k}: {values[k]}"
            seen.add(k)
    lines += [f"{k}: {v}" for k, v in values.items() if k not in seen]
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    for lab in argv[1:]:
        s = spec(lab)
        g, ins, outs = cell_info(lab)
        values = {"area_max_um2": round(g["width"] * g["height"] / 1e6, 4)}
        if "delay_arc" in s:
            p, o = [x.strip() for x in s["delay_arc"].split("->")]
            when = parse_when(s.get("delay_when"))
            side, sense = find_arc(lab, p, o, when)
            d = arc_delays(pex_netlist(lab), g["name"], side, p, o, sense, "typ", SLEW, LOAD, BUILD / "char" / lab / "limits")
            values.update({"delay_corner": "typ", "delay_slew_ns": SLEW, "delay_load_pf": LOAD,
                           "delay_max_ns": math.ceil(max(d["rise"], d["fall"]) * MARGIN * 1000) / 1000})
            print(f"{lab}: {p}->{o} rise {d.get('rise', 0):.4f} ns fall {d.get('fall', 0):.4f} ns -> limit {values['delay_max_ns']} ns")
        set_keys(ROOT / "labs" / lab / "check.spec", values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
