"""Post-layout truth: extraction, functional simulation and NLDM characterization of a cell.

    char.py pex LAB        extract build/gds flat cell (between taps) with klayout-pex 2.5D RC
    char.py func LAB       every input vector and every single-input transition at typ and slow
    char.py timing LAB C   delay, transition, internal energy, pin capacitance, leakage at corner C
    char.py spot LAB C     the same at two points of each table (SPOT) and the pin capacitance's own
                           decks, for the test of the Liberty
    char.py caps LAB C     the pin capacitances alone (their decks, the probe that sizes them, leakage),
                           written into build/char/LAB/C.json beside its tables
    char.py verify LAB C LIB [WORK]   one arc re-simulated between grid points against the Liberty's
                           tables, its decks in WORK (default build/char/LAB/verify; tests give each their own)
Results are JSON under build/char/LAB/. The expected outputs come from the cell's Verilog model
(labs/LAB/cell.v) evaluated by Icarus, never from the SPICE netlist. Many instances share each
ngspice deck; `make -j` runs cells and corners in parallel. The conventions (the kit's) are stated
in docs/liberty.md and in the Liberty's header (flow/liberty.py).
"""
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import kit
from geo import read_geo
from pex import do_pex, extract  # noqa: F401  (char.py pex LAB; the grader imports extract from here)
from spice import CORNERS, SimError, header, hypercube_tour, run_deck, run_sweep, subckt_ports, truth_table

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
# The kit's NLDM index values (ns, pF), shared by every table of its Liberty.
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
# Separate decks per load group: small loads settle sooner and need finer steps, so the smallest
# load (the finest step) gets a deck of its own.
LOAD_GROUPS = [LOADS[:1], LOADS[1:3], LOADS[3:5], LOADS[5:]]


def tstep_ns(load_pf, ramp_ns):
    """ngspice's maximum time step: a tenth of a rough output transition (4..50 ps), which grows with
    the load and, since the output follows a slow input, with 1/40 of the input ramp (a slow input
    still gives a sharp output at a small load: at 1/10 the 20-80 % transitions came out 16 % long).
    Measured on maj_x1: 10 ps steps put the fastest 20-80 % transitions 6 % off a 2 ps reference, 5 ps 1.6 %,
    and 50 ps steps at large loads cost 0.1 % against 10 ps while running 4x faster."""
    return min(0.05, max(0.004, 0.1 * max(0.02 + 5 * load_pf, ramp_ns / 40)))


def spec(lab):
    out = {}
    p = ROOT / "labs" / lab / "check.spec"
    for line in p.read_text().splitlines() if p.exists() else []:
        line = line.split("#")[0]
        if ":" in line:
            k, v = line.split(":", 1)
            out.setdefault(k.strip(), v.strip())
    return out


def swing_promise(lab, output):
    """What the lab promises for an output's swing (check.spec `swing:`): None for rail to rail, else the
    fraction of VDD that every high reaches (lows stay under 1 - fraction). Forms: `rail`, `60 %`, or per
    output `XN 55 %, X rail`."""
    text = spec(lab).get("swing", "rail").strip()
    parts = [x.strip() for x in text.split(",") if x.strip()]
    if len(parts) == 1 and not re.match(r"^[A-Za-z_]\w*\s", parts[0]):
        parts = [f"{output} {parts[0]}"]
    for part in parts:
        m = re.match(r"^([A-Za-z_]\w*)\s+(rail|(\d+(?:\.\d+)?)\s*%)$", part)
        if not m:
            raise ValueError(f"labs/{lab}/check.spec: swing '{part}' is neither 'rail', 'NN %' nor 'OUT rail|NN %'")
        if m.group(1) == output:
            return None if m.group(2) == "rail" else float(m.group(3)) / 100
    return None


def swing_floor(lab, output):
    """The fraction of VDD an output's highs must reach (its lows stay under 1 - it): 0.9 for static
    cells and rail outputs (within 10 % of each rail), else what the lab's spec promises."""
    frac = None if spec(lab).get("kind", "static") == "static" else swing_promise(lab, output)
    return 0.9 if frac is None else frac


def swing_kept(lab, output, worst, vdd):
    """Whether an output's worst high and low levels ({"high", "low"} in V, stated to 0.1 mV) keep its
    swing: the limits are rounded to the same 0.1 mV, so that a level stated exactly at the promise
    passes (0.9 x 1.08 is 0.9720000000000001 in binary)."""
    f = swing_floor(lab, output)
    return worst["high"] >= round(f * vdd, 4) and worst["low"] <= round((1 - f) * vdd, 4)


def drive(k, cell, p, o, side, vdd, wave, load, all_outputs=False):
    """Instance k of the cell with its own supply VDD<k> and its own 0 V source VSS<k> in series with
    its VSS (what the cell delivers into VSS is then seen), input p driven by the PWL `wave` (its
    waveform is set again by each run, timing_run), the other inputs held at the instance's rails as
    `side` says (a side input held high is fed by VDD<k>, one held low returns into VSS<k>: charge that a
    pass-gate cell moves through a held input counts as the rail's), output o loaded with `load` pF to
    ground (node 0, not VSS<k>: the load's own charge passes VSS<k> only through the cell, when the
    output falls); with all_outputs, every output of the cell carries that load."""
    vals = {q: (f"vdd{k}" if v else f"vss{k}") for q, v in side.items()}
    loaded = cell.outs if all_outputs else [o]
    return [f"VDD{k} vdd{k} 0 {vdd}", f"VSS{k} vss{k} 0 0", f"VA{k} {p.lower()}{k} 0 PWL({wave})",
            instance(k, cell, vals, f"vdd{k}", f"vss{k}")] + [f"CL{k}{q} {q.lower()}{k} 0 {load}p" for q in loaded]


class Cell:
    """What the characterizer needs of a cell: its subcircuit name and netlist, its input and output
    pins, its Verilog model, the folder of its decks, its kind (check.spec `kind`), the outputs that
    settle short of a rail (check.spec `swing`) and its area (um2)."""

    def __init__(self, name, netlist, ins, outs, verilog, folder, kind="static", weak=(), area=0.0, label=None):
        self.name, self.netlist, self.ins, self.outs = name, Path(netlist), list(ins), list(outs)
        self.verilog = Path(verilog) if verilog else None
        self.folder, self.kind, self.weak, self.area = Path(folder), kind, set(weak), area
        self.label = label or name
        self.ports = subckt_ports(self.netlist, name)


def lab_cell(lab):
    """A lab's cell: its extracted netlist (build/pex) and its model (labs/LAB/cell.v)."""
    g, ins, outs = cell_info(lab)
    return Cell(g["name"], pex_netlist(lab), ins, outs, ROOT / "labs" / lab / "cell.v", BUILD / "char" / lab,
                spec(lab).get("kind", "static"), {o for o in outs if swing_promise(lab, o) is not None},
                g["width"] * g["height"] / 1e6, label=lab)


KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_VERILOG = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"


def kit_cell(name, folder):
    """One of the kit's sg13g2_stdcell cells (its schematic netlist and its Verilog model, written to
    FOLDER/NAME.v without its specify block, which Icarus cannot read), for the characterizer's
    calibration on the kit's own Liberty (flow/charcal.py)."""
    verilog = kit.path(KIT_VERILOG)
    m = re.search(r"^module\s+" + re.escape(name) + r"\s*\(.*?^endmodule", verilog.read_text(), re.M | re.S)
    if not m:
        raise SimError(f"{verilog}: no module {name}")
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", m.group(0), flags=re.M | re.S)
    pins = {d: [q.strip() for line in re.findall(r"^\s*" + d + r"\s+([^;]+);", text, re.M) for q in line.split(",")]
            for d in ("input", "output")}
    if re.search(r"\bsg13g2_\w*udp|\budp_", text):
        text += "\n" + kit.path(KIT_VERILOG).with_name("sg13g2_udp.v").read_text()
    model = Path(folder) / f"{name}.v"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(text + "\n")
    return Cell(name, kit.path(KIT_SPICE), pins["input"], pins["output"], model, folder)


