#!/usr/bin/env python3
"""The chain bench: every cell the Liberty offers with a timing arc, as an N-stage chain in its natural
use (tests/benches/chains.toml), ngspice on the extracted netlists against OpenSTA on the Liberty, at
typ and slow. figures.py runs it (bench `chains`); tests/benches/README.md says what is measured.

The deck and the STA netlist are written here from the chain's spec; nothing comes from the
characterizer (flow/char.py, spice.py, liberty.py). Ports are connected by name from each extracted
.subckt line and checked against the Liberty's pins.
"""
import re
import subprocess
import tomllib
from pathlib import Path

import figures as F
from judge import KIT_LIBS, expr_eval  # the kit's Liberty files; the Liberty function evaluator

SPEC = F.HERE / "chains.toml"
# the two libraries chained: Swarl's cells extracted (build/pex), the kit's from its schematic netlist
# (no layout parasitics: what the kit's Liberty was made from is not on this machine); each chain is
# driven and loaded by its own library's smallest inverter
LIBRARIES = {
    "swarl": {"driver": "swarl_inv_x1", "liberty": {c: v[3] for c, v in F.CORNERS.items()},
              "netlist": lambda cell: F.PEX / f"{lab_of(cell)}.spice", "key": "chain"},
    "kit": {"driver": "sg13g2_inv_1", "liberty": KIT_LIBS, "netlist": lambda cell: F.KIT_SPICE, "key": "kit"},
}
# the window after each input edge (ns): 1.5 x OpenSTA's chain delay (the larger edge) and 0.3 ns, doubled
# (at most twice) while the last stage has not crossed VDD / 2 or still moves at the window's end
SETTLE_STA, SETTLE_ADD = 1.5, 0.3
# the last stage has settled when it moved less than this share of VDD over the last tenth of the window
STILL = 0.005
# solver steps (ps): a 5 ps ceiling puts the inverter chain within 0.15 % of a 1 ps one (20 ps: 1.5 %
# long and its transitions 17 % long)
TSTEP_PS, TMAX_PS = 1, 5


def load_spec(path=SPEC):
    try:
        doc = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise F.BenchError(f"{path}: {e}")
    n = doc.get("stages")
    if not isinstance(n, int) or n < 2 or n % 2:
        raise F.BenchError(f"{path}: stages must be an even integer >= 2, not {n!r}")
    out = {}
    for key in ("chain", "kit"):
        chains = doc.get(key)
        if not isinstance(chains, list) or not chains:
            raise F.BenchError(f"{path}: no [[{key}]]")
        out[key] = chains
    seen = set()
    for c in out["chain"] + out["kit"]:
        for k in ("cell", "input", "output", "use"):
            if not isinstance(c.get(k), str) or not c[k]:
                raise F.BenchError(f"{path}: a chain without {k}: {c}")
        if c["cell"] in seen:
            raise F.BenchError(f"{path}: {c['cell']} has two chains")
        seen.add(c["cell"])
        c.setdefault("side", {})
        c.setdefault("stages", n)
        if not isinstance(c["stages"], int) or c["stages"] < 2 or c["stages"] % 2:
            raise F.BenchError(f"{path}: {c['cell']}: stages must be an even integer >= 2, not {c['stages']!r}")
        bad = {k: v for k, v in c["side"].items() if v not in (0, 1) or isinstance(v, bool)}
        if bad:
            raise F.BenchError(f"{path}: {c['cell']}: side values must be 0 or 1: {bad}")
    return n, out["chain"], out["kit"]


def lab_of(cell):
    return cell[len("swarl_"):] if cell.startswith("swarl_") else cell


def eval_function(expr, values):
    """A Liberty function at the given pin values (judge.expr_eval); a function it cannot read stops the bench."""
    try:
        return bool(expr_eval(expr, values))
    except (KeyError, ValueError, IndexError) as e:
        raise F.BenchError(f"function {expr!r}: {e}")


