#!/usr/bin/env python3
"""probes.py [--build DIR]: figures for the list of unmet targets, measured on the block that
block/run.py made (run it after run.py: it reads DIR/summary.json and the block's files). Writes
DIR/probes.json: one key per probe with its figure, `met` (the target is met: a verdict, not a
check of this script) and a one-line note; logs and outputs under DIR/probes/<probe>/.

  lvs_deep  the kit's LVS deck in hierarchical mode (flow/lvs.py, mode deep: run_lvs.py
            --run_mode=deep) on the files run.py's flat LVS reads (swarl_block_lvs.gds,
            swarl_block.cdl), with flow/lvs.py's verdict (every circuit pair matches, then pin
            labels bind). Figure: match or not, and how many of the circuits compared (the top
            and each cell) do not match.
  tapcell   OpenROAD's tapcell with its checkerboard (swarl_tap as tap and endcap, -distance half
            of tap.pitch of tech/swarl7t.tech: taps in a row at most tap.pitch apart) on the
            block's floorplan with its cells placed (block/tapcell_probe.tcl), the rows checked by
            check_def.py, GDS by def2gds.py WITHOUT --fill-psd, the kit's DRC by flow/drc.py.
            Figure: markers per rule ({} when clean); met when clean and the rows keep the tap
            policy (check_def.py: taps within tap.pitch in every row, rows filled).

Each probe's entry also has "ran" (it produced its figure), "detail" (what the figure comes
from), "seconds" (wall), "dir" and "reruns"
(deck runs that died without their result and were run once more; KLayout has been seen to die
once in the DRC deck). The probes run side by side (two processes at a time). No probe makes the
block fail; the exit status says whether every probe ran and has its figure (0) or not (1),
met or not."""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "flow"))
from cells import ROOT, tap_pitch  # noqa: E402
import drc  # noqa: E402  (flow/drc.py)
import lvs  # noqa: E402  (flow/lvs.py)

import klayout.db as kdb  # noqa: E402

TOP = "swarl_block"


class ProbeError(Exception):
    """The probe could not produce its figure (one line)."""


def run(cmd, log, env=None):
    with open(log, "w") as f:
        return subprocess.run([str(c) for c in cmd], stdout=f, stderr=subprocess.STDOUT, cwd=ROOT,
                              env={**os.environ, **(env or {})}).returncode


def once_more(what, fn, reruns):
    """fn() once; if the tool died (ToolError: no result file), once more."""
    try:
        return fn()
    except (drc.ToolError, lvs.ToolError) as exc:
        reruns.append(what)
        print(f"     {what}: tool error, once more: {exc}", flush=True)
        try:
            return fn()
        except (drc.ToolError, lvs.ToolError) as exc2:
            raise ProbeError(f"{what}: {exc2}")


# ---------------------------------------------------------------- lvs_deep
def deep_lvs(gds, cdl, top, run_dir):
    """flow/lvs.py's run in the deck's deep mode (its verdict: every circuit pair matches, then pin
    labels bind), and from the same lvsdb the circuit pairs that do not match, with the pin counts
    of each such cell on both sides (deep mode keeps every cell a subcircuit of its own) and the
    layout pins that reach nothing but MOS bulk terminals (a well or the substrate, floating in a
    cell without taps)."""
    start = time.time()
    r = lvs.run_lvs(str(gds), str(cdl), top, str(run_dir), mode="deep")
    fresh = [f for f in Path(run_dir).glob("*.lvsdb") if f.stat().st_mtime >= start - 1]
    db = kdb.LayoutVsSchematic()
    db.read(str(max(fresh, key=lambda f: f.stat().st_mtime)))
    pairs = list(db.xref().each_circuit_pair())
    bad, pins = [], {}
    for cp in pairs:
        lay, sch = cp.first(), cp.second()
        if lay and sch and cp.status() == lvs.MATCH:
            continue
        bad.append((lay or sch).name)
        if lay and sch and lay.name != top:
            # terminals walked on the netlist's own circuit (not cp.first(): flow/lvs.py's note)
            circuit = db.netlist().circuit_by_name(lay.name)
            bulk = []
            for pin in circuit.each_pin():
                net = circuit.net_for_pin(pin)
                terms = [r.device().device_class().terminal_definition(r.terminal_id()).name
                         for r in net.each_terminal()] if net else []
                if terms and all(x == "B" for x in terms):
                    bulk.append(lvs._name(net))
            pins[lay.name] = {"layout": circuit.pin_count(), "schematic": sch.pin_count(), "bulk_only": bulk}
    return {**r, "circuits": len(pairs), "not_matching": bad, "pins_of_not_matching": pins}


def probe_lvs_deep(B, out, summary, reruns):
    gds, cdl = B / "swarl_block_lvs.gds", B / "swarl_block.cdl"
    for f in (gds, cdl):
        if not f.exists():
            raise ProbeError(f"{f} missing (run block/run.py first)")
    r = once_more("lvs_deep", lambda: deep_lvs(gds, cdl, TOP, out / "lvs"), reruns)
    (out / "lvs_deep.json").write_text(json.dumps(r, indent=1))
    n_bad = len(r["not_matching"])
    cells = [c for c in r["not_matching"] if c != TOP]
    floating = [c for c, p in r["pins_of_not_matching"].items() if len(p["bulk_only"]) >= 2]
    figure = {"match": r["match"] and r["pin_binding_ok"], "circuits_not_matching": n_bad,
              "circuits": r["circuits"]}
    detail = {"pin_binding_ok": r["pin_binding_ok"], "not_matching": r["not_matching"],
              "cells_with_floating_bulk_pins": floating, "pins": r["pins_of_not_matching"],
              "problems": r["problems"][:20]}
    if r["match"] and r["pin_binding_ok"]:
        note = f"deep LVS matches: {r['circuits']} circuits, pins bound"
    elif r["match"]:
        note = f"deep LVS matches but pin labels do not bind: {r['problems'][0]}"
    else:
        note = (f"deep LVS NoMatch: {n_bad} of {r['circuits']} circuits"
                + (f" ({len(cells)} cells{' and the top' if TOP in r['not_matching'] else ''})" if cells else "")
                + (f"; {len(floating)} cells extract 2 extra pins on MOS bulks only (NWell, substrate: floating "
                   f"without taps), e.g. {floating[0]} {r['pins_of_not_matching'][floating[0]]['layout']} pins vs "
                   f"{r['pins_of_not_matching'][floating[0]]['schematic']}" if floating else ""))
    return figure, r["match"] and r["pin_binding_ok"], note, detail


