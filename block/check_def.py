#!/usr/bin/env python3
"""check_def.py BLOCK.def CELL.lef [--tap swarl_tap] [--pitch 36]

Row rules of the placed block, from the DEF: every component is a Swarl cell (none of the kit's),
each row starts and ends with a tap cell, taps in a row are at most PITCH um apart (centre to
centre), and each row is filled edge to edge (no gaps). Exit 1 on a violation."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cells import read_lef  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("defin")
    ap.add_argument("lef")
    ap.add_argument("--tap", default="swarl_tap")
    ap.add_argument("--pitch", type=float, default=36.0)
    a = ap.parse_args()
    macros, _ = read_lef(a.lef)
    text = Path(a.defin).read_text()
    unit = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = [(n, int(x), int(y), int(cnt), int(step)) for n, x, y, cnt, step in
            re.findall(r"^ROW (\S+) \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)]
    comps = re.findall(r"^\s*- (\S+) (\S+)(?: \+ \w+ \w+)* \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) \S+ ;",
                       text, re.M)
    errors = []
    foreign = sorted({m for _, m, _, _ in comps if not m.startswith("swarl_") or m not in macros})
    if foreign:
        errors.append("cells not of the Swarl library: " + ", ".join(foreign))
    worst = 0.0
    for name, x0, y, cnt, step in rows:
        x1 = x0 + cnt * step
        inrow = sorted((int(x), m) for _, m, x, yy in comps if int(yy) == y and m in macros)
        if not inrow:
            errors.append(f"{name}: empty")
            continue
        width = lambda m: round(macros[m]["size"][0] * unit)  # noqa: E731
        covered, pos = 0, x0
        for x, m in inrow:
            if x != pos:
                errors.append(f"{name}: {'gap' if x > pos else 'overlap'} at x={pos / unit:.3f}")
            pos = x + width(m)
            covered += width(m)
        if pos != x1:
            errors.append(f"{name}: cells end at {pos / unit:.3f}, row at {x1 / unit:.3f}")
        if inrow[0][1] != a.tap or inrow[-1][1] != a.tap:
            errors.append(f"{name}: starts with {inrow[0][1]}, ends with {inrow[-1][1]} (want {a.tap})")
        taps = [x + width(m) / 2 for x, m in inrow if m == a.tap]
        gaps = [(b - c) / unit for c, b in zip(taps, taps[1:])]
        if gaps:
            worst = max(worst, max(gaps))
        if gaps and max(gaps) > a.pitch + 1e-9:
            errors.append(f"{name}: taps {max(gaps):.3f} um apart (> {a.pitch})")
    ntap = sum(1 for _, m, _, _ in comps if m == a.tap)
    print(f"check_def: {len(rows)} rows, {len(comps)} components, {ntap} taps, widest tap gap "
          f"{worst:.3f} um (<= {a.pitch}), " + ("OK" if not errors else f"{len(errors)} problems"))
    for e in errors:
        print("check_def: " + e)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