def check_chain(c, lib_path):
    """The chain against the Liberty: pins exist, every input is the chain's or held, the output follows
    the input at the held values. Returns 'positive' or 'negative' (the stage's sense)."""
    cellg = F.liberty_cell(lib_path, c["cell"])
    pins = {p["name"]: p for p in F.libparse.sub(cellg, "pin")}
    ins = sorted(n for n, p in pins.items() if p["attrs"].get("direction") == "input")
    out = pins.get(c["output"])
    if out is None or out["attrs"].get("direction") != "output" or not out["attrs"].get("function"):
        raise F.BenchError(f"chain {c['cell']}: {c['output']} is not an output with a function in {lib_path.name}")
    if sorted([c["input"], *c["side"]]) != ins:
        raise F.BenchError(f"chain {c['cell']}: input {c['input']} and held {sorted(c['side'])} are not the "
                           f"cell's inputs {ins}")
    f = out["attrs"]["function"].strip('"')
    lo = eval_function(f, {**c["side"], c["input"]: 0})
    hi = eval_function(f, {**c["side"], c["input"]: 1})
    if lo == hi:
        raise F.BenchError(f"chain {c['cell']}: {c['output']} does not follow {c['input']} at {c['side']}")
    return "positive" if hi else "negative"


def timed_cells(lib_path):
    """Cells of the Liberty at lib_path with at least one timing group, sorted."""
    return sorted(name for name, cellg in F.liberty_cells(lib_path).items()
                  if any(F.libparse.sub(p, "timing") for p in F.libparse.sub(cellg, "pin")))


def connect(netlist, cell, nets):
    """The instance's port list in .subckt order, each port from nets (by name, case-insensitive)."""
    ports = F.subckt_ports(netlist, cell)
    want = {k.upper(): v for k, v in nets.items()}
    have = [p.upper() for p in ports]
    if sorted(have) != sorted(want):
        raise F.BenchError(f"{netlist}: .subckt {cell} ports {ports}, the chain connects {sorted(nets)}")
    return " ".join(want[p] for p in have)


def chain_instances(c, n, lib_path, driver):
    """[(instance, cell, {pin: net})] of the chain, in the order of the deck and the Verilog: the driver,
    the held inputs' inverters, the stages, the load. Nets: in, c0..cN, h<i>_<pin>, one, zero."""
    cellg = F.liberty_cell(lib_path, c["cell"])
    outs = [p["name"] for p in F.libparse.sub(cellg, "pin") if p["attrs"].get("direction") == "output"]
    dirs = {p["attrs"].get("direction"): p["name"] for p in F.libparse.sub(F.liberty_cell(lib_path, driver), "pin")}
    inv = lambda a, y: {dirs["input"]: a, dirs["output"]: y}  # noqa: E731
    inst = [("drv", driver, inv("in", "c0"))]
    for i in range(n):
        nets = {c["input"]: f"c{i}", c["output"]: f"c{i + 1}"}
        for pin, v in sorted(c["side"].items()):
            h = f"h{i}_{pin}"
            inst.append((f"hold{i}_{pin}", driver, inv("zero" if v else "one", h)))
            nets[pin] = h
        for o in outs:
            nets.setdefault(o, f"open{i}_{o}")
        inst.append((f"st{i}", c["cell"], nets))
    inst.append(("ld", driver, inv(f"c{n}", "ldy")))
    return inst


