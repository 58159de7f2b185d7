#!/usr/bin/env python3
"""Independent benches: the 16-bit ripple of swarl_fatg_x1, a hand-written ngspice deck
(tests/benches/chain.sp) on the extracted cells against OpenSTA on the Liberty, per corner; and the
helpers the Liberty benches (libbench.py, libdriver.py, judge.py, reports_bench.py) share: ngspice
set-up, port checks, the kit inv_1's driver edge (run_shape, edge_wave), PWL text.

    figures.py OUT.json [--work DIR] [--jobs N] [--only NAME,...]

NAME is one of: ripple (default: all). Each bench runs in its own folder under DIR (default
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
# The ripple's input slew: this 0-based index into the index_1 (slew) axis of swarl_inv_x1's A -> Y
# tables in the corner's Liberty (0.174 ns in the 7x7 grid).
SLEW_I = 2
# Port orders the hand-written decks assume; checked against each .subckt line.
PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
         "swarl_inv_x1": ["A", "Y", "VDD", "VSS"],
         "swarl_fatg_x1": ["A", "B", "C", "S", "CO", "VDD", "VSS"]}
BENCHES = ("ripple",)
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


def liberty_cell(path, cell):
    if path not in _libs:
        _libs[path] = libparse.cells(libparse.parse(Path(path).read_text()))
    return _libs[path][cell]


def pin(cellg, name):
    return next(p for p in libparse.sub(cellg, "pin") if p["name"] == name)


def lib_slew(path, cell, out, rel):
    """The slew (ns) at SLEW_I of the cell_rise table of arc rel -> out in the Liberty at path."""
    o = pin(liberty_cell(path, cell), out)
    tg = next(t for t in libparse.sub(o, "timing") if t["attrs"]["related_pin"] == rel)
    return libparse.table(libparse.sub(tg, "cell_rise")[0])[0][SLEW_I]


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
# the ripple (tests/benches/chain.sp, ripple.tcl)

RIPPLE_BITS = 16
# settling window per edge (ns); a run whose c16 has not settled within 2 % of its rail is repeated
# with twice the window, at most twice
RIPPLE_SETTLE = {"typ": 25.0, "slow": 50.0}


def run_ripple_spice(work, corner, slew):
    model, vdd, temp, _ = CORNERS[corner]
    inv, fa = PEX / "inv_x1.spice", PEX / "fatg_x1.spice"
    check_ports(inv, "swarl_inv_x1")
    check_ports(fa, "swarl_fatg_x1")
    ramp = slew / 0.6
    settle = RIPPLE_SETTLE[corner]
    for attempt in range(3):
        t1 = 0.1
        t2 = t1 + ramp + settle
        tend = t2 + ramp + settle
        fields = dict(what=f"ripple {RIPPLE_BITS} x swarl_fatg_x1, {corner}, input slew {slew} ns", model=model,
                      inv_netlist=inv, fa_netlist=fa, temp=temp, vdd=vdd, t1=fmt(t1), t1r=fmt(t1 + ramp),
                      t2=fmt(t2), t2r=fmt(t2 + ramp), tend=fmt(tend), tlast=fmt(tend - 0.001),
                      half=fmt(vdd / 2), v20=fmt(0.2 * vdd), v80=fmt(0.8 * vdd), tstep=5, tmax=50)
        deck = Template((HERE / "chain.sp").read_text()).substitute(fields)
        m = ngspice(deck, work / f"ripple_{corner}", f"chain_{attempt}" if attempt else "chain")
        need = ("dfall", "drise", "tc0fall", "tc16fall", "tc0rise", "tc16rise", "vlow", "vhigh")
        if all(k in m for k in need) and m["vlow"] < 0.02 * vdd and m["vhigh"] > 0.98 * vdd:
            return {"ci0_co15_fall": m["dfall"] * 1e9, "ci0_co15_rise": m["drise"] * 1e9,
                    "ci0_fall_transition": m["tc0fall"] * 1e9, "co15_fall_transition": m["tc16fall"] * 1e9,
                    "ci0_rise_transition": m["tc0rise"] * 1e9, "co15_rise_transition": m["tc16rise"] * 1e9}
        settle *= 2
    raise BenchError(f"ripple {corner}: CO15 did not settle in the window ({work / f'ripple_{corner}'})")


def ripple_verilog():
    n = RIPPLE_BITS
    lines = ["// tests/benches/figures.py: the ripple bench's instances, as chain.sp holds them",
             "module ripple (in, one, zero, out);", "  input in, one, zero;", "  output out;",
             "  wire " + ", ".join(f"c{i}" for i in range(n + 1)) + ";",
             "  wire " + ", ".join(f"s{i}" for i in range(n)) + ";",
             "  swarl_inv_x1 drv (.A(in), .Y(c0));"]
    lines += [f"  swarl_fatg_x1 fa{i} (.A(one), .B(zero), .C(c{i}), .S(s{i}), .CO(c{i + 1}));" for i in range(n)]
    lines += [f"  swarl_inv_x1 ld (.A(c{n}), .Y(out));", "endmodule", ""]
    return "\n".join(lines)


def run_ripple_sta(work, corner, slew):
    """OpenSTA on the same instances: input transition = slew, A = 1 and B = 0 by case analysis, no
    parasitics. Returns the CI0 -> CO15 delays (arrival at fa15/CO less arrival at drv/Y) and slews."""
    folder = work / f"ripple_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ripple.v").write_text(ripple_verilog())
    tcl = Template((HERE / "ripple.tcl").read_text()).substitute(liberty=CORNERS[corner][3], verilog="ripple.v",
                                                                  slew=slew)
    (folder / "ripple.tcl").write_text(tcl)
    p = subprocess.run(["sta", "-no_init", "-exit", "ripple.tcl"], cwd=folder, capture_output=True, text=True)
    (folder / "sta.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"sta failed in {folder}: {p.stderr.strip()[:200]}")
    out = {}
    reports = p.stdout.split("Startpoint:")[1:]
    if len(reports) != 2:
        raise BenchError(f"sta: expected 2 path reports in {folder / 'sta.log'}, got {len(reports)}")
    for rep, edge in zip(reports, ("fall", "rise")):  # input rising: c0 and c16 fall
        rows = {}
        for m in re.finditer(r"^\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([v^])\s+(\S+)\s+\(", rep, re.M):
            rows[m.group(5)] = (float(m.group(1)), float(m.group(3)), m.group(4))
        c0, c16 = rows.get("drv/Y"), rows.get(f"fa{RIPPLE_BITS - 1}/CO")
        mark = "v" if edge == "fall" else "^"
        if not c0 or not c16 or c0[2] != mark or c16[2] != mark:
            raise BenchError(f"sta: no {edge} path through drv/Y and fa{RIPPLE_BITS - 1}/CO in {folder / 'sta.log'}")
        out[f"ci0_co15_{edge}"] = c16[1] - c0[1]
        out[f"ci0_{edge}_transition"] = c0[0]
        out[f"co15_{edge}_transition"] = c16[0]
    return out


def fig_ripple(work, corner, pool):
    lib_path = CORNERS[corner][3]
    slew = lib_slew(lib_path, "swarl_inv_x1", "Y", "A")
    spice = pool.submit(run_ripple_spice, work, corner, slew)
    sta = run_ripple_sta(work, corner, slew)
    ng = spice.result()
    keys = ["ci0_co15_rise", "ci0_co15_fall"]
    extra = [k for k in ng if k not in keys]
    return {"what": f"CI0 -> CO15 delay (50 %-50 %) of a {RIPPLE_BITS}-bit swarl_fatg_x1 ripple in propagate "
                    f"(A = 1, B = 0), ngspice on the extracted netlists against OpenSTA on {lib_path.name} "
                    "(ratio = STA / ngspice)",
            "cell": "swarl_fatg_x1", "corner": corner, "ratio_of": "liberty / measured (STA / ngspice)",
            "measured": {k: round(ng[k], 6) for k in keys}, "liberty": {k: round(sta[k], 6) for k in keys},
            "ratio": {k: round(sta[k] / ng[k], 4) for k in keys},
            "point": {"input_slew_ns": slew, "input_waveform": "linear ramp of slew / 0.6 into swarl_inv_x1 (XDRV)",
                      "co15_load": "one swarl_inv_x1 input (extracted instance XLD; STA: its Liberty pin capacitance)",
                      "sum_outputs": "open", "parasitics": "none in STA (cells abut); extracted cells in ngspice",
                      "liberty_file": str(lib_path)},
            "units": {k: "ns" for k in keys},
            "transitions": {"what": "20-80 % transitions at CI0 and CO15 (ns): ngspice, STA",
                            "measured": {k: round(ng[k], 6) for k in extra},
                            "liberty": {k: round(sta[k], 6) for k in extra}}}


# ---------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out", type=Path)
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "benches")
    ap.add_argument("--jobs", type=int, default=min(4, len(os.sched_getaffinity(0))))
    ap.add_argument("--only", default=",".join(BENCHES))
    a = ap.parse_args(argv)
    only = [x for x in a.only.split(",") if x]
    unknown = set(only) - set(BENCHES)
    if unknown:
        ap.error(f"unknown bench {sorted(unknown)}; choose from {', '.join(BENCHES)}")
    need = {"ripple": ["inv_x1", "fatg_x1"]}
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

        if "ripple" in only:
            for corner in ("typ", "slow"):
                todo[f"fatg_x1_ripple16_{corner}"] = outer.submit(timed, f"ripple {corner}", fig_ripple, work, corner, pool)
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
        say(f"{k}: " + ", ".join(f"{q} {f['measured'][q]:.4g}/{f['liberty'][q]:.4g}={f['ratio'][q]}"
                                 for q in f["ratio"]))
    say(f"wrote {a.out} ({wall:.1f} s wall, {cpu:.1f} s CPU in ngspice/sta)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"figures.py: {e}", file=sys.stderr)
        sys.exit(1)
