#!/usr/bin/env python3
"""blocks.py [--build DIR] [--designs D,...] [--libs swarl,kit] [--scripts plain,arith] [--jobs N]
[--report OUT.md]: the RTL blocks of block/rtl/ (issue 15), each synthesized by block/synth.py with each
script onto each library, then placed, routed, signed off (Swarl) and timed by block/run.py under
DIR/<design>/<lib>_<script>/ (summary.json, synth.json; a picture of the routed block: <design>.png). With --report, writes reports/blocks.md (and
its figures beside it, OUT.json) from every run found under DIR (block/blocks_report.py).

Each run is one process with one thread (OpenROAD, OpenSTA, KLayout and Icarus as run.py calls them);
--jobs runs that many at once (default: the cores this process may use). A line is printed as each
run starts and ends. Exit 1 when a run failed (its stage and log named), 2 on bad arguments."""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "flow"))
import kit  # noqa: E402  (flow/kit.py)
from synth import KIT_CELLS, LIBS, SCRIPTS, designs  # noqa: E402  (block/synth.py)

RTL = HERE / "rtl"


def run_one(build, design, lib, script, seed):
    """Synthesis then the block flow of one design x library x script; (ok, where, seconds)."""
    out = Path(build) / design / f"{lib}_{script}"
    out.mkdir(parents=True, exist_ok=True)
    t = time.time()
    net = out / f"{design}.synth.v"
    py = sys.executable
    with open(out / "synth.log", "w") as log:
        p = subprocess.run([py, HERE / "synth.py", "--lib", lib, "--script", script, design, RTL / f"{design}.v",
                            net, "--json", out / "synth.json"], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if p.returncode != 0:
        return False, f"synthesis ({out / 'synth.log'})", time.time() - t
    with open(out / "flow.log", "w") as log:
        p = subprocess.run([py, HERE / "run.py", "--build", out, "--top", design, "--rtl", RTL / f"{design}.v",
                            "--netlist", net, "--lib", lib, "--seed", str(seed)],
                           stdout=log, stderr=subprocess.STDOUT, cwd=ROOT,
                           env={**os.environ, "PYTHON": os.environ.get("PYTHON", py)})
    if p.returncode != 0:
        s = json.loads((out / "summary.json").read_text()) if (out / "summary.json").exists() else {}
        bad = [r["stage"] for r in s.get("results", []) if not r["ok"]]
        return False, f"stage {', '.join(bad) or '?'} ({out / 'flow.log'})", time.time() - t
    # a picture of the routed block (the GDS of the real cells) for a person to look at; the kit's block
    # has no GDS stage (it is not signed off): its DEF with the kit's cell layouts, for the picture only
    with open(out / "picture.log", "w") as log:
        if lib == "kit":
            cells = kit.path(f"{KIT_CELLS}/lef/sg13g2_stdcell.lef")
            p = subprocess.run([py, HERE / "def2gds.py", out / f"{design}.gds", out / f"{design}.def", out / "tech.lef",
                                cells, kit.path(f"{KIT_CELLS}/gds"), "--top", design],
                               stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
        if lib != "kit" or p.returncode == 0:
            p = subprocess.run([py, ROOT / "flow/picture.py", out / f"{design}.gds", out / f"{design}.png"],
                               stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if p.returncode != 0:
        return False, f"picture ({out / 'picture.log'})", time.time() - t
    return True, str(out), time.time() - t


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default=str(ROOT / "build/blocks"))
    ap.add_argument("--designs", default=",".join(designs()))
    ap.add_argument("--libs", default=",".join(LIBS))
    ap.add_argument("--scripts", default=",".join(SCRIPTS))
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--seed", type=int, default=15)
    ap.add_argument("--report", help="write this report (and .json beside it) from every run under --build")
    a = ap.parse_args(argv)
    pick = {}
    for what, allowed in (("designs", designs()), ("libs", LIBS), ("scripts", SCRIPTS)):
        got = [x for x in getattr(a, what).split(",") if x]
        bad = [x for x in got if x not in allowed]
        if bad or not got:
            print(f"blocks.py: --{what} {','.join(bad) or '(none)'}: not one of {', '.join(allowed)}", file=sys.stderr)
            return 2
        pick[what] = got
    runs = [(d, l, s) for d in pick["designs"] for l in pick["libs"] for s in pick["scripts"]]
    # the larger designs first (by RTL size): the runs end closer together
    runs.sort(key=lambda r: -(RTL / f"{r[0]}.v").stat().st_size)
    t0, bad = time.time(), []

    def one(r):
        print(f"[blocks {time.time() - t0:6.0f} s] start {r[0]} {r[1]} {r[2]}", flush=True)
        ok, where, dt = run_one(a.build, *r, a.seed)
        print(f"[blocks {time.time() - t0:6.0f} s] {'done' if ok else 'FAIL'} {r[0]} {r[1]} {r[2]} "
              f"in {dt:.0f} s: {where}", flush=True)
        return r, ok, where

    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        for r, ok, where in ex.map(one, runs):
            if not ok:
                bad.append(f"{' '.join(r)}: {where}")
    if a.report:
        sys.path.insert(0, str(HERE))
        import blocks_report
        blocks_report.write(Path(a.build), Path(a.report))
    for b in bad:
        print(f"blocks.py: FAILED {b}", file=sys.stderr)
    print(f"blocks.py: {len(runs) - len(bad)} of {len(runs)} runs passed in {time.time() - t0:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