def deck(c, n, corner, slew, settle, lib):
    model, vdd, temp, _ = F.CORNERS[corner]
    ramp = slew / 0.6
    t1 = 0.1
    t2 = t1 + ramp + settle
    tend = t2 + ramp + settle
    lib_path = lib["liberty"][corner]
    inst = chain_instances(c, n, lib_path, lib["driver"])
    netlists = {cell: lib["netlist"](cell) for cell in {i[1] for i in inst}}
    lines = [f"* Swarl chain bench (tests/benches/chains.py): {n} x {c['cell']}, {c['use']}; {corner},",
             f"* input slew {slew} ns (linear ramp of slew / 0.6 into {lib['driver']}), written by chains.py",
             f".lib cornerMOSlv.lib {model}"]
    lines += [f".include {p}" for p in sorted({str(p) for p in netlists.values()})]
    lines += [f".temp {temp}", ".option reltol=1e-4 seed=1 klu", f"VDD vdd 0 {vdd}", "VONE one 0 " + str(vdd),
              "VZERO zero 0 0",
              f"VIN in 0 PWL(0 0 {F.fmt(t1)}n 0 {F.fmt(t1 + ramp)}n {vdd} {F.fmt(t2)}n {vdd} "
              f"{F.fmt(t2 + ramp)}n 0)"]
    for name, cell, nets in inst:
        nets = dict(nets, VDD="vdd", VSS="0")
        lines.append(f"X{name} {connect(netlists[cell], cell, nets)} {cell}")
    vecs = " ".join(f"v(c{i})" for i in range(n + 1))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran {TSTEP_PS}p {F.fmt(tend)}n 0 {TMAX_PS}p", f"wrdata chain.txt {vecs}", ".endc", ".end", ""]
    return "\n".join(lines), t1, t2, tend


def crossings(ts, vs, level):
    """Times (linear interpolation) where vs crosses level, with the direction (+1 up, -1 down)."""
    out = []
    for k in range(1, len(ts)):
        a, b = vs[k - 1] - level, vs[k] - level
        if (a < 0 <= b) or (a >= 0 > b):
            t = ts[k - 1] + (0 - a) * (ts[k] - ts[k - 1]) / (b - a)
            out.append((t, 1 if b >= 0 else -1))
    return out


def read_wave(path, n):
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        w = line.split()
        if len(w) != n + 2:
            raise F.BenchError(f"{path}: a line of {len(w)} columns, not {n + 2}: {line[:80]!r}")
        rows.append([float(x) for x in w])
    if len(rows) < 10:
        raise F.BenchError(f"{path}: {len(rows)} time points")
    return [r[0] * 1e9 for r in rows], [[r[i + 1] for r in rows] for i in range(n + 1)]


def level_at(ts, vs, t):
    for k in range(1, len(ts)):
        if ts[k] >= t:
            return vs[k - 1] + (vs[k] - vs[k - 1]) * (t - ts[k - 1]) / (ts[k] - ts[k - 1])
    return vs[-1]


def measure(ts, waves, vdd, lo_t, hi_t, edge, sense):
    """One edge of the chain inside [lo_t, hi_t]: c0 goes `edge` ('fall' or 'rise'); each stage is of
    `sense` ('positive' or 'negative'). Figures in ns and V: delay from the last VDD / 2 crossing of c0
    to the last of cN in the stage's direction, per-stage delays, the 20-80 % transitions of c0 and cN
    (of the swing between the window's first and last levels), cN's level at the window's end and how
    much it moved over the window's last tenth. A stage that never crosses: {'fault': ...}."""
    n = len(waves) - 1
    sel = [k for k, t in enumerate(ts) if lo_t <= t <= hi_t]
    t_ = [ts[k] for k in sel]
    d0 = -1 if edge == "fall" else 1
    stage_t = []
    for i in range(n + 1):
        d = d0 if (sense == "positive" or i % 2 == 0) else -d0
        v = [waves[i][k] for k in sel]
        cr = [x for x in crossings(t_, v, vdd / 2) if x[1] == d]
        if not cr:
            if i == 0:
                raise F.BenchError(f"the driver's output c0 does not {edge} through VDD / 2")
            return {"fault": f"c{i} does not {'rise' if d > 0 else 'fall'} through VDD / 2 (it ends at "
                             f"{v[-1]:.3f} V)", "settled_v": round(v[-1], 4)}
        stage_t.append(cr[-1][0])
    vn = [waves[n][k] for k in sel]
    res = {"delay": stage_t[-1] - stage_t[0], "settled_v": vn[-1],
           "moved_v": abs(vn[-1] - level_at(t_, vn, hi_t - 0.1 * (hi_t - lo_t))),
           "crossings": len(crossings(t_, vn, vdd / 2)),
           "stage_ns": [round(b - a, 6) for a, b in zip(stage_t, stage_t[1:])]}
    for name, w in (("c0", waves[0]), (f"c{n}", waves[n])):
        v = [w[k] for k in sel]
        lo_v, hi_v = min(v[0], v[-1]), max(v[0], v[-1])
        a = [x for x in crossings(t_, v, lo_v + 0.2 * (hi_v - lo_v)) if x[1] == d0]
        b = [x for x in crossings(t_, v, lo_v + 0.8 * (hi_v - lo_v)) if x[1] == d0]
        if not a or not b:
            raise F.BenchError(f"{name} has no 20 % or 80 % crossing")
        res["c0_transition" if name == "c0" else "cn_transition"] = abs(b[-1][0] - a[-1][0])
    return res