def cell_info(lab):
    g = read_geo(BUILD / "geo" / f"{lab}.geo")
    ins = [n for d, n in g["pins"] if d == "input"]
    outs = [n for d, n in g["pins"] if d == "output"]
    return g, ins, outs


def pex_netlist(lab):
    return BUILD / "pex" / f"{lab}.spice"


def instance(k, cell, values, vdd_node, vss_node="0"):
    """One instance line: map each subckt port to a node of instance k."""
    nodes = []
    for p in cell.ports:
        if p == "VDD":
            nodes.append(vdd_node)
        elif p == "VSS":
            nodes.append(vss_node)
        else:
            nodes.append(values.get(p, f"{p.lower()}{k}"))
    return f"X{k} {' '.join(nodes)} {cell.name}"


def settled_levels(lab, cell, corner, rows):
    """The level every output settles to after a long wait, per input vector: a DC operating point (one
    instance per vector, its inputs tied to the rails, outputs unloaded but for the tie cells' 1 MOhm).
    A pass transistor's weak high creeps up for microseconds after an edge (xor3pg_x1 Y at slow: 0.59 V
    at 1 ns, 0.90 V at 1 us); the DC point is where it ends. Returns ({output: {"high": lowest settled
    high, "low": highest settled low}}, [per vector and output])."""
    ins, outs = cell.ins, cell.outs
    lines, vdd = header(corner, pex_netlist(lab))
    lines.append(f"VDD vdd 0 {vdd}")
    for k, (vec, res) in enumerate(rows):
        lines.append(instance(k, cell, {p: ("vdd" if b else "0") for p, b in zip(ins, vec)}, "vdd"))
        for oi, o in enumerate(outs):
            if not ins:
                lines.append(f"RL{o}{k} {o.lower()}{k} {'0' if res[oi] else 'vdd'} 1Meg")
            lines.append(f".meas dc s_{o.lower()}_{k} find v({o.lower()}{k}) at=0.5")
    # the operating point, read off a two-point sweep of a source that touches nothing (ngspice's .meas
    # reads a sweep, and a one-point sweep has no interval to read in)
    lines += ["VDUMMY dummy 0 0", "RDUMMY dummy 0 1", ".dc VDUMMY 0 1 1"]
    m = run_deck(lines, BUILD / "char" / lab / "func", f"settled_{corner}")
    worst = {o: {"high": vdd, "low": 0.0} for o in outs}
    checks = []
    for k, (vec, res) in enumerate(rows):
        for oi, o in enumerate(outs):
            v = m.get(f"s_{o.lower()}_{k}")
            if v is None:
                raise SimError(f"{lab} {corner}: no settled level for {o} at inputs {vec}")
            if res[oi]:
                worst[o]["high"] = min(worst[o]["high"], v)
            else:
                worst[o]["low"] = max(worst[o]["low"], v)
            checks.append({"inputs": "".join(map(str, vec)), "output": o, "expect": res[oi], "volts": round(v, 4)})
    return {o: {k: round(v, 4) for k, v in w.items()} for o, w in worst.items()}, checks


def do_func(lab):
    """Exhaustive functional check on the extracted netlist at typ and slow: 2 fF on every output
    (tie cells also 1 MOhm to the opposite rail, a stated DC load)."""
    cell = lab_cell(lab)
    ins, outs, kind = cell.ins, cell.outs, cell.kind
    rows = truth_table(cell.verilog, cell.name, ins, outs)
    expect = dict(rows)
    tour = hypercube_tour(len(ins))
    step = 2.0  # ns per vector
    result = {"cell": cell.name, "kind": kind, "corners": {}}
    for corner in ("typ", "slow"):
        lines, vdd = header(corner, pex_netlist(lab))
        lines.append(f"VDD vdd 0 {vdd}")
        for j, p in enumerate(ins):
            pts = []
            for t, vec in enumerate(tour):
                t0 = t * step
                pts += [f"{t0 + 0.02:.3f}n {vdd * vec[j]}", f"{t0 + step:.3f}n {vdd * vec[j]}"]
            lines.append(f"V{p} {p.lower()}0 0 PWL(0 {vdd * tour[0][j]} {' '.join(pts)})")
        lines.append(instance(0, cell, {}, "vdd"))
        for oi, o in enumerate(outs):
            lines.append(f"C{o} {o.lower()}0 0 2f")
            if not ins:  # tie cells: a stated DC load, 1 MOhm to the opposite rail
                lines.append(f"RL{o} {o.lower()}0 {'0' if rows[0][1][oi] else 'vdd'} 1Meg")
        for t in range(len(tour)):
            for o in outs:
                lines.append(f".meas tran v_{o.lower()}_{t} find v({o.lower()}0) at={(t + 1) * step - 0.01:.3f}n")
        lines.append(f".tran 20p {len(tour) * step:.3f}n")
        m = run_deck(lines, BUILD / "char" / lab / "func", corner)
        checks, worst = [], {o: {"high": vdd, "low": 0.0} for o in outs}
        for t, vec in enumerate(tour):
            for oi, o in enumerate(outs):
                v = m.get(f"v_{o.lower()}_{t}")
                want = expect[vec][oi]
                if v is None:
                    raise SimError(f"{lab} {corner}: no value for {o} at step {t}")
                if want:
                    worst[o]["high"] = min(worst[o]["high"], v)
                else:
                    worst[o]["low"] = max(worst[o]["low"], v)
                checks.append({"inputs": "".join(map(str, vec)), "output": o, "expect": want, "volts": round(v, 4)})
        ok_logic = all((c["volts"] > vdd / 2) == bool(c["expect"]) for c in checks)
        ok_swing = all(w["high"] >= 0.9 * vdd and w["low"] <= 0.1 * vdd for w in worst.values())
        settled, settled_checks = settled_levels(lab, cell, corner, rows)
        result["corners"][corner] = {"vdd": vdd, "logic_ok": ok_logic, "swing_ok": ok_swing,
                                     "worst": {o: {k: round(v, 4) for k, v in w.items()} for o, w in worst.items()},
                                     "vectors": len(tour), "checks": checks, "vector_ns": step,
                                     "settled": settled, "settled_checks": settled_checks}
    out = BUILD / "char" / lab / "func.json"
    out.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")


def arcs(rows, ins, outs):
    """(input, output, side-state dict, sense) for every input that toggles an output."""
    table = dict(rows)
    out = []
    for i, p in enumerate(ins):
        for oi, o in enumerate(outs):
            for vec, res in rows:
                if vec[i]:
                    continue
                hi = list(vec)
                hi[i] = 1
                a, b = res[oi], table[tuple(hi)][oi]
                if a != b:
                    side = {q: vec[j] for j, q in enumerate(ins) if j != i}
                    out.append((p, o, side, "positive_unate" if b else "negative_unate"))
    return out


