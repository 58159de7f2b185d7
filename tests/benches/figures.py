#!/usr/bin/env python3
"""Independent benches: hand-written ngspice decks (tests/benches/*.sp) and OpenSTA runs that measure
Swarl's figures against the Liberty, calibrated on the kit's own sg13g2_inv_1.

    figures.py OUT.json [--work DIR] [--jobs N] [--only NAME,...]

NAME is one of: calib, inv_x1, xor3tg_x1, ripple (default: all). Each bench runs in its own folder
under DIR (default build/benches/). Nothing here comes from flow/char.py, flow/spice.py or
flow/liberty.py: only flow/libparse.py is used, to read Liberty tables. tests/benches/README.md
states the conventions.
"""
import argparse
import json
import math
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
KIT_LIB = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
PEX = ROOT / "build" / "pex"
# corner: (model section, VDD, temperature C, Swarl Liberty)
CORNERS = {"typ": ("mos_tt", 1.20, 25, ROOT / "lib" / "swarl_typ.lib"),
           "slow": ("mos_ss", 1.08, 125, ROOT / "lib" / "swarl_slow.lib")}
# The table point of every single-cell figure: 0-based indices into the 7x7 grid
# (slew 0.174 ns, load 0.039 pF in the kit's and Swarl's tables).
SLEW_I, LOAD_I = 2, 2
# Port orders the hand-written decks assume; checked against each .subckt line.
PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
         "swarl_inv_x1": ["A", "Y", "VDD", "VSS"],
         "swarl_xor3tg_x1": ["A", "B", "C", "Y", "VDD", "VSS"],
         "swarl_fatg_x1": ["A", "B", "C", "S", "CO", "VDD", "VSS"]}
BENCHES = ("calib", "inv_x1", "xor3tg_x1", "ripple")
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


def lib_point(path, cell, out, rel, when=None):
    """The Liberty's tables of arc rel -> out (optionally the `when` one) at (SLEW_I, LOAD_I):
    ({table name: value}, slew ns, load pF). Energies stay in the Liberty's pJ here."""
    c = liberty_cell(path, cell)
    o = pin(c, out)
    tg = next(t for t in libparse.sub(o, "timing")
              if t["attrs"]["related_pin"] == rel and (when is None or t["attrs"].get("when") == when))
    vals, slew, load = {}, None, None
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        i1, i2, v = libparse.table(libparse.sub(tg, kind)[0])
        vals[kind], slew, load = v[SLEW_I][LOAD_I], i1[SLEW_I], i2[LOAD_I]
    ip = [g for g in libparse.sub(o, "internal_power") if g["attrs"]["related_pin"] == rel
          and (when is None or g["attrs"].get("when") in (None, when))]
    if ip:
        for kind in ("rise_power", "fall_power"):
            vals[kind] = libparse.table(libparse.sub(ip[0], kind)[0])[2][SLEW_I][LOAD_I]
    return vals, slew, load