def settled(fall, rise, vdd):
    """'settled' when both edges carried and cN moved at most STILL x VDD over the window's last tenth;
    'moving' when an edge that carried moved more; else 'fault' (an edge did not carry). A run that is
    not 'settled' is repeated with twice the window, at most twice: then 'moving' stops the bench and
    'fault' is recorded as the figure's fault."""
    if any("fault" not in e and e["moved_v"] > STILL * vdd for e in (fall, rise)):
        return "moving"
    return "fault" if any("fault" in e for e in (fall, rise)) else "settled"


def run_spice(work, c, n, corner, slew, sense, lib, settle):
    folder = work / f"{lib['key']}_{lab_of(c['cell'])}_{corner}"
    vdd = F.CORNERS[corner][1]
    for cell in (lib["driver"], c["cell"]):
        if not lib["netlist"](cell).exists():
            raise F.BenchError(f"missing netlist {lib['netlist'](cell)}")
    for attempt in range(3):
        text, t1, t2, tend = deck(c, n, corner, slew, settle, lib)
        out = folder / "chain.txt"
        if out.exists():
            out.unlink()
        F.ngspice(text, folder, "chain")
        ts, waves = read_wave(out, n)
        fall = measure(ts, waves, vdd, t1, t2, "fall", sense)   # the input rises: c0 falls
        rise = measure(ts, waves, vdd, t2, tend, "rise", sense)
        verdict = settled(fall, rise, vdd)
        if verdict == "settled" or (verdict == "fault" and attempt == 2):
            return {"fall": fall, "rise": rise, "window_ns": settle, "tran_points": len(ts)}
        if attempt == 2:
            raise F.BenchError(f"chain {c['cell']} {corner}: c{n} still moves at the end of a {settle:g} ns "
                               f"window ({folder})")
        settle *= 2


def verilog(c, n, lib_path, driver):
    inst = chain_instances(c, n, lib_path, driver)
    nets = sorted({v for _, _, m in inst for v in m.values()} - {"in", "one", "zero", "ldy"})
    lines = [f"// tests/benches/chains.py: the chain of {c['cell']} as the ngspice deck holds it",
             "module chain (in, one, zero, ldy);", "  input in, one, zero;", "  output ldy;",
             "  wire " + ", ".join(nets) + ";"]
    for name, cell, m in inst:
        lines.append(f"  {cell} {name} (" + ", ".join(f".{p}({v})" for p, v in m.items()) + ");")
    return "\n".join(lines + ["endmodule", ""])


STA_TCL = """# tests/benches/chains.py: the chain in OpenSTA, the same instances as the ngspice deck
read_liberty {liberty}
read_verilog chain.v
link_design chain
set_case_analysis 1 [get_ports one]
set_case_analysis 0 [get_ports zero]
set_input_transition {slew} [get_ports in]
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports ldy] -format full -fields {{slew}} -digits 5
report_checks -unconstrained -fall_from [get_ports in] -to [get_ports ldy] -format full -fields {{slew}} -digits 5
"""