def output_levels(job):
    """Settled output levels (low, high) of every arc, for outputs that do not swing rail to rail.

    One instance per arc at the middle load: the related input rises, the output settles for 10 ns,
    the input falls, 10 ns again; the levels are read at the end of each half."""
    lines, vdd = header(job.corner, job.cell.netlist)
    wave = Wave(None, 0.06, vdd)  # a 0.1 ns linear ramp: only the settled levels are read
    t1, t2, tend = wave.window(10.0)
    for k, (p, o, side, sense) in enumerate(job.arc_list):
        on = f"{o.lower()}{k}"
        lines += drive(k, job.cell, p, o, side, vdd, wave.pwl(t1, t2), LOADS[3]) + [
                  f".meas tran u_{k} find v({on}) at={t2 - 0.01:.5f}n",
                  f".meas tran w_{k} find v({on}) at={tend - 0.01:.5f}n"]
    lines.append(f".tran 20p {tend:.5f}n")
    m = run_deck(lines, job.folder, "levels")
    out = []
    for k in range(len(job.arc_list)):
        u, w = m.get(f"u_{k}"), m.get(f"w_{k}")
        if u is None or w is None:
            raise SimError(f"{job.cell.label} {job.corner}: no settled level for arc {job.arc_list[k][:2]}")
        out.append((min(u, w), max(u, w)))
    return out


# The related input's waveform, the kit's convention (tests/benches/README.md: a linear ramp puts the
# kit's own inv_1 9-12 % short of its Liberty's delays): not a linear ramp but the edge of a driving
# gate. The predriver is the kit's sg13g2_inv_1 (its schematic netlist) at the corner being
# characterized, its input switched in 1 ps, its output into PREDRIVER_LOAD; each of its output edges,
# as a fraction of the swing, is taken from where it last leaves its old rail (the output first kicks
# the wrong way through the gate-drain capacitance) to where it reaches 99.9 % (taken as the rail), at the SHAPE_LEVELS,
# with the time counted in units of its own 20-80 % time; a table's input edge is that shape scaled
# so that its 20-80 % lasts the table's slew (a rising input takes the rising edge). The normalized
# edge hardly depends on the load (0.03 and 0.3 pF: within 0.1 %, tests/benches/shape.sp).
# Each level is a breakpoint at which ngspice cuts its step: 20 levels (against 34: delays and
# transitions within 0.6 %, energies within 0.013 fJ on fatg_x1 and xor2_x1; the kit's cells in
# flow/charcal.py alike) keep the spot decks within 1.2x of a linear ramp's time.
PREDRIVER, PREDRIVER_LOAD = "sg13g2_inv_1", 0.05
SHAPE_LEVELS = (0.0, 0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.94, 0.97,
                0.985, 0.995, 0.999)


def predriver_shape(corner, folder):
    """{'rise': [(u, fraction)], 'fall': [...]}: the predriver's normalized edges at `corner` (u: time
    from the edge's 20 % point in units of its 20-80 % time; fraction 0 -> 1 on both edges). Simulated
    once per corner and kept in build/char/predriver/CORNER.json (every job of the corner reads it;
    one written by another job at the same moment is the same file)."""
    cache = BUILD / "char" / "predriver" / f"{corner}.json"
    deck_lines, vdd = header(corner, kit.path(KIT_SPICE))
    key = {"predriver": PREDRIVER, "load": PREDRIVER_LOAD, "levels": list(SHAPE_LEVELS), "deck": PREDRIVER_DECK}
    if cache.exists():
        got = json.loads(cache.read_text())
        if got.get("key") == key:
            return got["shape"]
    shape = _simulate_predriver(corner, Path(folder), deck_lines, vdd)
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_name(f"{cache.name}.{os.getpid()}")
    tmp.write_text(json.dumps({"key": key, "shape": shape}, indent=1) + "\n")
    os.replace(tmp, cache)
    return shape


# The predriver's deck: its input rises at 0.2 ns and falls at 3.2 ns (1 ps each), each output edge has
# 3 ns to reach 99.9 % (the slowest, the rise at slow, takes 1.7 ns), points every 0.5 ps at most.
PREDRIVER_DECK = "0.2/3.2/6.2 ns, 0.5 ps"


def _simulate_predriver(corner, folder, lines, vdd):
    lines = lines + [f"VDD vdd 0 {vdd}", f"VIN in 0 PWL(0 0 0.2n 0 0.201n {vdd} 3.2n {vdd} 3.201n 0)",
                     f"X0 out in vdd 0 {PREDRIVER}", f"CL out 0 {PREDRIVER_LOAD}p", ".option reltol=1e-4",
                     ".tran 0.5p 6.2n 0 0.5p", ".control", "run", "wrdata predriver.txt v(out)", ".endc"]
    run_deck(lines, folder, "predriver")
    rows = [tuple(map(float, l.split()[:2])) for l in (folder / "predriver.txt").read_text().splitlines() if l.strip()]
    shape = {}
    # the input rises at 0.2 ns (the output falls), falls at 3.2 ns (the output rises)
    for name, lo, hi, frac in (("fall", 0.1e-9, 3.2e-9, lambda v: 1 - v / vdd), ("rise", 3.1e-9, 6.3e-9, lambda v: v / vdd)):
        pts = [(t * 1e9, frac(v)) for t, v in rows if lo <= t < hi]
        top = next((i for i, (t, f) in enumerate(pts) if f >= SHAPE_LEVELS[-1]), None)
        if top is None:
            raise SimError(f"predriver {PREDRIVER} at {corner}: its {name} edge does not settle ({folder}/predriver.sp)")
        start = max(i for i in range(top) if pts[i][1] <= 0.0)
        edge = pts[start:top + 1]

        def at(x):
            for (ta, fa), (tb, fb) in zip(edge, edge[1:]):
                if fa <= x <= fb and fb > fa:
                    return ta + (x - fa) * (tb - ta) / (fb - fa)
            raise SimError(f"predriver {PREDRIVER} at {corner}: its {name} edge is not monotonic at {x}")
        t20, t80 = at(0.2), at(0.8)
        # the last level (99.9 %) taken as the rail: the remaining 0.1 % would cost the simulator a
        # breakpoint a few fs after it
        shape[name] = [((at(x) - t20) / (t80 - t20), 1.0 if x == SHAPE_LEVELS[-1] else x) for x in SHAPE_LEVELS]
    return shape


class Wave:
    """The related input at one slew (ns, 20-80 %): its rising edge starts at t1, its falling one at t2.
    shape None: a linear ramp of slew / 0.6; else the predriver's shape (predriver_shape)."""

    def __init__(self, shape, slew, vdd):
        self.slew, self.vdd = slew, vdd
        if shape is None:
            lin = [(0.0, 0.0), (slew / 0.6, 1.0)]
            self.edges = {"rise": lin, "fall": lin}
        else:
            self.edges = {e: [(round((u - pts[0][0]) * slew, 7), f) for u, f in pts] for e, pts in shape.items()}

    def length(self, e):
        return self.edges[e][-1][0]

    def at(self, e, x):
        """Time from the edge's start at which it reaches fraction x of the swing."""
        pts = self.edges[e]
        for (ta, fa), (tb, fb) in zip(pts, pts[1:]):
            if fa <= x <= fb and fb > fa:
                return ta + (x - fa) * (tb - ta) / (fb - fa)
        raise ValueError(x)

    def window(self, settle):
        """(t1, t2, tend): each edge gets its own length and `settle` ns."""
        return window(self.length("rise"), settle, self.length("fall"))

    def pwl(self, t1, t2, unit="n"):
        pts = [(0.0, 0.0)] + [(t1 + t, f) for t, f in self.edges["rise"]] + [(t2 + t, 1 - f) for t, f in self.edges["fall"]]
        return " ".join(f"{t:.6f}{unit} {f * self.vdd:.6g}" for t, f in pts)

    def meter_times(self, t1, t2):
        """The input's 20 % and 80 % on each edge: where the pin capacitance's charge is read."""
        return (t1 + self.at("rise", 0.2), t1 + self.at("rise", 0.8), t2 + self.at("fall", 0.2), t2 + self.at("fall", 0.8))


