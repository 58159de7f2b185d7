#!/usr/bin/env python3
"""Independent benches for every Liberty entry type and every reported figure (issue 12).

    libdriver.py [OUT.json] [--report reports/benches.md] [--work DIR] [--jobs N]

Measures (never reads a Swarl Liberty value to decide what to simulate; only its table grid):
  - every logic cell (labs with cell.cdl) at typ, and SLOW_FAST of them at slow and fast: every arc
    the Verilog model sensitizes (out, related pin, side-input state, sense) at three table points
    (interior, corner, between grid points), with the kit inv_1's own edge ('driver', the waveform
    the kit's tables imply) and with a linear ramp of slew / 0.6 (a cell of more than 18 arcs, the
    4:2 compressor: every arc at the corner point with the driver's edge, every third arc of each
    input and output at all three, the linear ramp at the interior one: judge.planned_points); delays,
    transitions, internal energy per edge (kit convention), the input's charge per edge (pin capacitance) in every
    side-input state; the output transition at the largest slew and the smallest, largest and 4x
    largest load (max_capacitance); leakage in every input state;
  - the kit's sg13g2_inv_1, buf_1 and xor2_1 (schematic netlists) the same way at typ, slow and fast
    (the calibration);
  - the figures of reports/compare.md, swing.md and area.md by their own routes (reports_bench.py).
Writes OUT.json (default build/benches/liberty.json) with the measured figures only; then judges
them (judge.py) against the Liberty files as they are now and the reports, and writes the report
(default reports/benches.md). tests/test_liberty_benches.py reads OUT.json and judges again, also
damaged copies. Nothing comes from flow/char.py, spice.py, liberty.py, libspot.py, compare.py,
swing_report.py or area_report.py; flow/libparse.py reads Liberty files.
"""
import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import figures as F  # noqa: E402
import libbench as B  # noqa: E402
import reports_bench as R  # noqa: E402
import judge as J  # noqa: E402  (cap_role: which pin-capacitance convention a cell is held to)

ROOT = F.ROOT
LOGIC = sorted(p.parent.name for p in (ROOT / "labs").glob("*/cell.cdl"))
ALL_LABS = sorted(p.parent.name for p in (ROOT / "labs").glob("*/cell.stick"))
# the cells also measured at slow and fast (10 of the 26 logic cells; tests/test_liberty_benches.py wants a
# third): an inverter, the x4 inverter and buffer, the pass-gate cells (xor3pg_x1; xnorxor7t_x1, also a
# multi-output cell, with a pass output and a restored one), a transmission-gate cell (xor3tg_x1), the tie
# cells (leakage only), the NOR2 (two PMOS in series, the slowest stack of the row's gates) and the MUX2
# (three inputs, two stages)
SLOW_FAST = ["inv_x1", "inv_x4", "buf_x4", "xor3pg_x1", "xor3tg_x1", "xnorxor7t_x1", "tiehi", "tielo",
             "nor2_x1", "mux2_x1"]
CALIB = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_xor2_1"]


