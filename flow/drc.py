#!/usr/bin/env python3
"""Run the IHP SG13G2 KLayout DRC deck (main + extra rules, no density) on one cell.

Usage:
  drc.py --gds F --top CELL --run-dir DIR [--json OUT.json] [--kit NAME]

Options:
  --gds F         layout (GDS/OASIS) to check
  --top CELL      top cell
  --run-dir DIR   directory for the deck's output
  --json OUT      also write the result as JSON
  --kit NAME      the process kit [default: ihp-sg13g2] (the only one Swarl is built for)

Exit status: 0 clean, 1 violations, 2 tool error.
"""
import glob
import json
import os
import subprocess
import sys
import time
from collections import OrderedDict

import klayout.db as kdb
import kit
import klayout.rdb as rdb
from docopt import docopt


class ToolError(Exception):
    """Expected failure of the tool run (reported in one line, exit 2)."""


def _deck(kit_name=kit.NAME):
    try:
        deck = str(kit.path("libs.tech/klayout/tech/drc/run_drc.py", kit_name))
    except kit.KitError as exc:
        raise ToolError(str(exc))
    if not os.path.isfile(deck):
        raise ToolError(f"DRC deck not found: {deck} (is PDK_ROOT set?)")
    return deck


def _check_gds(gds, top):
    try:
        layout = kdb.Layout()
        layout.read(gds)
    except Exception as exc:  # klayout raises RuntimeError for any read problem
        raise ToolError(f"cannot read GDS {gds}: {str(exc).splitlines()[0]}")
    if not layout.has_cell(top):
        raise ToolError(f"top cell {top} not in {gds}")


def _bbox(value):
    for test, get in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                      ("is_edge", "edge"), ("is_path", "path"), ("is_text", "text")):
        if getattr(value, test)():
            return getattr(value, get)().bbox()
    return None


def _locations(db, item, top):
    """Marker bboxes (um) in top-cell coordinates; one per instance path for subcell items."""
    cell = db.cell_by_id(item.cell_id())
    trans = [kdb.DCplxTrans()] if cell.name() == top else [r.trans for r in cell.each_reference()]
    where = []
    for value in item.each_value():
        box = _bbox(value)
        if box is not None:
            for t in trans or [kdb.DCplxTrans()]:
                b = t * box
                where.append([round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)])
    return where


def run_drc(gds, top, run_dir, kit_name=kit.NAME):
    """Run the full DRC deck and return {"cell","clean","violations":[...]}. Raises ToolError."""
    deck = _deck(kit_name)
    _check_gds(gds, top)
    os.makedirs(run_dir, exist_ok=True)
    start = time.time()
    # The deck exits 1 both on violations and on errors, so the verdict comes from the lyrdb.
    # One thread: run_drc.py passes --density_thr to the whole deck as its tiling thread count, and
    # KLayout 0.30.8 crashed (signal 11 in a deep-mode local processor) in one of five 8-thread runs
    # of the grader's batch layout; one thread took the same 2 min on it. It selects no rules.
    proc = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), deck, f"--path={gds}", f"--topcell={top}",
                           f"--run_dir={run_dir}", "--no_density", "--density_thr=1"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    fresh = [f for f in glob.glob(os.path.join(run_dir, "*_full.lyrdb"))
             if os.path.getmtime(f) >= start - 1]
    if not fresh:
        tail = [l for l in proc.stdout.splitlines() if "ERROR" in l] or proc.stdout.splitlines()[-1:]
        raise ToolError(f"no *_full.lyrdb produced in {run_dir}: {' '.join(tail)[:300]}")
    db = rdb.ReportDatabase("drc")
    db.load(max(fresh, key=os.path.getmtime))
    rules = OrderedDict()
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        v = rules.setdefault(cat.name(), {"rule": cat.name(), "description": cat.description,
                                          "count": 0, "where": []})
        v["count"] += 1
        v["where"] += _locations(db, item, top)
    return {"cell": top, "clean": not rules, "violations": list(rules.values())}


def summary(result):
    if result["clean"]:
        return f"DRC clean: {result['cell']}"
    n = sum(v["count"] for v in result["violations"])
    parts = []
    for v in result["violations"]:
        at = ", ".join(f"({w[0]:.2f},{w[1]:.2f})" for w in v["where"][:3])
        more = ", ..." if len(v["where"]) > 3 else ""
        parts.append(f"{v['rule']} x{v['count']} at {at}{more} [{v['description']}]")
    return f"DRC FAIL: {result['cell']}: {n} violations: " + "; ".join(parts)


def main():
    args = docopt(__doc__)
    try:
        result = run_drc(args["--gds"], args["--top"], args["--run-dir"], args["--kit"])
    except ToolError as exc:
        print(f"DRC ERROR: {exc}")
        return 2
    print(summary(result))
    if args["--json"]:
        with open(args["--json"], "w") as f:
            json.dump(result, f, indent=1)
    return 0 if result["clean"] else 1


if __name__ == "__main__":
    sys.exit(main())