class Job:
    """One cell at one corner: its arcs, the settled levels of outputs short of a rail, the input shape."""

    def __init__(self, cell, corner, arc_list):
        self.cell, self.corner, self.arc_list = cell, corner, arc_list
        self.vdd = CORNERS[corner][1]
        self.folder = cell.folder / corner
        self.shape = predriver_shape(corner, self.folder)
        self.levels = None

    def wave(self, slew):
        return Wave(self.shape, slew, self.vdd)


def timing_circuit(job, points, all_outputs=False):
    """The points [(arc index, load pF)] as separate instances of the cell, each with its own supply
    and related input source VA<k> (its waveform is set by each run, timing_run), and a charge meter
    on each of its three sources (charge_meter)."""
    lines, vdd = header(job.corner, job.cell.netlist)
    placeholder = job.wave(SLEWS[0]).pwl(0.05, 1.0)  # each run alters it (as many points)
    for k, (a, c) in enumerate(points):
        p, o, side, sense = job.arc_list[a]
        lines += drive(k, job.cell, p, o, side, vdd, placeholder, c, all_outputs)
        lines += charge_meter(f"qd{k}", f"VDD{k}") + charge_meter(f"qs{k}", f"VSS{k}") + charge_meter(f"qa{k}", f"VA{k}")
    return lines


def charge_meter(node, source):
    """The charge through a voltage source as the voltage of a node (1 V = 1 pC): its current mirrored
    (F) into 1 pF. The simulator integrates it as it integrates every other charge of the circuit, step
    by step, so a difference of two readings is the charge the circuit moved in between; an .meas
    integ of the current (the trapezoid rule on the saved points) is not, where the solver took a
    backward-Euler step (after each breakpoint of the input): on inv_x4 at 0.0186 ns, 0.18 pF its
    internal energy moved by 3 % from one maximum step to another (6.31 / 6.52 fJ at 7.75 / 17.4 ps),
    this meter's by 0.1 %. 10 GOhm give the node a DC level (the DC current x 10 GOhm, read to 7
    digits: 1e-6 pC at 1 nA) and lose 1e-5 of the charge per 100 ns."""
    return [f"F{node} 0 {node} {source} 1", f"C{node} {node} 0 1p", f"R{node} {node} 0 10G"]


def timing_run(job, points, wave, t1, t2, tend, tstep):
    """One transient run over the instances of timing_circuit: the related input rises at t1 and falls at
    t2 (`wave`). Delays at 50 % of VDD; transitions between 20 % and 80 % of VDD, or, for an arc whose
    output settles short of a rail (job.levels[a] = (low, high): pass-gate outputs), between 20 % and
    80 % of its own swing. Returns (alter lines, tran, meas lines)."""
    vdd, levels = job.vdd, job.levels
    half = vdd / 2
    text = "[ " + wave.pwl(t1, t2, unit="e-9") + " ]"
    qa_times = wave.meter_times(t1, t2)
    alters, meas = [], []
    for k, (a, c) in enumerate(points):
        p, o, side, sense = job.arc_list[a]
        v0, v1 = levels[a] if levels and levels[a] else (0.0, vdd)
        lo, hi = v0 + 0.2 * (v1 - v0), v0 + 0.8 * (v1 - v0)
        on, inn = f"{o.lower()}{k}", f"{p.lower()}{k}"
        e1, e2 = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
        alters.append(f"alter @va{k}[pwl] = {text}")
        # the second edge's crossings are counted from its start (td): an output that glitches
        # across a threshold during the first edge (fatg_x1's CO mux) must not be taken for it
        td = f"td={t2:.5f}n"
        meas += [f".meas tran d1_{k} trig v({inn}) val={half} rise=1 targ v({on}) val={half} {e1}=1",
                 f".meas tran d2_{k} trig v({inn}) val={half} {td} fall=1 targ v({on}) val={half} {td} {e2}=1",
                 f".meas tran s1_{k} trig v({on}) val={lo if e1 == 'rise' else hi} {e1}=1 targ v({on}) val={hi if e1 == 'rise' else lo} {e1}=1",
                 f".meas tran s2_{k} trig v({on}) val={lo if e2 == 'rise' else hi} {td} {e2}=1 targ v({on}) val={hi if e2 == 'rise' else lo} {td} {e2}=1"]
        # the charge meters (charge_meter, pC) of VDD<k> and VSS<k> at the start of each input edge
        # and at the end of the run, and of VA<k> at 20 % and 80 % of each of its edges (qa1-qa4) and
        # at the start of each edge and the end of the run (qa5-qa7)
        for q, times in (("qd", (t1, t2, tend)), ("qs", (t1, t2, tend)), ("qa", qa_times + (t1, t2, tend))):
            meas += [f".meas tran {q}{i}_{k} find v({q}{k}) at={t:.5f}n" for i, t in enumerate(times, 1)]
    # the run goes 1 ps past tend, so that the meters' last reading falls inside it
    return alters, f".tran {tstep * 1000:.2f}p {tend + 0.001:.5f}n", meas


MEASURES = ("d1", "d2", "s1", "s2", "qd1", "qd2", "qd3", "qs1", "qs2", "qs3", "qa1", "qa2", "qa3", "qa4", "qa5", "qa6",
            "qa7")
# A window lets the output settle for SETTLE x (delay + 20-80 % transition) after the input's edge,
# as the probe measured that sum at the point's load: for an RC-like edge, delay + transition is
# about 2.1 time constants, so 2 x that is 4 time constants (98 % settled) before the next edge.
# Shorter windows were measured to bias the second edge (fatg_x1, 0.3 pF: a 2.7 ns window put the
# second delay 74 % off a 20 ns window's, 6.75 ns still 6 %; 12 ns, 2 x the probe's figure, 0.2 %).
SETTLE = 2.0


def window(rise_len, settle, fall_len=None):
    """(t1, t2, tend): the input rises at t1, falls at t2; each edge gets its length and `settle` ns."""
    t1 = 0.05
    t2 = t1 + rise_len + settle
    return t1, t2, t2 + (rise_len if fall_len is None else fall_len) + settle


def sharpness(v, floor):
    """The shortest time (ns) a point's waveforms must be followed in: its output transitions and its
    delays, a delay counted as at least `floor` (a pass-gate output can start to move before its
    input's midpoint: its delay is then about zero or negative, which sets no time scale)."""
    return min(v["s1"], v["s2"], max(v["d1"], floor), max(v["d2"], floor))


PROBE_STEP = 0.003  # ns: the time step of the probe at the smallest load (its figure for a 6.4 ps edge: 4 % long)