# ---------------------------------------------------------------- tapcell
def probe_tapcell(B, out, summary, reruns):
    env = dict(summary.get("openroad_env") or {})
    if not env:
        raise ProbeError("summary.json has no openroad_env (run block/run.py first)")
    pitch = tap_pitch()
    env.update({"BLOCK_BUILD": str(out), "TAP_PITCH": f"{pitch:g}"})
    env.pop("RCX_RULES", None)
    lef = Path(env["CELL_LEF"])
    gds_dir = Path(os.environ.get("SWARL_GDS", ROOT / "build/gds"))
    deff, gds = out / "tapcell_probe.def", out / "tapcell_probe.gds"
    if deff.exists():
        deff.unlink()
    rc = run(["openroad", "-no_init", "-exit", HERE / "tapcell_probe.tcl"], out / "openroad.log", env)
    log = (out / "openroad.log").read_text()
    if rc != 0 or not deff.exists() or "[ERROR" in log:
        err = next((l for l in log.splitlines() if "[ERROR" in l), log.strip().splitlines()[-1:] or [""])
        raise ProbeError(f"openroad tapcell_probe.tcl exit {rc}: {str(err)[:200]}")
    taps = re.search(r"Inserted (\d+) tapcells", log)
    ends = re.search(r"Inserted (\d+) endcaps", log)
    rows_rc = run([sys.executable, HERE / "check_def.py", deff, lef, "--pitch", f"{pitch:g}"], out / "rows.log")
    rows = next((l for l in (out / "rows.log").read_text().splitlines() if l.startswith("check_def:")), "")
    rc = run([sys.executable, HERE / "def2gds.py", gds, deff, env["TECH_LEF"], lef, gds_dir], out / "gds.log")
    if rc != 0:
        raise ProbeError(f"def2gds.py exit {rc}: {(out / 'gds.log').read_text().strip()[-200:]}")
    r = once_more("tapcell_drc", lambda: drc.run_drc(str(gds), TOP, str(out / "drc")), reruns)
    (out / "drc.json").write_text(json.dumps(r, indent=1))
    (out / "drc.log").write_text(drc.summary(r) + "\n")
    markers = {v["rule"]: v["count"] for v in r["violations"]}
    figure = markers
    detail = {"total": sum(markers.values()), "distance_um": pitch / 2,
              "taps": int(taps.group(1)) if taps else None, "endcaps": int(ends.group(1)) if ends else None,
              "rows_ok": rows_rc == 0, "rows": rows.removeprefix("check_def: "),
              "where": {v["rule"]: v["where"][:20] for v in r["violations"]}}
    note = (f"tapcell checkerboard (-distance {pitch / 2:g} um), no --fill-psd: kit DRC "
            + (", ".join(f"{k} x{v}" for k, v in markers.items()) if markers else "clean")
            + ("" if rows_rc == 0 else "; rows: " + rows.removeprefix("check_def: ")))
    return figure, not markers and rows_rc == 0, note, detail


PROBES = {"lvs_deep": probe_lvs_deep, "tapcell": probe_tapcell}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default=str(ROOT / "build/block"))
    a = ap.parse_args()
    B = Path(a.build)
    t0 = time.time()
    try:
        summary = json.loads((B / "summary.json").read_text())
    except (OSError, ValueError) as exc:
        summary = {}
        print(f"probes: cannot read {B / 'summary.json'} ({exc}); run block/run.py first")
    def one(name):
        out = B / "probes" / name
        out.mkdir(parents=True, exist_ok=True)
        t, reruns = time.time(), []
        try:
            figure, met, note, detail = PROBES[name](B, out, summary, reruns)
            res = {"ran": True, "figure": figure, "met": bool(met), "note": note, "detail": detail}
        except ProbeError as exc:
            res = {"ran": False, "figure": None, "met": False, "note": f"ERROR {exc}", "detail": {}}
        except Exception as exc:  # a bug or a tool's API changed: the entry says so, the rest still runs
            res = {"ran": False, "figure": None, "met": False, "detail": {},
                   "note": f"ERROR {type(exc).__name__}: {str(exc).splitlines()[0] if str(exc) else ''}"}
        res.update({"seconds": round(time.time() - t, 2), "dir": str(out), "reruns": reruns})
        print(f"{'ran ' if res['ran'] else 'FAIL'} {name:10s} {res['seconds']:7.2f} s  "
              f"{'met' if res['met'] else 'unmet'}: {res['note']}", flush=True)
        return name, res

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(one, PROBES))
    (B / "probes.json").write_text(json.dumps(results, indent=1))
    print("re-runs: " + (", ".join(x for r in results.values() for x in r["reruns"]) or "none"))
    print(f"total {time.time() - t0:.1f} s; figures in {B / 'probes.json'}")
    return 0 if all(r["ran"] for r in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