def say(msg):
    F.say(msg)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out", type=Path, nargs="?", default=ROOT / "build" / "benches" / "liberty.json")
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "benches.md")
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "benches" / "liberty")
    ap.add_argument("--no-report", action="store_true", help="write OUT.json only")
    ap.add_argument("--judge-only", action="store_true", help="no simulation: judge OUT.json again, write the report")
    ap.add_argument("--jobs", type=int, default=min(4, len(os.sched_getaffinity(0))))
    a = ap.parse_args(argv)
    work = a.work.resolve()
    if a.judge_only:
        import judge
        a.report.write_text(judge.report(json.loads(a.out.read_text())))
        say(f"wrote {a.report} from {a.out}")
        return 0
    missing = [str(ROOT / "build" / "pex" / f"{lab}.spice") for lab in LOGIC
               if not (ROOT / "build" / "pex" / f"{lab}.spice").exists()]
    missing += [str(ROOT / "build" / "gds" / f"{lab}.gds") for lab in ALL_LABS
                if not (ROOT / "build" / "gds" / f"{lab}.gds").exists()]
    missing += [str(B.SWARL_LIBS[c]) for c in B.CORNERS if not B.SWARL_LIBS[c].exists()]
    if missing:
        print(f"libdriver.py: missing (build them first): {' '.join(missing)}", file=sys.stderr)
        return 2
    start = time.time()
    shapes = F.run_shape(work)
    # truth tables: the Swarl models and the kit's (calibration cells and the cells of every kit_wiring)
    kit_files = B.kit_verilog(work / "truth")
    kit_text = kit_files[0].read_text()
    kit_cells = set(CALIB)
    for lab in LOGIC:
        for part in R.kit_parts(R.spec(lab).get("kit", [""])[0]):
            kit_cells.add(part)
    models = {}
    for lab in LOGIC:
        f = ROOT / "labs" / lab / "cell.v"
        models[R.cell_of(lab)] = ([f], f.read_text())
    for c in sorted(kit_cells):
        if f"module {c} " in kit_text or f"module {c}(" in kit_text:
            models[c] = (kit_files, kit_text)
    tts = B.truth_tables(work / "truth", models)
    say(f"truth tables of {len(tts)} modules (Icarus)")

    # what runs where: (cell, corner, netlist, liberty the grid comes from)
    jobs = []
    for lab in LOGIC:
        cell = R.cell_of(lab)
        for corner in (B.CORNERS if lab in SLOW_FAST else ["typ"]):
            jobs.append((cell, lab, corner, ROOT / "build" / "pex" / f"{lab}.spice", B.SWARL_LIBS[corner]))
    for cell in CALIB:
        for corner in B.CORNERS:
            jobs.append((cell, None, corner, B.KIT_SPICE, B.KIT_LIBS[corner]))
    doc = {"about": "Independent Liberty benches (tests/benches/libdriver.py): measured figures only; "
                    "tests/benches/judge.py compares them with the Liberty files and the reports",
           "kit": str(F.KIT), "slow_fast": SLOW_FAST, "calibration": CALIB, "cells": {}, "leakage": {},
           "compare": {}, "swing": {}, "area": {}}
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        futures, plans = [], {}
        # the heaviest decks first (instances x devices), so that the pool ends on short ones
        work_items = []
        for cell, lab, corner, netlist, lib in jobs:
            tt = tts[cell]
            slews, loads = B.grid(lib)
            insts = B.plan(tt, slews, loads, cap_role=J.cap_role(cell))
            plans[(cell, corner)] = (tt, slews, loads, insts, lab, netlist, lib)
            ndev = R.device_count(Path(netlist).read_text(), cell) or 1
            work_items.append((len(insts) * ndev, cell, corner))
        ndevs = {}
        for _, cell, corner in sorted(work_items, reverse=True):
            tt, slews, loads, insts, lab, netlist, lib = plans[(cell, corner)]
            ndevs[cell] = R.device_count(Path(netlist).read_text(), cell) or 1
            futures += B.measure_decks(work / cell, cell, netlist, corner, insts, shapes, pool.submit,
                                       devices=ndevs[cell])
        # reports: compare (typ, both sides), swing (slow), area (GDS)
        cmp_items = {}
        for lab in LOGIC:
            s = R.spec(lab)
            if "delay_arc" not in s:
                continue
            tt = tts[R.cell_of(lab)]
            rel, out, side, variants = R.compare_plan(lab, tt)
            kvariants = R.compare_plan(lab, tt)[3]
            combo, combo_name = R.kit_combo(lab, tt["inputs"], tt["outputs"], work / "compare")
            cmp_items[lab] = (rel, out, side, variants, kvariants, combo_name)
            futures += B.measure_decks(work / "compare", R.cell_of(lab), ROOT / "build" / "pex" / f"{lab}.spice",
                                       "typ", [it for _, it in variants], shapes, pool.submit, cycle=True,
                                       key=lambda it: 0, tag=f"_{lab}")
            futures += B.measure_decks(work / "compare", combo_name, [F.KIT_SPICE, combo], "typ",
                                       [it for _, it in kvariants], shapes, pool.submit, cycle=True,
                                       key=lambda it: 0, tag=f"_kit_{lab}")
        walks = {lab: pool.submit(R.run_walk, work / "swing", lab, tts[R.cell_of(lab)],
                                  ROOT / "build" / "pex" / f"{lab}.spice") for lab in LOGIC}
        # leakage: one DC deck per corner with every cell measured there
        leak = {}
        for corner in B.CORNERS:
            cells = [(cell, netlist, B.leak_states(tts[cell])) for cell, _, c, netlist, _ in jobs if c == corner]
            leak[corner] = pool.submit(B.run_leakage, work / "leak", corner, cells)
        doc["area"] = R.area_figures(ALL_LABS)
        runs = sum(f.result() for f in futures)
        # second stage: the max_capacitance loads on each output's slowest arcs at the corner point
        futures = []
        for (cell, corner), (tt, slews, loads, insts, lab, netlist, lib) in plans.items():
            added = B.maxcap_insts(insts, slews, loads)
            insts += added
            futures += B.measure_decks(work / cell, cell, netlist, corner, added, shapes, pool.submit,
                                       devices=ndevs[cell], tag="_maxcap")
        runs += sum(f.result() for f in futures)
        say(f"arc decks done ({runs} ngspice runs with retries)")
        for corner, f in leak.items():
            doc["leakage"][corner] = [{"cell": c, "state": dict(st), **v} for (c, st), v in f.result().items()]
        for lab, f in walks.items():
            doc["swing"][R.cell_of(lab)] = f.result()
    for (cell, corner), (tt, slews, loads, insts, lab, netlist, lib) in sorted(plans.items()):
        c = doc["cells"].setdefault(cell, {"lab": lab, "kind": R.spec(lab).get("kind", ["static"])[0] if lab else "kit",
                                           "netlist": str(netlist), "inputs": tt["inputs"], "outputs": tt["outputs"],
                                           "truth": {"".join(map(str, k)): v for k, v in sorted(tt["rows"].items())},
                                           "corners": {}})
        c["corners"][corner] = {"grid": {"slews": slews, "loads": loads}, "grid_from": str(lib),
                                "points": B.points(slews, loads), "instances": [inst_json(it) for it in insts]}
    for lab, (rel, out, side, variants, kvariants, combo_name) in cmp_items.items():
        doc["compare"][R.cell_of(lab)] = {
            "lab": lab, "rel": rel, "out": out, "side": side, "kit": R.kit_parts(R.spec(lab)["kit"][0]),
            "kit_wiring": R.spec(lab)["kit_wiring"][0], "slew_ns": R.COMPARE["slew"], "load_pf": R.COMPARE["load"],
            "swarl": {v: inst_json(it) for v, it in variants}, "kit_bench": {v: inst_json(it) for v, it in kvariants}}
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    doc["run"] = {"wall_s": round(time.time() - start, 1), "child_cpu_s": round(ru.ru_utime + ru.ru_stime, 1),
                  "jobs": a.jobs, "work": str(work)}
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(doc, indent=0) + "\n")
    say(f"wrote {a.out} ({doc['run']['wall_s']} s wall, {doc['run']['child_cpu_s']} s CPU in children)")
    if not a.no_report:
        import judge
        text = judge.report(doc)
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text)
        say(f"wrote {a.report}")
    return 0


def inst_json(it):
    return {"role": it.role, "out": it.out, "rel": it.rel, "side": it.side, "sense": it.sense, "point": it.point,
            "wave": it.wave, "slew": it.slew, "load": it.load, "others": it.others,
            "res": {k: (round(v, 6) if isinstance(v, float) else v) for k, v in (it.res or {}).items()}}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except F.BenchError as e:
        print(f"libdriver.py: {e}", file=sys.stderr)
        sys.exit(1)