def probe(job, subset=None, folder=None):
    """Every arc (of `subset`, arc indices; default all) at the fastest slew and the largest load, in a
    long window at a coarse step: per arc,
    delay + 20-80 % transition (of the slower edge) and the faster edge's transition. Then every arc at
    the fastest slew and the smallest load, in a window sized from the first run (as a table deck's:
    SETTLE x the span scaled to the load) at PROBE_STEP, for the faster edge's transition there. Scaled
    to a deck's loads (the span in proportion to the load, the transition interpolated between the two
    loads) they size its window and its first time step. Returns per arc of the subset (span, faster
    transition at the largest load, at the smallest load), ns. Its decks go to `folder` (default the
    job's folder)."""
    wave = job.wave(SLEWS[0])
    subset = list(range(len(job.arc_list))) if subset is None else list(subset)
    folder = Path(folder) if folder else job.folder
    n = len(subset)
    lab = job.cell.label
    points = [(a, LOADS[-1]) for a in subset]
    circuit = timing_circuit(job, points)
    for settle in ((20.0 if job.corner == "slow" else 12.0), 60.0):
        t1, t2, tend = wave.window(settle)
        m = run_sweep(circuit, [timing_run(job, points, wave, t1, t2, tend, 0.05)], folder, "probe")[0]
        vals = [{q: m.get(f"{q}_{k}") for q in ("d1", "d2", "s1", "s2")} for k in range(n)]
        if all(x is not None for v in vals for x in v.values()):
            break
    else:
        bad = [job.arc_list[subset[k]][:2] for k, v in enumerate(vals) if any(x is None for x in v.values())]
        raise SimError(f"{lab} {job.corner}: {bad[0][0]}->{bad[0][1]} does not settle within {settle:.0f} ns at "
                       f"{LOADS[-1]} pF ({folder}/probe.sp)")
    spans = [max(v["d1"] + v["s1"], v["d2"] + v["s2"]) * 1e9 for v in vals]
    big = [min(v["s1"], v["s2"]) * 1e9 for v in vals]
    points = [(a, LOADS[0]) for a in subset]
    span = max(spans) * LOADS[0] / LOADS[-1] + 0.15
    for stretch in (1.0, 6.0):
        t1, t2, tend = wave.window(stretch * (SETTLE * span + 0.05))
        m = run_sweep(timing_circuit(job, points),
                      [timing_run(job, points, wave, t1, t2, tend, PROBE_STEP)], folder, "probe_small")[0]
        small = [min(m.get(f"s1_{k}") or 0, m.get(f"s2_{k}") or 0) * 1e9 for k in range(n)]
        if all(small):
            return list(zip(spans, big, small))
    raise SimError(f"{lab} {job.corner}: an arc does not settle at {LOADS[0]} pF ({folder}/probe_small.sp)")


def sharp_at(sz, load):
    """An arc's faster 20-80 % transition at the fastest slew and `load` pF, interpolated between the
    probe's figures at the smallest and the largest load (sz: the probe's)."""
    return sz[2] + (sz[1] - sz[2]) * (load - LOADS[0]) / (LOADS[-1] - LOADS[0])


# ngspice's maximum time step in the table decks (table_step, run_group), ns: STEP_SHARE of the
# sharpest point a run holds (sharpness: its shortest output transition or delay); a run whose step
# came out over STEP_CHECK of the sharpest point it measured is run again; never under STEP_FLOOR
# nor over STEP_CEIL.
STEP_SHARE, STEP_CHECK, STEP_FLOOR, STEP_CEIL = 0.1, 0.125, 0.0002, 0.1
# The solver's own step control in the table decks (table_options): its charge tolerance (chgtol,
# 1e-14 C by default) lowered so that the charge of a small internal node (a few fC) counts, and for
# pass-gate cells (check.spec kind: passgate) a tighter truncation-error bound (trtol, 7 by default):
# an output driven through pass devices follows its input's edge, and one that stops short of a rail
# creeps toward its level through a device in subthreshold (its next edge starts from where it has
# crept to), tighter still. Measured against runs at a 4x finer step (docs/liberty.md): with the
# default bounds xor3tg_x1 A->Y (B=C=1) at 0.6408 ns, 0.18 pF came out 1.2 % late; with chgtol 1e-17
# and trtol 1, xor3pg_x1 C->Y (A=B=1) at 0.174 ns, 0.0234 pF fell in a transition 1.1 % too long.
TABLE_OPTIONS = ".option chgtol=1e-16"
PASSGATE_OPTIONS = ".option chgtol=1e-17 trtol=1"
WEAK_OPTIONS = ".option chgtol=1e-18 trtol=0.2"


def table_options(job):
    """The .option line of a cell's table decks (TABLE_OPTIONS and after)."""
    if job.levels and any(job.levels):
        return WEAK_OPTIONS
    return PASSGATE_OPTIONS if job.cell.kind == "passgate" else TABLE_OPTIONS


def table_step(sharp, ramp):
    """The first time step (ns) of a table run: STEP_SHARE of the fastest transition the probe
    predicts at the deck's smallest load (`sharp`), or of 1/40 of the input ramp where that is longer
    (a slow input gives a slower output, unless the cell has more than one stage). Where the run then
    measures a sharper point (a shorter transition or delay: sharpness), run_group runs it again."""
    return min(STEP_CEIL, max(STEP_FLOOR, STEP_SHARE * max(sharp, ramp / 40)))


def speed_classes(sizing):
    """Arcs in decks of like speed: a deck's window is set by its slowest arc, so when the probe's
    spans differ by more than 1.6x the arcs slower than their geometric middle get decks of their own."""
    if not sizing:
        return []
    spans = [s[0] for s in sizing]
    if max(spans) <= 1.6 * min(spans):
        return [list(range(len(spans)))]
    mid = (max(spans) * min(spans)) ** 0.5
    return [[a for a, s in enumerate(spans) if s <= mid], [a for a, s in enumerate(spans) if s > mid]]


def run_group(job, sizing, cls, loads, name, tables, result, slews=SLEWS, all_outputs=False, folder=None):
    """The arcs `cls` at the loads of one group, at `slews` (every slew for the Liberty): one ngspice
    process, one run per slew; later passes (decks NAME_1, NAME_2, ...) for what the first left:
    - a run whose time step exceeds STEP_CHECK x the sharpest point it measured (sharpness) again, all
      its points, at STEP_SHARE x that (once per slew);
    - points whose output had not settled in their window (a failed measurement) again in 2.5x and then
      6x the window.
    At most MAX_PASSES decks. all_outputs: every output of the cell carries the load (timing_circuit).
    The decks go to `folder` (default the job's folder)."""
    lab, corner, arc_list = job.cell.label, job.corner, job.arc_list
    folder = Path(folder) if folder else job.folder
    # The probe's figures scaled by load: the slowest arc at the group's largest load sets the
    # window (plus 0.15 ns for what does not scale with load), the fastest transition at its
    # smallest load the first step (table_step).
    span = max(sizing[a][0] for a in cls) * max(loads) / LOADS[-1] + 0.15
    sharp = min(sharp_at(sizing[a], min(loads)) for a in cls)
    floor = min(sizing[a][2] for a in cls)  # the least a delay counts for (sharpness)
    todo = {slew: [(a, c) for a in cls for c in loads] for slew in slews}
    step = {slew: table_step(sharp, slew / 0.6) for slew in slews}
    stretch = {slew: 0 for slew in slews}  # index into STRETCHES
    refined = set()
    for n in range(MAX_PASSES):
        active = [s for s in slews if todo[s]]
        if not active:
            return
        points = sorted({pt for s in active for pt in todo[s]})
        runs = []
        for slew in active:
            wave = job.wave(slew)
            t1, t2, tend = wave.window(STRETCHES[stretch[slew]] * (SETTLE * span + 0.05))
            runs.append(timing_run(job, points, wave, t1, t2, tend, step[slew]))
        deck = name if n == 0 else f"{name}_{n}"
        ms = run_sweep(timing_circuit(job, points, all_outputs) + [table_options(job)], runs, folder, deck)
        result["runs"] += 1
        for slew, m in zip(active, ms):
            done, failed = {}, []
            for k, (a, c) in enumerate(points):
                if (a, c) not in todo[slew]:
                    continue
                vals = {q: m.get(f"{q}_{k}") for q in MEASURES}
                if any(v is None for v in vals.values()):
                    failed.append((a, c))
                else:
                    done[(a, c)] = vals
            sharpest = min((sharpness({q: v[q] * 1e9 for q in ("d1", "d2", "s1", "s2")}, floor)
                            for v in done.values()), default=None)
            if sharpest and slew not in refined and step[slew] > STEP_CHECK * sharpest:
                refined.add(slew)  # the same points again at a step fit for the sharpest edge
                step[slew] = max(STEP_FLOOR, STEP_SHARE * sharpest)
                result["refined_runs"] += 1
                continue
            for (a, c), vals in done.items():
                tables[a][(slew, c)] = point_figures(vals, c, job.vdd)
            result["retried_points"] += len(failed)
            todo[slew] = failed
            if failed:
                stretch[slew] += 1
                if stretch[slew] == len(STRETCHES):
                    p, o = arc_list[failed[0][0]][:2]
                    raise SimError(f"{lab} {corner}: measurement failed for {p}->{o} slew {slew} load {failed[0][1]} "
                                   f"even in a {STRETCHES[-1]:g}x window ({folder}/{deck}.sp)")
    slew = next(s for s in slews if todo[s])
    raise SimError(f"{lab} {corner}: slew {slew} still not measured after {MAX_PASSES} decks "
                   f"({folder}/{name}_*.sp)")