def lib_caps(path, cell, name):
    a = pin(liberty_cell(path, cell), name)["attrs"]
    return {k: float(a[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance") if k in a}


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
# the edge bench (tests/benches/edge.sp)

def run_edge(name, work, cell, netlist, corner, pins, inp, outp, sense, slew, load, wave, shapes, settle=3.0):
    """One instance of `cell`, input `inp` up then down, `pins` {port: node} for the held inputs,
    output `outp` with `load` pF. sense: +1 output follows the input, -1 inverts.
    Returns the measured table values (ns, fJ, fF) named as the Liberty names them."""
    model, vdd, temp, _ = CORNERS[corner]
    ports = check_ports(netlist, cell)
    nodes = []
    for p in ports:
        q = p.upper()
        nodes.append({"VDD": "vdd", "VSS": "vss", inp: "in", outp: "out"}.get(q) or pins[q])
    e1, e2 = ("rise", "fall") if sense > 0 else ("fall", "rise")
    lo, hi = 0.2 * vdd, 0.8 * vdd
    for attempt in range(3):  # a window that does not let the output settle is tried again, 3x longer
        t1 = 0.1
        w1, a1, b1, end1 = edge_wave(wave, shapes, slew, vdd, t1, True)
        t2 = end1 + settle
        w2, a2, b2, end2 = edge_wave(wave, shapes, slew, vdd, t2, False)
        tend = end2 + settle
        fields = dict(
            what=f"{name}: {cell} {inp}->{outp} {wave} input, slew {slew} ns (20-80 %), load {load} pF, {corner}",
            model=model, netlist=netlist, temp=temp, vdd=vdd, ports=" ".join(nodes), cell=cell, load=load,
            wave="0 0 " + pwl_text(w1 + w2), t1=fmt(t1), t2=fmt(t2), tend=fmt(tend), tlast=fmt(tend - 0.001),
            half=fmt(vdd / 2), e1=e1, e2=e2,
            s1a=fmt(lo if e1 == "rise" else hi), s1b=fmt(hi if e1 == "rise" else lo),
            s2a=fmt(lo if e2 == "rise" else hi), s2b=fmt(hi if e2 == "rise" else lo),
            t1a=fmt(a1), t1b=fmt(b1), t2a=fmt(a2), t2b=fmt(b2), tstep=1, tmax=2)
        deck = Template((HERE / "edge.sp").read_text()).substitute(fields)
        m = ngspice(deck, work / name / wave, f"edge_{attempt}" if attempt else "edge")
        want1, want2 = (vdd, 0.0) if sense > 0 else (0.0, vdd)
        need = ("d1", "d2", "s1", "s2", "pd1", "pv1", "pd2", "pv2", "qa1", "qa2", "vl1", "vh1", "vl2", "vh2", "vo1", "vo2")
        if all(k in m for k in need) and abs(m["vo1"] - want1) < 0.02 * vdd and abs(m["vo2"] - want2) < 0.02 * vdd:
            break
        settle *= 3
    else:
        raise BenchError(f"{name}: output did not settle or a measure failed ({work / name})")
    c = load * 1e-12
    half_cv2 = c * vdd * vdd / 2
    # the kit's convention: mean of the energy drawn from VDD and delivered into VSS over the edge, less C V^2 / 2
    en1 = (vdd * -m["pd1"] + vdd * m["pv1"]) / 2 - half_cv2
    en2 = (vdd * -m["pd2"] + vdd * m["pv2"]) / 2 - half_cv2
    # the kit's pin capacitance: input charge over its own 20-80 % ramp / the swing over that window
    cap1 = -m["qa1"] / (m["vh1"] - m["vl1"])
    cap2 = -m["qa2"] / (m["vh2"] - m["vl2"])
    out = {f"cell_{e1}": m["d1"] * 1e9, f"cell_{e2}": m["d2"] * 1e9,
           f"{e1}_transition": m["s1"] * 1e9, f"{e2}_transition": m["s2"] * 1e9,
           f"{e1}_power": en1 * 1e15, f"{e2}_power": en2 * 1e15,
           "rise_capacitance": cap1 * 1e15, "fall_capacitance": cap2 * 1e15}
    out["capacitance"] = (out["rise_capacitance"] + out["fall_capacitance"]) / 2
    return out


UNITS = {"cell_rise": "ns", "cell_fall": "ns", "rise_transition": "ns", "fall_transition": "ns",
         "rise_power": "fJ", "fall_power": "fJ", "cycle_power": "fJ",
         "capacitance": "fF", "rise_capacitance": "fF", "fall_capacitance": "fF"}


def compare(measured, liberty):
    keys = [k for k in measured if k in liberty]
    return ({k: round(measured[k], 6) for k in keys}, {k: round(liberty[k], 6) for k in keys},
            {k: round(measured[k] / liberty[k], 4) if liberty[k] else None for k in keys})


def lib_in_units(vals):
    """Liberty values in ns / fJ (the tables' pJ x 1000)."""
    return {k: (v * 1e3 if k.endswith("_power") else v) for k, v in vals.items()}


def caps_in_ff(caps):
    return {k: v * 1e3 for k, v in caps.items()}


# ---------------------------------------------------------------------------------------------
# figures

def fig_calib(work, shapes, pool):
    vals, slew, load = lib_point(KIT_LIB, "sg13g2_inv_1", "Y", "A")
    lib = dict(lib_in_units(vals), **caps_in_ff(lib_caps(KIT_LIB, "sg13g2_inv_1", "A")))
    runs = {w: pool.submit(run_edge, "calib", work, "sg13g2_inv_1", KIT_SPICE, "typ", {}, "A", "Y", -1,
                           slew, load, w, shapes) for w in ("driver", "linear")}
    meas = {w: f.result() for w, f in runs.items()}
    m, lb, r = compare(meas["driver"], lib)
    lm, _, lr = compare(meas["linear"], lib)
    return {"what": "the kit's sg13g2_inv_1 (schematic) on this bench, kit convention, against the kit's own Liberty "
                    "(calibration; the 'driver' input waveform reproduces the kit, a linear ramp does not)",
            "cell": "sg13g2_inv_1", "corner": "typ", "ratio_of": "measured / liberty", "liberty": lb, "measured": m, "ratio": r,
            "point": {"slew_index": SLEW_I, "load_index": LOAD_I, "slew_ns": slew, "load_pf": load,
                      "waveform": "driver", "liberty_file": str(KIT_LIB)},
            "units": {k: UNITS[k] for k in m},
            "linear_ramp": {"what": "the same bench with a linear ramp of slew / 0.6", "measured": lm, "ratio": lr}}


def fig_inv_x1(work, shapes, pool):
    lib_path = CORNERS["typ"][3]
    vals, slew, load = lib_point(lib_path, "swarl_inv_x1", "Y", "A")
    caps = caps_in_ff(lib_caps(lib_path, "swarl_inv_x1", "A"))
    netlist = PEX / "inv_x1.spice"
    runs = {w: pool.submit(run_edge, "inv_x1", work, "swarl_inv_x1", netlist, "typ", {}, "A", "Y", -1,
                           slew, load, w, shapes) for w in ("driver", "linear")}
    res = {}
    for w, f in runs.items():
        x = f.result()
        res[w] = {k: x[k] for k in ("rise_power", "fall_power", "rise_capacitance", "fall_capacitance")}
        res[w]["cycle_power"] = x["rise_power"] + x["fall_power"]
        # the single Liberty 'capacitance' against the measured mean of both edges
        res[w]["capacitance"] = x["capacitance"]
    lib = {"rise_power": vals["rise_power"] * 1e3, "fall_power": vals["fall_power"] * 1e3,
           "cycle_power": (vals["rise_power"] + vals["fall_power"]) * 1e3, **caps}
    m, lb, r = compare(res["driver"], lib)
    lm, _, lr = compare(res["linear"], lib)
    return {"what": "swarl_inv_x1 (extracted) internal energy per edge and pin A capacitance in the kit's convention "
                    "against lib/swarl_typ.lib (capacitance: the mean of both edges)",
            "cell": "swarl_inv_x1", "corner": "typ", "ratio_of": "measured / liberty", "measured": m, "liberty": lb, "ratio": r,
            "point": {"slew_index": SLEW_I, "load_index": LOAD_I, "slew_ns": slew, "load_pf": load,
                      "waveform": "driver", "liberty_file": str(lib_path)},
            "units": {k: UNITS[k] for k in m},
            "linear_ramp": {"what": "the same bench with a linear ramp of slew / 0.6", "measured": lm, "ratio": lr}}


def fig_xor3tg(work, shapes, pool):
    lib_path = CORNERS["typ"][3]
    # Y = A ^ B ^ C (labs/xor3tg_x1/cell.v): with B = C = 1, Y = A, a positive-unate arc
    vals, slew, load = lib_point(lib_path, "swarl_xor3tg_x1", "Y", "A", when="B&C")
    caps = caps_in_ff(lib_caps(lib_path, "swarl_xor3tg_x1", "A"))
    netlist = PEX / "xor3tg_x1.spice"
    runs = {w: pool.submit(run_edge, "xor3tg_x1", work, "swarl_xor3tg_x1", netlist, "typ", {"B": "vdd", "C": "vdd"},
                           "A", "Y", +1, slew, load, w, shapes) for w in ("driver", "linear")}
    res = {w: {k: f.result()[k] for k in ("fall_capacitance", "rise_capacitance")} for w, f in runs.items()}
    lib = {k: caps[k] for k in ("fall_capacitance", "rise_capacitance")}
    m, lb, r = compare(res["driver"], lib)
    lm, _, lr = compare(res["linear"], lib)
    return {"what": "swarl_xor3tg_x1 pin A capacitance with B = C = 1 (Y = A), kit convention, on a falling and on a "
                    "rising edge of A, against lib/swarl_typ.lib's fall_capacitance / rise_capacitance",
            "cell": "swarl_xor3tg_x1", "corner": "typ", "ratio_of": "measured / liberty", "measured": m, "liberty": lb, "ratio": r,
            "point": {"slew_index": SLEW_I, "load_index": LOAD_I, "slew_ns": slew, "load_pf": load,
                      "side_inputs": {"B": 1, "C": 1}, "waveform": "driver", "liberty_file": str(lib_path)},
            "units": {k: UNITS[k] for k in m},
            "linear_ramp": {"what": "the same bench with a linear ramp of slew / 0.6", "measured": lm, "ratio": lr}}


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
    _, slew, _ = lib_point(lib_path, "swarl_inv_x1", "Y", "A")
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
    ap.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    ap.add_argument("--only", default=",".join(BENCHES))
    a = ap.parse_args(argv)
    only = [x for x in a.only.split(",") if x]
    unknown = set(only) - set(BENCHES)
    if unknown:
        ap.error(f"unknown bench {sorted(unknown)}; choose from {', '.join(BENCHES)}")
    need = {"inv_x1": ["inv_x1"], "xor3tg_x1": ["xor3tg_x1"], "ripple": ["inv_x1", "fatg_x1"]}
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

        if "ripple" in only:  # the long runs first
            for corner in ("typ", "slow"):
                todo[f"fatg_x1_ripple16_{corner}"] = outer.submit(timed, f"ripple {corner}", fig_ripple, work, corner, pool)
        shapes = None
        if {"calib", "inv_x1", "xor3tg_x1"} & set(only):
            shapes = pool.submit(timed, "shape", run_shape, work).result()
        if "calib" in only:
            todo["calib_kit_inv_1_typ"] = outer.submit(timed, "calib", fig_calib, work, shapes, pool)
        if "inv_x1" in only:
            todo["inv_x1_power_cap_typ"] = outer.submit(timed, "inv_x1", fig_inv_x1, work, shapes, pool)
        if "xor3tg_x1" in only:
            todo["xor3tg_x1_A_cap_typ"] = outer.submit(timed, "xor3tg_x1", fig_xor3tg, work, shapes, pool)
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
