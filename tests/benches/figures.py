#!/usr/bin/env python3
"""Independent benches: the chain bench (chains.py: every cell the Liberty times as an N-stage chain
in its natural use, ngspice on the extracted netlists against OpenSTA on the Liberty, typ and slow,
and the kit's cells beside them); and the helpers the Liberty benches (libbench.py, libdriver.py,
judge.py, reports_bench.py) share: ngspice set-up, port checks, the kit inv_1's driver edge
(run_shape, edge_wave), PWL text.

    figures.py OUT.json [--work DIR] [--jobs N] [--only NAME,...] [--report MD] [--spec TOML] [--cells A,B]

NAME is one of: chains (default: all). Each chain runs in its own folder under DIR (default
build/benches/). Nothing here comes from flow/char.py, flow/spice.py or flow/liberty.py: only
flow/libparse.py is used, to read Liberty tables. The single-cell checks of every Liberty entry,
calibrated on the kit's cells, are the Liberty benches' (tests/benches/README.md).
"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

if __name__ == "__main__":  # chains.py imports this module as `figures`: one module, one BenchError
    sys.modules.setdefault("figures", sys.modules[__name__])
HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import libparse  # noqa: E402  (the Liberty reader; allowed)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KIT_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
PEX = ROOT / "build" / "pex"
# corner: (model section, VDD, temperature C, Swarl Liberty)
CORNERS = {"typ": ("mos_tt", 1.20, 25, ROOT / "lib" / "swarl_typ.lib"),
           "slow": ("mos_ss", 1.08, 125, ROOT / "lib" / "swarl_slow.lib")}
# The chains' input slew: this 0-based index into the index_1 (slew) axis of the driving inverter's
# tables in the corner's Liberty (0.174 ns in the 7x7 grid; chains.driver_slew).
SLEW_I = 2
# Port orders the hand-written decks assume (shape.sp); checked against each .subckt line.
PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
BENCHES = ("chains",)
_print_lock = threading.Lock()


class BenchError(Exception):
    pass


def say(msg):
    with _print_lock:
        print(f"[benches {time.strftime('%H:%M:%S')}] {msg}", flush=True)


# ---------------------------------------------------------------------------------------------
# running tools

def ngspice(deck_text, folder, name):
    """Write folder/name.sp beside a copy of the kit's .spiceinit, run ngspice -b there with one
    thread; return {measure: value} from its output (a failed measure is absent)."""
    folder.mkdir(parents=True, exist_ok=True)
    init = SPICEINIT.read_text() + "\nset num_threads=1\n"
    if not (folder / ".spiceinit").exists() or (folder / ".spiceinit").read_text() != init:
        tmp = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        tmp.write_text(init)
        tmp.replace(folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if ("rror" in l and "measure" not in l) or ("Warning" in l and "ignored" in l)]
    if p.returncode != 0 or bad:
        raise BenchError(f"ngspice on {folder / name}.sp: {' | '.join(bad[:3]) or 'exit %d' % p.returncode}")
    return {k.lower(): float(v) for k, v in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", p.stdout, re.M)}


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    m = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.I | re.M)
    if not m:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return m.group(1).replace("\n+", " ").split()


def check_ports(netlist, cell):
    got = subckt_ports(netlist, cell)
    if [p.upper() for p in got] != PORTS[cell]:
        raise BenchError(f"{netlist}: .subckt {cell} ports {got}, the bench assumes {PORTS[cell]}")
    return got


def fmt(x):
    return f"{x:.6g}"


# ---------------------------------------------------------------------------------------------
# Liberty

_libs = {}


def liberty_cells(path):
    """{cell name: group} of the Liberty at path (parsed once)."""
    if path not in _libs:
        _libs[path] = libparse.cells(libparse.parse(Path(path).read_text()))
    return _libs[path]


def liberty_cell(path, cell):
    return liberty_cells(path)[cell]


# ---------------------------------------------------------------------------------------------
# input waveforms

LEVELS = [0.002, 0.005, 0.01, 0.02, 0.03, 0.05, 0.07] + [round(0.1 + 0.05 * k, 2) for k in range(17)] + \
         [0.93, 0.95, 0.97, 0.98, 0.99, 0.995, 0.998]


def run_shape(work):
    """The normalized driver edges {'rise': [(u, level)], 'fall': [...]}: u = (t - t50) / t(20-80 %),
    level as a fraction of the swing (0 -> 1 for both: a falling edge is 1 - level)."""
    folder = work / "shape"
    deck = Template((HERE / "shape.sp").read_text()).substitute(kit_netlist=KIT_SPICE, outfile="shape.txt")
    check_ports(KIT_SPICE, "sg13g2_inv_1")
    ngspice(deck, folder, "shape")
    rows = [tuple(map(float, l.split()[:2])) for l in (folder / "shape.txt").read_text().splitlines() if l.strip()]
    edges = {"rise": [(t, v / 1.2) for t, v in rows if t < 5e-9],
             "fall": [(t, 1 - v / 1.2) for t, v in rows if t >= 5e-9]}
    out = {}
    for kind, pts in edges.items():
        def cross(x):
            for (ta, va), (tb, vb) in zip(pts, pts[1:]):
                if va < x <= vb:
                    return ta + (x - va) * (tb - ta) / (vb - va)
            raise BenchError(f"shape: the {kind} edge never reaches {x}")
        t20, t50, t80 = cross(0.2), cross(0.5), cross(0.8)
        out[kind] = [((cross(x) - t50) / (t80 - t20), x) for x in LEVELS]
    return out


def edge_wave(kind, shapes, slew, vdd, t0, up):
    """One input edge starting at t0 (ns): (PWL points [(t ns, V)], t at 20 %, t at 80 %, t at end).
    kind 'linear': a ramp over slew / 0.6; kind 'driver': the kit inv_1's own edge (run_shape),
    time-scaled so that its 20-80 % lasts `slew`."""
    lvl = (lambda x: x * vdd) if up else (lambda x: (1 - x) * vdd)
    if kind == "linear":
        ramp = slew / 0.6
        return [(t0, lvl(0)), (t0 + ramp, lvl(1))], t0 + 0.2 * ramp, t0 + 0.8 * ramp, t0 + ramp
    shape = shapes["rise" if up else "fall"]
    u0 = shape[0][0]
    pts = [(t0, lvl(0))] + [(t0 + 0.002 + (u - u0) * slew, lvl(x)) for u, x in shape]
    tend = pts[-1][0] + 0.002
    pts.append((tend, lvl(1)))

    def at(x):  # time of level x on this edge (linear between the points)
        for (ta, va), (tb, vb) in zip(pts, pts[1:]):
            fa, fb = (va / vdd, vb / vdd) if up else (1 - va / vdd, 1 - vb / vdd)
            if fa <= x <= fb and fb > fa:
                return ta + (x - fa) * (tb - ta) / (fb - fa)
        raise BenchError("edge_wave: level not on the edge")
    return pts, at(0.2), at(0.8), tend


def pwl_text(points):
    body = " ".join(f"{fmt(t)}n {fmt(v)}" for t, v in points)
    words, lines, line = body.split(" "), [], ""
    for i in range(0, len(words), 2):  # continuation lines of ~8 points
        pair = words[i] + " " + words[i + 1]
        if len(line) > 90:
            lines.append(line)
            line = "+ "
        line += pair + " "
    lines.append(line)
    return "\n".join(lines).strip()


# ---------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out", type=Path)
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "benches")
    ap.add_argument("--jobs", type=int, default=min(4, len(os.sched_getaffinity(0))))
    ap.add_argument("--only", default=",".join(BENCHES))
    ap.add_argument("--report", type=Path, help="write the chains' report (markdown) here as well")
    ap.add_argument("--spec", type=Path, default=HERE / "chains.toml", help="the chains (default tests/benches/chains.toml)")
    ap.add_argument("--cells", help="run only the chains of these cells (comma-separated names of the spec)")
    a = ap.parse_args(argv)
    only = [x for x in a.only.split(",") if x]
    unknown = set(only) - set(BENCHES)
    if unknown:
        ap.error(f"unknown bench {sorted(unknown)}; choose from {', '.join(BENCHES)}")
    import chains
    try:
        spec_chains = chains.load_spec(a.spec)[1]
    except BenchError as e:
        print(f"figures.py: {e}", file=sys.stderr)
        return 1
    cells = [x for x in a.cells.split(",") if x] if a.cells else None
    need = {"chains": ["inv_x1"] + [chains.lab_of(c["cell"]) for c in spec_chains if cells is None or c["cell"] in cells]}
    missing = sorted({str(PEX / f"{lab}.spice") for b in only for lab in need.get(b, [])
                      if not (PEX / f"{lab}.spice").exists()})
    if missing:
        print(f"figures.py: missing extracted netlists (build them first): {' '.join(missing)}", file=sys.stderr)
        return 2
    work = a.work.resolve()
    start = time.time()
    figures = {}
    # ngspice processes go through `pool` (at most --jobs at once); the figure functions that wait on
    # them run in their own threads
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool, ThreadPoolExecutor(max_workers=8) as outer:
        todo = {}

        def timed(name, fn, *args):
            t = time.time()
            say(f"{name}: started")
            r = fn(*args)
            say(f"{name}: done in {time.time() - t:.1f} s")
            return r

        if "chains" in only:
            todo.update(chains.chain_figures(work, pool, outer, timed=timed, spec=a.spec, cells=cells))
        for k, f in todo.items():
            figures[k] = f.result()
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime
    wall = time.time() - start
    doc = {"about": "Swarl independent benches (tests/benches/README.md): measured vs Liberty at stated points",
           "kit": str(KIT), "figures": dict(sorted(figures.items())),
           "run": {"wall_s": round(wall, 1), "child_cpu_s": round(cpu, 1), "jobs": a.jobs, "work": str(work)}}
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(doc, indent=1) + "\n")
    for k, f in sorted(figures.items()):
        say(f"{k}: " + ", ".join([f"{q} {f['liberty'][q]:.4g}/{f['measured'][q]:.4g}={f['ratio'][q]}"
                                  for q in f["ratio"]] + [f"{q}: {w}" for q, w in f.get("faults", {}).items()]))
    say(f"wrote {a.out} ({wall:.1f} s wall, {cpu:.1f} s CPU in ngspice/sta)")
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(chains.report(doc, a.spec))
        say(f"wrote {a.report}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"figures.py: {e}", file=sys.stderr)
        sys.exit(1)