STRETCHES = (1.0, 2.5, 6.0)
MAX_PASSES = 4  # the first, one with a finer step, two with longer windows


def point_figures(vals, c, vdd):
    """One point's figures from its measures (s, V, pC): delays d1, d2 and transitions s1, s2 (ns) of
    the output's first and second edge, internal energies e1, e2 (pJ), pin capacitance on the input's
    rising and falling edge over its 20-80 % (crise, cfall) and over the whole edge (crise_full,
    cfall_full) (pF)."""
    # internal energy of each edge, the kit's convention: the mean of the energy drawn from VDD and
    # the energy delivered into VSS (each charge x VDD) over the edge, less C V^2 / 2 (what the load
    # takes on a rise and gives back on a fall). The meters read pC: a charge drawn from VDD lowers
    # qd, one delivered into VSS raises qs, one drawn by the input lowers qa.
    half_load = c * vdd * vdd / 2  # pF * V^2 = pJ
    e1 = ((vals["qd1"] - vals["qd2"]) + (vals["qs2"] - vals["qs1"])) * vdd / 2 - half_load
    e2 = ((vals["qd2"] - vals["qd3"]) + (vals["qs3"] - vals["qs2"])) * vdd / 2 - half_load
    return {"d1": vals["d1"] * 1e9, "d2": vals["d2"] * 1e9, "s1": vals["s1"] * 1e9, "s2": vals["s2"] * 1e9,
            "e1": e1, "e2": e2,
            # pin capacitance, the kit's convention: the charge drawn by the input over its own
            # 20-80 % / the swing in that window (0.6 VDD)
            "crise": (vals["qa1"] - vals["qa2"]) / (0.6 * vdd), "cfall": (vals["qa4"] - vals["qa3"]) / (0.6 * vdd),
            # the Liberty's (CAP_FULL): the charge drawn over the whole edge, from its start until the
            # next edge starts (the outputs settled), / VDD
            "crise_full": (vals["qa5"] - vals["qa6"]) / vdd, "cfall_full": (vals["qa7"] - vals["qa6"]) / vdd}


# The spot check (`char.py spot`, run by `make test`): the same decks as the Liberty's, restricted to
# two (load group, slew) cells of the grid: the smallest load at the second slew (it also gives the
# input capacitance) and the middle load group at the middle slew. Each deck holds the same instances
# and gets the same window and step as in the full run, so it repeats the Liberty's figures up to the
# solver's rounding.
SPOT = [(0, [SLEWS[1]]), (2, [SLEWS[3]])]
# The pin capacitance's point: a 0.03 ns edge (the predriver's shape), every output loaded with
# 0.039 pF. The kit does not say how it measures pin capacitance; this point puts its own inv_1, buf_1
# and xor2_1 at 0.905-1.080 of its Liberty over the three corners (flow/charcal.py; tests/benches found
# the same point apart), where the interior table point (0.174 ns) gave buf_1 1.35-1.44 (the charge
# the second stage's Miller capacitance draws while a slow input is still moving) and 0.0186 ns 0.875.
CAP_SLEW, CAP_LOAD = 0.03, LOADS[2]
# The Liberty's pin capacitance (issue 17): the charge the input draws over its whole edge, from the
# edge's start until the next one (every output settled), / VDD, at CAP_SLEW with every output loaded
# with the smallest table load. The kit's convention above (20-80 % at 0.039 pF) leaves out the charge
# the input's gate-drain capacitance takes while the cell's own output swings the other way (Miller),
# which a gate in a chain draws: with it, an 8-stage chain of inv_x1 came out of OpenSTA 6-7 % faster
# than ngspice (tests/benches/chains.py at d0a7d0a, `make benches`; the kit's inv_1 in its own Liberty
# 1-2 %); the whole edge at a small load counts it (inv_x1 at typ: 3.36 fF, `char.py caps inv_x1 typ`,
# against 2.48 fF over 20-80 % at 0.039 pF; a hand deck gave 2.66 fF over 20-80 % at 0.001 pF and
# 3.36 fF over the whole edge at either load). The kit's convention is measured where it is compared
# (characterize(kit_caps=True), result "cap_kit": flow/charcal.py on the kit's cells).
CAP_FULL_LOAD = LOADS[0]
FULL = [(gi, SLEWS) for gi in range(len(LOAD_GROUPS))]


def lib_point(t, pos):
    """One grid point's values {Liberty table name: value} from a point's measures (d1..e2)."""
    return {"cell_rise": t["d1" if pos else "d2"], "cell_fall": t["d2" if pos else "d1"],
            "rise_transition": t["s1" if pos else "s2"], "fall_transition": t["s2" if pos else "s1"],
            "rise_power": t["e1" if pos else "e2"], "fall_power": t["e2" if pos else "e1"]}


# Arcs per deck at most. A cell with more arcs (the 4:2 compressor has 144) gets each deck's arcs
# (the probe's, a speed class's) in chunks: the arcs of one output together (alike in speed: a deck's
# window is set by its slowest arc, its step by its sharpest), ARC_CHUNK consecutive ones at most,
# each chunk a deck of its own. No cell before it had more than 18 arcs, so their decks are the same
# as with one deck. The decks of one cell and corner are independent ngspice runs (each in a run
# folder of its own); char_workers() of them run at once, one thread each.
ARC_CHUNK = 18