def run_sta(work, c, n, corner, slew, lib):
    """Arrival at st<N-1>/<output> less arrival at drv/<out>, and the two pins' slews, for the input
    rising (c0 falls) and falling (c0 rises)."""
    folder = work / f"{lib['key']}_{lab_of(c['cell'])}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    lib_path = lib["liberty"][corner]
    inst = chain_instances(c, n, lib_path, lib["driver"])
    (folder / "chain.v").write_text(verilog(c, n, lib_path, lib["driver"]))
    (folder / "chain.tcl").write_text(STA_TCL.format(liberty=lib_path, slew=slew))
    p = subprocess.run(["sta", "-no_init", "-exit", "chain.tcl"], cwd=folder, capture_output=True, text=True)
    (folder / "sta.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "Error" in p.stdout + p.stderr:
        raise F.BenchError(f"sta failed in {folder}: {(p.stderr or p.stdout).strip()[:200]}")
    reports = p.stdout.split("Startpoint:")[1:]
    if len(reports) != 2:
        raise F.BenchError(f"sta: expected 2 path reports in {folder / 'sta.log'}, got {len(reports)}")
    out = {}
    last = f"st{n - 1}/{c['output']}"
    for rep, edge in zip(reports, ("fall", "rise")):
        rows = {}
        for m in re.finditer(r"^\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([v^])\s+(\S+)\s+\(", rep, re.M):
            rows[m.group(5)] = (float(m.group(1)), float(m.group(3)), m.group(4))
        first = f"drv/{[p for p, v in inst[0][2].items() if v == 'c0'][0]}"
        a, b = rows.get(first), rows.get(last)
        mark = "v" if edge == "fall" else "^"
        if not a or not b or a[2] != mark or b[2] != mark:
            raise F.BenchError(f"sta: no {edge} path through {first} and {last} in {folder / 'sta.log'}")
        out[edge] = {"delay": b[1] - a[1], "c0_transition": a[0], "cn_transition": b[0]}
    return out


def driver_slew(lib_path, driver):
    """The slew (ns) at index SLEW_I of the driver's first cell_rise table (its index_1 axis)."""
    cellg = F.liberty_cell(lib_path, driver)
    for o in F.libparse.sub(cellg, "pin"):
        for tg in F.libparse.sub(o, "timing"):
            return F.libparse.table(F.libparse.sub(tg, "cell_rise")[0])[0][F.SLEW_I]
    raise F.BenchError(f"{lib_path.name}: {driver} has no timing table")


def figure(work, c, n, corner, pool, lib):
    lib_path = lib["liberty"][corner]
    sense = check_chain(c, lib_path)
    slew = driver_slew(lib_path, lib["driver"])
    sta = run_sta(work, c, n, corner, slew, lib)
    settle = round(SETTLE_STA * max(sta["fall"]["delay"], sta["rise"]["delay"]) + SETTLE_ADD, 3)
    ng = pool.submit(run_spice, work, c, n, corner, slew, sense, lib, settle).result()
    keys = {"fall": "c0_cn_fall", "rise": "c0_cn_rise"}
    fig = {"what": f"c0 -> c{n} delay (50 %-50 %, last crossings) of {n} x {c['cell']}, {c['use']}: ngspice on "
                   f"the extracted netlists against OpenSTA on {lib_path.name} (ratio = STA / ngspice)",
           "cell": c["cell"], "corner": corner, "ratio_of": "liberty / measured (STA / ngspice)",
           "measured": {}, "liberty": {}, "ratio": {}, "faults": {}, "units": {},
           "point": {"stages": n, "input": c["input"], "output": c["output"], "held": c["side"], "sense": sense,
                     "input_slew_ns": slew, "input_waveform": f"linear ramp of slew / 0.6 into {lib['driver']} (drv)",
                     "held_inputs": f"each from its own {lib['driver']} (STA: case analysis on their inputs)",
                     "load": f"one {lib['driver']} input on c{n}",
                     "netlists": "extracted (build/pex)" if lib is LIBRARIES["swarl"] else "the kit's schematic netlist",
                     "parasitics": "none in STA (the cells abut)",
                     "window_ns": ng["window_ns"], "liberty_file": str(lib_path)},
           "transitions": {"what": "20-80 % transitions at c0 and the last stage (ns): ngspice, STA",
                           "measured": {}, "liberty": {}},
           "levels": {}, "stage_ns": {}}
    for edge, key in keys.items():
        m, s = ng[edge], sta[edge]
        fig["liberty"][key] = round(s["delay"], 6)
        fig["units"][key] = "ns"
        fig["levels"][edge] = {k: round(m[k], 4) for k in ("settled_v", "moved_v") if k in m}
        if "fault" in m:
            fig["faults"][key] = m["fault"]
            continue
        fig["measured"][key] = round(m["delay"], 6)
        fig["ratio"][key] = round(s["delay"] / m["delay"], 4)
        fig["stage_ns"][edge] = m["stage_ns"]
        fig["levels"][edge]["crossings"] = m["crossings"]
        for k in ("c0_transition", "cn_transition"):
            fig["transitions"]["measured"][f"{k}_{edge}"] = round(m[k], 6)
            fig["transitions"]["liberty"][f"{k}_{edge}"] = round(s[k], 6)
    return fig


def chain_figures(work, pool, outer, corners=("typ", "slow"), timed=None, spec=SPEC, cells=None):
    """{name: future of its figure}: one per chain and corner; Swarl's <lab>_chain<N>_<corner>, the
    kit's (calibration) kit_<cell>_chain<N>_<corner>. The spec must hold a chain for every cell the
    Liberty times (else BenchError before any run); `cells` (names) runs only those chains of it."""
    n, chains, kits = load_spec(spec)
    if cells is not None:
        unknown = sorted(set(cells) - {c["cell"] for c in chains + kits})
        if unknown:
            raise F.BenchError(f"{Path(spec).name}: no chain of {', '.join(unknown)}")
    have = {c["cell"] for c in chains}
    for corner in corners:
        lib_path = LIBRARIES["swarl"]["liberty"][corner]
        timed_ = timed_cells(lib_path)
        lost = sorted(set(timed_) - have)
        if lost:
            raise F.BenchError(f"{Path(spec).name}: no chain for {', '.join(lost)} (cells of {lib_path.name} with timing)")
        extra = sorted(have - set(timed_))
        if extra:
            raise F.BenchError(f"{Path(spec).name}: chains of cells {lib_path.name} does not time: {', '.join(extra)}")
    todo = {}
    for corner in corners:
        for key, group, name_of in (("swarl", chains, lambda c: f"{lab_of(c['cell'])}_chain{c['stages']}_{corner}"),
                                    ("kit", kits, lambda c: f"kit_{c['cell']}_chain{c['stages']}_{corner}")):
            lib = LIBRARIES[key]
            for c in group:
                if cells is not None and c["cell"] not in cells:
                    continue
                label = f"{'kit ' if key == 'kit' else ''}chain {lab_of(c['cell'])} {corner}"
                args = (figure, work, c, c["stages"], corner, pool, lib)
                todo[name_of(c)] = outer.submit(timed, label, *args) if timed else outer.submit(*args)
    return todo


def report(doc, spec=SPEC):
    """reports/chains.md from figures.json's chain figures: Swarl's cells, then the kit's (calibration)."""
    figs = doc["figures"]
    n, chains, kits = load_spec(spec)
    run = doc.get("run", {})
    L = ["# Chains: OpenSTA against ngspice, every cell in its natural use",
         "",
         f"Written by `tests/benches/figures.py --report` (the chain bench, tests/benches/chains.py) from "
         f"{n}-stage chains, or the chain's own `stages` (tests/benches/{Path(spec).name}): ngspice on the extracted netlists, OpenSTA on "
         "lib/swarl_{typ,slow}.lib with the same instances, each held input driven by its own inverter, "
         "the chain driven by a linear ramp into the library's inverter and loaded by one inverter. "
         "Ratio = STA / ngspice of the c0 -> cN delay (50 %-50 %, last crossings); the aim (targets.toml "
         "chain-sta) is 0.95-1.25, never optimistic. `fall`: the input rises and c0 falls.",
         "",
         f"Run: {run.get('wall_s', '?')} s wall, {run.get('child_cpu_s', '?')} s CPU, {run.get('jobs', '?')} jobs.",
         "",
         "| cell | use | stages | corner | STA/ngspice fall | STA/ngspice rise | ngspice fall, rise (ns) | STA fall, rise (ns) | cN settles (V) |",
         "|---|---|---|---|---|---|---|---|---|"]

    def rows(group, name_of):
        out = []
        for c in group:
            for corner in ("typ", "slow"):
                f = figs.get(name_of(c, corner))
                if f is None:
                    out.append(f"| {c['cell']} | {c['use']} | {c['stages']} | {corner} | not run | | | | |")
                    continue
                def r(e):
                    k = f"c0_cn_{e}"
                    if k in f["ratio"]:
                        v = f["ratio"][k]
                        flag = "" if 0.95 <= v <= 1.25 else (" (optimistic)" if v < 0.95 else " (pessimistic)")
                        return f"{v:.3f}{flag}"
                    return f"fault: {f['faults'].get(k, '?')}"
                m = ", ".join(f"{f['measured'].get(f'c0_cn_{e}', float('nan')):.3f}" for e in ("fall", "rise"))
                s = ", ".join(f"{f['liberty'].get(f'c0_cn_{e}', float('nan')):.3f}" for e in ("fall", "rise"))
                lv = ", ".join(f"{f['levels'][e].get('settled_v', float('nan')) + 0.0:.3f}".replace("-0.000", "0.000")
                               for e in ("fall", "rise"))
                out.append(f"| {c['cell']} | {c['use']} | {c['stages']} | {corner} | {r('fall')} | {r('rise')} | {m} | {s} | {lv} |")
        return out
    L += rows(chains, lambda c, corner: f"{lab_of(c['cell'])}_chain{c['stages']}_{corner}")
    L += ["", "## The kit's cells in the same bench (calibration of the method)", "",
          "The kit's schematic netlists (no layout parasitics) against the kit's own Liberty: what the bench "
          "reads on a library that is in use. No aim is set on them.", "",
          "| cell | use | stages | corner | STA/ngspice fall | STA/ngspice rise | ngspice fall, rise (ns) | STA fall, rise (ns) | cN settles (V) |",
          "|---|---|---|---|---|---|---|---|---|"]
    L += rows(kits, lambda c, corner: f"kit_{c['cell']}_chain{c['stages']}_{corner}")
    L += ["", "Per-stage delays (ngspice, ps) show where a chain departs from the tables: a pass or "
          "transmission gate's stages grow towards the chain's middle (the RC of the gates in series), "
          "a restored stage stays the same.", "",
          "| cell | corner | edge | stage delays (ps) |", "|---|---|---|---|"]
    for c in chains:
        for corner in ("typ", "slow"):
            f = figs.get(f"{lab_of(c['cell'])}_chain{c['stages']}_{corner}")
            for e in ("fall", "rise"):
                if f and e in f.get("stage_ns", {}):
                    L.append(f"| {c['cell']} | {corner} | {e} | " + " ".join(f"{x * 1000:.0f}" for x in f["stage_ns"][e]) + " |")
    return "\n".join(L) + "\n"