def chunks(idx, size=ARC_CHUNK):
    """The list `idx` in as few consecutive pieces of at most `size` as will do, of sizes that differ
    by one at most (80 arcs: five of 16, not four of 18 and one of 8)."""
    idx = list(idx)
    k = -(-len(idx) // size)
    return [idx[len(idx) * i // k:len(idx) * (i + 1) // k] for i in range(k)]


def deck_chunks(job, idx):
    """The arcs `idx` (indices into job.arc_list) as decks: one deck when they are at most ARC_CHUNK,
    else chunks() of each output's arcs, outputs in the cell's order."""
    idx = list(idx)
    if len(idx) <= ARC_CHUNK:
        return [idx] if idx else []
    return [c for o in job.cell.outs for c in chunks([a for a in idx if job.arc_list[a][1] == o])]


def char_workers():
    """How many ngspice runs one characterization starts at once: CHAR_JOBS if set (a whole number of
    at least 1), else the cores this process may use (its CPU affinity, as under taskset)."""
    v = os.environ.get("CHAR_JOBS", "").strip()
    if not v:
        return max(1, len(os.sched_getaffinity(0)))
    if not v.isdigit() or int(v) < 1:
        raise SimError(f"CHAR_JOBS='{v}' is not a whole number of at least 1")
    return int(v)


def in_parallel(tasks):
    """Call every task (a function of no arguments), char_workers() at a time; their results in order.
    A task that raises stops the rest from starting and its error is raised."""
    if len(tasks) <= 1:
        return [f() for f in tasks]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(min(char_workers(), len(tasks))) as ex:
        futures = [ex.submit(f) for f in tasks]
        try:
            return [f.result() for f in futures]
        except BaseException:
            for f in futures:
                f.cancel()
            raise


def cpu_used():
    """CPU seconds (user + system) of this process and of its children that have ended (every
    ngspice run is waited for): with CHAR_JOBS decks at once the wall time of a characterization
    is no longer its cost on a given number of cores; this is."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def characterize(cell, corner, plan, kit_caps=False):
    """Leakage, input capacitance and every arc at the (load group, slews) of `plan`; with kit_caps, the
    pin capacitance in the kit's convention as well (result "cap_kit": flow/charcal.py, on the kit's cells).
    Returns (result dict, arc list, {arc index: {(slew, load): measures}})."""
    ins, outs = cell.ins, cell.outs
    rows = truth_table(cell.verilog, cell.name, ins, outs)
    vdd = CORNERS[corner][1]
    result = {"cell": cell.name, "corner": corner, "area": cell.area,
              "inputs": ins, "outputs": outs, "truth": [["".join(map(str, a)), "".join(map(str, b))] for a, b in rows],
              "arcs": [], "leakage": {}, "cap": {}, "runs": 0, "retried_points": 0, "refined_runs": 0}
    start, cpu0 = time.time(), cpu_used()
    job = Job(cell, corner, arcs(rows, ins, outs))
    result["runs"] += 1  # the predriver
    arc_list = job.arc_list
    tables = {k: {} for k in range(len(arc_list))}
    if cell.weak:
        job.levels = [lv if o in cell.weak else None
                      for lv, (p, o, side, sense) in zip(output_levels(job), arc_list)]
        result["runs"] += 1
        result["levels"] = [None if lv is None else [round(lv[0], 4), round(lv[1], 4)] for lv in job.levels]
    # The probe: two decks per chunk of arcs (one chunk, in the job's folder, for up to ARC_CHUNK arcs).
    pieces = deck_chunks(job, range(len(arc_list)))
    parts = in_parallel([lambda s=s, j=j: probe(job, s, job.folder if len(pieces) == 1 else job.folder / f"probe{j}")
                         for j, s in enumerate(pieces)])
    sizing = [None] * len(arc_list)  # per arc, in the arc list's order (a chunk may take arcs out of order)
    for s, part in zip(pieces, parts):
        for a, x in zip(s, part):
            sizing[a] = x
    result["runs"] += 2 * len(pieces)
    # The table decks and the pin capacitance's decks (at (CAP_SLEW, CAP_LOAD) with every output
    # loaded, every arc once, so that the spot run repeats them), each in a run folder of its own.
    decks = []  # (arcs, loads, name, slews, all_outputs)
    for gi, slews in plan:
        for ci, cls in enumerate(speed_classes(sizing)):
            part = deck_chunks(job, cls)
            for k, arcs_k in enumerate(part):
                decks.append((arcs_k, LOAD_GROUPS[gi], f"g{gi}" + (f"c{ci}" if ci else "") + (f"k{k}" if len(part) > 1 else ""),
                              slews, False))
    for k, arcs_k in enumerate(pieces):  # the probe's chunks: every arc once, at the capacitance point(s)
        decks.append((arcs_k, [CAP_FULL_LOAD], "capf" + (f"k{k}" if len(pieces) > 1 else ""), [CAP_SLEW], True))
        if kit_caps:
            decks.append((arcs_k, [CAP_LOAD], "cap" + (f"k{k}" if len(pieces) > 1 else ""), [CAP_SLEW], True))

    def one_deck(d):
        arcs_k, loads, name, slews, all_outputs = d
        tab, counts = {a: {} for a in arcs_k}, {"runs": 0, "retried_points": 0, "refined_runs": 0}
        run_group(job, sizing, arcs_k, loads, name, tab, counts, slews, all_outputs=all_outputs, folder=job.folder / name)
        return tab, counts

    def leakage():  # every input state, DC, one instance each (the job's own folder)
        lines, _ = header(corner, cell.netlist)
        for k, (vec, _res) in enumerate(rows):
            vals = {q: ("vdd%d" % k if vec[j] else "0") for j, q in enumerate(ins)}
            lines += [f"VDD{k} vdd{k} 0 {vdd}", instance(k, cell, vals, f"vdd{k}"),
                      f".meas tran l_{k} avg i(VDD{k}) from=2n to=3n"]
        lines.append(".tran 50p 3n")
        return run_deck(lines, job.folder, "leak")

    done = in_parallel([leakage] + [lambda d=d: one_deck(d) for d in decks])
    m = done[0]
    result["runs"] += 1
    for k, (vec, _res) in enumerate(rows):
        state = "".join(map(str, vec))
        if m.get(f"l_{k}") is None:
            raise SimError(f"{cell.label} {corner}: no leakage for inputs {state} ({job.folder}/leak.sp)")
        result["leakage"][state] = abs(m[f"l_{k}"]) * vdd * 1e12  # pW
    captab = {a: {} for a in range(len(arc_list))}
    for (arcs_k, loads, name, slews, all_outputs), (tab, counts) in zip(decks, done[1:]):
        for key in counts:
            result[key] += counts[key]
        for a, pts in tab.items():
            (captab if all_outputs else tables)[a].update(pts)
    # Pin capacitance on the pin's rising and on its falling edge, each the largest over the arcs of
    # the pin (every output and side-input state): the Liberty's ("cap": the whole edge at
    # CAP_FULL_LOAD) and, with kit_caps, the kit's convention ("cap_kit": 20-80 % at CAP_LOAD).
    kinds = [("cap", CAP_FULL_LOAD, "crise_full", "cfall_full")]
    if kit_caps:
        result["cap_kit"] = {}
        kinds.append(("cap_kit", CAP_LOAD, "crise", "cfall"))
    for key, load, r, f in kinds:
        for a, (p, o, side, sense) in enumerate(arc_list):
            t = captab[a][(CAP_SLEW, load)]
            cap = result[key].setdefault(p, {"rise": t[r], "fall": t[f]})
            cap["rise"], cap["fall"] = max(cap["rise"], t[r]), max(cap["fall"], t[f])
    result["seconds"] = round(time.time() - start, 1)
    result["cpu_seconds"] = round(cpu_used() - cpu0, 1)
    return result, arc_list, tables


def do_timing(lab, corner):
    result, arc_list, tables = characterize(lab_cell(lab), corner, FULL)
    for a, (p, o, side, sense) in enumerate(arc_list):
        t = tables[a]
        arc = {"from": p, "to": o, "when": side, "sense": sense}
        for key in lib_point(t[(SLEWS[0], LOADS[0])], True):
            arc[key] = [[round(lib_point(t[(s, c)], sense == "positive_unate")[key], 6) for c in LOADS] for s in SLEWS]
        result["arcs"].append(arc)
    (BUILD / "char" / lab / f"{corner}.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")


def do_caps(lab, corner):
    """The pin capacitances alone, written into the corner's table JSON (build/char/LAB/CORNER.json, made
    by `char.py timing`): "cap" replaced, "caps_run" records this run's runs and seconds. A full
    `char.py timing` run gives the same figures from the same decks."""
    path = BUILD / "char" / lab / f"{corner}.json"
    if not path.exists():
        raise SimError(f"{path}: no tables to add the capacitances to (char.py timing {lab} {corner})")
    result, _arc_list, _tables = characterize(lab_cell(lab), corner, [])
    d = json.loads(path.read_text())
    if d.get("truth") != result["truth"] or d.get("inputs") != result["inputs"]:
        raise SimError(f"{path}: its truth table or inputs differ from the cell's now: run char.py timing {lab} {corner}")
    d["cap"] = result["cap"]
    d.pop("cap_kit", None)  # written by an earlier char.py; the Liberty never read it
    d["caps_run"] = {k: result[k] for k in ("runs", "seconds", "cpu_seconds")}
    path.write_text(json.dumps(d, indent=1, sort_keys=True) + "\n")


def do_spot(lab, corner):
    """The spot check's figures: build/char/LAB/spot_CORNER.json, every arc at the SPOT points."""
    result, arc_list, tables = characterize(lab_cell(lab), corner, SPOT)
    for a, (p, o, side, sense) in enumerate(arc_list):
        pts = [{"slew": s, "load": c, **lib_point(v, sense == "positive_unate")} for (s, c), v in sorted(tables[a].items())]
        result["arcs"].append({"from": p, "to": o, "when": side, "sense": sense, "points": pts})
    (BUILD / "char" / lab / f"spot_{corner}.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")


def arc_delays(netlist, cell_name, side, p, o, sense, corner, slew, load, workdir, shape=None):
    """Delays (ns) of one arc on one instance: input p rises then falls, other inputs held at `side`,
    a linear ramp of slew / 0.6 (shape None: the compare report's and the grader's input) or the
    predriver's edge (predriver_shape: the Liberty's). Returns {output edge ('rise'/'fall'): delay,
    "energy_pj": energy delivered by VDD and by the switching input's source over the full input cycle
    (rise and fall, load included)}."""
    cell = Cell(cell_name, netlist, [], [], None, workdir)
    vdd = CORNERS[corner][1]
    ramp = slew / 0.6
    wave = Wave(shape, slew, vdd)
    t1, t2, tend = wave.window(3.0)
    lines, _ = header(corner, netlist)
    vals = {q: ("vdd" if v else "0") for q, v in side.items()}
    e1, e2 = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    lines += [f"VDD vdd 0 {vdd}", f"VA {p.lower()}0 0 PWL({wave.pwl(t1, t2)})",
              instance(0, cell, vals, "vdd"), f"CL {o.lower()}0 0 {load}p",
              f".meas tran d1 trig v({p.lower()}0) val={vdd / 2} rise=1 targ v({o.lower()}0) val={vdd / 2} {e1}=1",
              f".meas tran d2 trig v({p.lower()}0) val={vdd / 2} td={t2:.5f}n fall=1 targ v({o.lower()}0) val={vdd / 2} td={t2:.5f}n {e2}=1",
              f".meas tran q integ i(VDD) from={t1}n to={tend:.5f}n",
              f".meas tran qa integ par('v({p.lower()}0)*i(VA)') from={t1}n to={tend:.5f}n",
              f".tran {tstep_ns(load, ramp) * 1000:.1f}p {tend:.5f}n"]
    m = run_deck(lines, workdir, f"arc_{corner}")
    if m.get("d1") is None or m.get("d2") is None:
        raise SimError(f"{cell_name}: output {o} does not switch when {p} toggles ({side})")
    # Energy of the cycle: what VDD delivers plus what the input's source delivers (pass-gate cells
    # charge their output from an input's diffusion; for gate-only inputs this is the gate charge).
    return {e1: m["d1"] * 1e9, e2: m["d2"] * 1e9, "energy_pj": (-m["q"] * vdd - m["qa"]) * 1e12}


def parse_when(text):
    """check.spec's delay_when ('B=1 CI=0', 'B=1, CI=0' or 'B=1&CI=0') as a Liberty-style 'B&!CI'."""
    parts = [x for x in re.split(r"[\s,&]+", text or "") if x]
    if not parts:
        return None
    try:
        return "&".join(q if v == "1" else "!" + q for q, v in sorted(x.split("=") for x in parts))
    except ValueError:
        raise SimError(f"cannot read delay_when '{text}': write it as B=1 CI=0")


def find_arc(lab, p, o, when=None, sense=None):
    """(side state, sense) of an arc p -> o of the lab's cell, optionally with a given `when`."""
    g, ins, outs = cell_info(lab)
    rows = truth_table(ROOT / "labs" / lab / "cell.v", g["name"], ins, outs)
    for a, b, sd, se in arcs(rows, ins, outs):
        w = "&".join(q if v else "!" + q for q, v in sorted(sd.items()))
        if a == p and b == o and (sense is None or se == sense) and (not when or w == when):
            return sd, se
    raise SimError(f"{lab}: no arc {p} -> {o}" + (f" when {when}" if when else ""))


def do_verify(lab, corner, lib_path, slew=0.25, load=0.05, work=None):
    """Re-simulate one arc of the cell at a slew and load between grid points and compare the delays
    with the Liberty's interpolated tables. Returns a list of (what, simulated, table, ratio)."""
    import libparse as L

    g, ins, outs = cell_info(lab)
    lib = L.cells(L.parse(Path(lib_path).read_text()))
    if g["name"] not in lib:
        raise SimError(f"{lib_path}: no cell {g['name']}")
    pin = next(p for p in L.sub(lib[g["name"]], "pin") if L.sub(p, "timing"))
    tg = L.sub(pin, "timing")[0]
    p, o, sense, want = tg["attrs"]["related_pin"], pin["name"], tg["attrs"]["timing_sense"], tg["attrs"].get("when")
    side, _ = find_arc(lab, p, o, want, sense)
    folder = Path(work) if work else BUILD / "char" / lab / "verify"
    d = arc_delays(pex_netlist(lab), g["name"], side, p, o, sense, corner, slew, load, folder,
                   shape=predriver_shape(corner, folder))
    out = []
    for edge, sim in sorted((k, v) for k, v in d.items() if k in ("rise", "fall")):
        lib_v = L.interp(L.table(L.sub(tg, f"cell_{edge}")[0]), slew, load)
        out.append((f"{p}->{o} output {edge} ({want or 'any'}) at slew {slew} ns, load {load} pF", sim, lib_v, sim / lib_v))
    return out


def main(argv):
    try:
        if len(argv) >= 5 and argv[1] == "verify":
            bad = 0
            for what, sim, tab, r in do_verify(argv[2], argv[3], argv[4], work=argv[5] if len(argv) > 5 else None):
                ok = round(abs(r - 1), 3) <= 0.10  # the ratio as printed (3 digits): 1.100 passes
                bad += not ok
                print(f"{argv[2]} {argv[3]}: {what}: simulated {sim:.4f} ns, table {tab:.4f} ns, ratio {r:.3f} {'ok' if ok else 'OFF BY MORE THAN 10 %'}")
            return 1 if bad else 0
        elif len(argv) >= 3 and argv[1] == "pex":
            do_pex(argv[2])
        elif len(argv) >= 3 and argv[1] == "func":
            do_func(argv[2])
        elif len(argv) >= 4 and argv[1] == "timing":
            do_timing(argv[2], argv[3])
        elif len(argv) >= 4 and argv[1] == "spot":
            do_spot(argv[2], argv[3])
        elif len(argv) >= 4 and argv[1] == "caps":
            do_caps(argv[2], argv[3])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (SimError, OSError, subprocess.CalledProcessError) as e:
        print(f"char: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
