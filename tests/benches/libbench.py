"""The Liberty benches' measuring half: every arc, table point, input waveform, side-input state and
leakage state of a cell at a corner as instances of one hand-written deck (arcs.sp with arc_inst.sp,
arc_meas.sp, static_inst.sp, static_meas.sp), and the truth tables from the Verilog models run with
Icarus. Nothing here reads a Swarl Liberty value: what is simulated follows from the Verilog model
(which arcs, which states, which sense), from the table grid (which points) and from the conventions
in tests/benches/README.md; tests/benches/judge.py then compares. Nothing comes from flow/char.py,
spice.py or liberty.py.
"""
import itertools
import os
import re
import subprocess
import threading
from pathlib import Path
from string import Template

import figures as F  # the bench helpers beside this file (waveforms, ngspice set-up)
from judge import plan_ranks, planned_points, planned_waves  # the fixed part of a cell of many arcs that the judge expects

HERE = F.HERE
ROOT = F.ROOT
KIT = F.KIT
KIT_SPICE = F.KIT_SPICE
KIT_VERILOG = KIT / "libs.ref/sg13g2_stdcell/verilog"
KIT_LIBS = {c: KIT / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{n}.lib"
            for c, n in (("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"), ("fast", "fast_1p32V_m40C"))}
SWARL_LIBS = {c: ROOT / "lib" / f"swarl_{c}.lib" for c in ("typ", "slow", "fast")}
# corner: (model section, VDD, temperature C) -- the kit's Liberty corners (../shared/TOOLCHAIN.md)
CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125), "fast": ("mos_ff", 1.32, -40)}
# How long an output may take to settle after an input edge, before the first try (ns): the edge,
# then a corner factor times (0.5 ns + 80 ns/pF x load) (40 ns/pF for the max_capacitance loads,
# whose energies are not used). A window the output did not settle in is tried again three times
# longer, at most twice (by count, never by time). Settled: an output near a rail within 0.05 % of
# VDD of it, or moving less than that over the last tenth of its window (a level held a few mV off the
# rail by a fight with a pass-gate high: about 1 mV still to go); what is still to flow, C x 0.05 % VDD x VDD, is 0.05 % of
# C V^2 -- 0.2 fJ at 0.3 pF, against internal energies of 2-10 fJ there. An output that settles away
# from the rails (a pass-gate high, VDD - Vtn) moving less than 1 % of VDD over the last tenth of its
# window: such a high creeps up for ever, by some mV per decade of time (subthreshold), so its swing,
# and the 20-80 % of it, depend on how long it was given (reports/benches.md).
SETTLE_K = {"typ": 1.0, "slow": 1.7, "fast": 0.8}
RAIL_SETTLE = 5e-4
WEAK_SETTLE = 1e-2
RETRIES = 2
# The input edge of the pin-capacitance instances (20-80 %, ns), with the interior table load on every
# output. The kit's Liberty pin capacitances are not reproduced by its input's 20-80 % charge at the
# interior table point (slew 0.174 ns: inv_1 0.98-1.10, buf_1 1.19-1.43, xor2_1 B 1.13-1.25 of the
# kit); a faster edge is closer, 0.03 ns the best of those tried (0.0186-0.174 ns; windows 0-100 % to
# 30-70 %; worst or mean of the side-input states): 0.91-1.08 over inv_1, buf_1, xor2_1 at typ, slow,
# fast, both edges, worst state (reports/benches.md). The interior-point figure is kept beside it.
CAP_SLEW = 0.03
# Swarl's Liberty states another pin capacitance (its header; flow/char.py CAP_FULL): the charge the input
# draws over its whole edge, from the edge's start to the next edge's, / VDD, every output loaded with the
# smallest table load, at CAP_SLEW. Role "capf" measures that one on Swarl's cells, role "cap" the kit's
# convention above on the kit's (judge.cap_role; each cell only the one its Liberty is held to).
RELTOL = os.environ.get("BENCH_RELTOL", "1e-4")
TSTEP_PS = float(os.environ.get("BENCH_TSTEP_PS", 1000))


class BenchError(F.BenchError):
    pass


# ---------------------------------------------------------------------------------------------
# truth tables (Icarus)

def module_ports(text, module):
    """(inputs, outputs) of `module` in Verilog source text, in declaration order."""
    m = re.search(r"^\s*module\s+" + re.escape(module) + r"\b(.*?)^\s*endmodule", text, re.S | re.M)
    if not m:
        raise BenchError(f"no module {module}")
    body = re.sub(r"//[^\n]*", "", m.group(1))
    names = lambda kind: [n.strip() for d in re.findall(r"\b" + kind + r"\b\s+([^;]+);", body)
                          for n in d.split(",") if n.strip()]
    return names("input"), names("output")


def kit_verilog(work):
    """The kit's Verilog models (its cells and UDPs) with the specify blocks taken out (Icarus cannot
    read their ifnone edge paths); written under `work`, never into the kit or the repository."""
    text = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    out = work / "kit_models.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return [out, KIT_VERILOG / "sg13g2_udp.v"]


def truth_tables(work, cells):
    """cells: {module: verilog text it is defined in (for its ports)}; sources: files for Icarus.
    Returns {module: {"inputs": [...], "outputs": [...], "rows": {state tuple: {out: 0/1}}}} from one
    Icarus run that walks every input vector of every module."""
    work.mkdir(parents=True, exist_ok=True)
    files, texts = set(), {}
    for mod, (src_files, text) in cells.items():
        files.update(str(f) for f in src_files)
        texts[mod] = module_ports(text, mod)
    lines = ["`timescale 1ns/1ps", "module tb;"]
    for i, (mod, (ins, outs)) in enumerate(texts.items()):
        regs = [f"i{i}_{p}" for p in ins]
        wires = [f"o{i}_{p}" for p in outs]
        if regs:
            lines.append(f"  reg {', '.join(regs)};")
        lines.append(f"  wire {', '.join(wires)};")
        conns = [f".{p}(i{i}_{p})" for p in ins] + [f".{p}(o{i}_{p})" for p in outs]
        lines.append(f"  {mod} u{i} ({', '.join(conns)});")
    lines.append("  integer v;")
    lines.append("  initial begin")
    for i, (mod, (ins, outs)) in enumerate(texts.items()):
        n = len(ins)
        lines.append(f"    for (v = 0; v < {2 ** n}; v = v + 1) begin")
        if n:
            lines.append(f"      {{{', '.join(f'i{i}_{p}' for p in ins)}}} = v;")
        fmt = " ".join(["%b"] * (n + len(outs)))
        args = ", ".join([f"i{i}_{p}" for p in ins] + [f"o{i}_{p}" for p in outs])
        lines.append(f"      #1 $display(\"T {mod} {fmt}\", {args});")
        lines.append("    end")
    lines += ["  end", "endmodule", ""]
    tb = work / "truth_tb.v"
    tb.write_text("\n".join(lines))
    p = subprocess.run(["iverilog", "-o", str(work / "truth.vvp"), str(tb), *sorted(files)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog: {p.stderr.strip()[:400]}")
    p = subprocess.run(["vvp", "-n", str(work / "truth.vvp")], capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"vvp: {p.stderr.strip()[:400]}")
    (work / "truth.log").write_text(p.stdout)
    out = {m: {"inputs": ins, "outputs": outs, "rows": {}} for m, (ins, outs) in texts.items()}
    for line in p.stdout.splitlines():
        w = line.split()
        if len(w) < 2 or w[0] != "T":
            continue
        t = out[w[1]]
        bits = w[2:]
        if any(b not in "01" for b in bits):
            raise BenchError(f"Icarus: {w[1]} gives x or z: {line}")
        n = len(t["inputs"])
        t["rows"][tuple(int(b) for b in bits[:n])] = {o: int(b) for o, b in zip(t["outputs"], bits[n:])}
    for m, t in out.items():
        if len(t["rows"]) != 2 ** len(t["inputs"]):
            raise BenchError(f"Icarus: {m} gave {len(t['rows'])} rows")
    return out


def arcs_of(tt):
    """Every sensitized arc of a truth table: (out, rel, side {pin: 0/1}, sense +1/-1), and every
    (rel, side) state where no output moves (for pin capacitances)."""
    ins, arcs, quiet = tt["inputs"], [], []
    for rel in ins:
        others = [p for p in ins if p != rel]
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vals))
            s0 = tuple(side.get(p, 0) if p != rel else 0 for p in ins)
            s1 = tuple(side.get(p, 0) if p != rel else 1 for p in ins)
            moved = False
            for o in tt["outputs"]:
                a, b = tt["rows"][s0][o], tt["rows"][s1][o]
                if a != b:
                    arcs.append((o, rel, side, +1 if b == 1 else -1))
                    moved = True
            if not moved:
                quiet.append((rel, side))
    return arcs, quiet


# ---------------------------------------------------------------------------------------------
# table points

def grid(lib_path):
    """(slews, loads) of the first delay table of a Liberty (the benches pick their points on it)."""
    lib = F.libparse.parse(Path(lib_path).read_text())
    for c in F.libparse.cells(lib).values():
        for p in F.libparse.sub(c, "pin"):
            for t in F.libparse.sub(p, "timing"):
                i1, i2, _ = F.libparse.table(F.libparse.sub(t, "cell_rise")[0])
                return i1, i2
    raise BenchError(f"{lib_path}: no delay table")


def points(slews, loads):
    """The three table points of every arc: interior (index 2, 2), corner (largest slew and load) and
    between (half-way between indices 3 and 4 on both axes: the Liberty interpolates there)."""
    mid = lambda v: round((v[3] + v[4]) / 2, 6)
    return {"interior": (slews[2], loads[2]), "corner": (slews[-1], loads[-1]),
            "between": (mid(slews), mid(loads))}


def maxcap_loads(loads):
    """Loads at the largest slew for the max_capacitance check: the smallest table load, the largest
    (the corner point) and the characterizer's cap, 4 x the largest."""
    return [loads[0], loads[-1], round(4 * loads[-1], 6)]


# ---------------------------------------------------------------------------------------------
# instances and decks

class Inst:
    """One instance of the cell in a deck. kind 'arc' (input `rel` goes up then down, `out` loaded)
    or 'static' (every input held: leakage)."""
    __slots__ = ("kind", "role", "out", "rel", "side", "sense", "point", "wave", "slew", "load", "state", "res",
                 "others")

    def __init__(self, kind, role, out=None, rel=None, side=None, sense=None, point=None, wave=None,
                 slew=None, load=None, state=None):
        self.kind, self.role, self.out, self.rel, self.side, self.sense = kind, role, out, rel, side, sense
        self.point, self.wave, self.slew, self.load, self.state = point, wave, slew, load, state
        self.res = None
        self.others = {}  # {output: load pF} on the outputs other than `out` (open when absent)

    def key(self):
        return (self.kind, self.role, self.out, self.rel, tuple(sorted((self.side or {}).items())), self.point,
                self.wave, self.slew, self.load, tuple(sorted((self.state or {}).items())))


def plan(tt, slews, loads, waves_timing=("driver", "linear"), cap_role="capf"):
    """Every switching instance one cell needs at one corner, but the max_capacitance ones (those
    follow from the corner point's results: maxcap_insts). cap_role: the pin-capacitance instances the
    cell's Liberty is held to (judge.cap_role: "cap" the kit's convention, "capf" Swarl's)."""
    arcs, quiet = arcs_of(tt)
    pts = points(slews, loads)
    insts = []
    ranks = plan_ranks(tt["inputs"], [(out, rel, side) for out, rel, side, _sense in arcs])
    for out, rel, side, sense in arcs:
        for pname, (slew, load) in pts.items():
            rank = ranks[(out, rel, frozenset(side.items()))]
            if pname not in planned_points(len(arcs), rank):
                continue  # a cell of many arcs: the fixed part judge.planned_points names
            for w in planned_waves(len(arcs), rank, pname, waves_timing):
                insts.append(Inst("arc", "timing", out, rel, side, sense, pname, w, slew, load))
    # pin capacitance: every input in every side-input state, all outputs loaded (CAP_SLEW)
    for rel in tt["inputs"]:
        others = [p for p in tt["inputs"] if p != rel]
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vals))
            moving = [(o, s) for o, r, sd, s in arcs if r == rel and sd == side]
            out, sense = moving[0] if moving else (tt["outputs"][0], 0)
            load = pts["interior"][1] if cap_role == "cap" else loads[0]
            it = Inst("arc", cap_role, out, rel, side, sense, cap_role, "driver", CAP_SLEW, load)
            it.others = {o: load for o in tt["outputs"] if o != out}
            insts.append(it)
    return insts


def maxcap_insts(insts, slews, loads):
    """For each output, the arcs with the largest rise and the largest fall transition at the corner
    point (largest slew and load, driver input) again at the smallest table load and at 4 x the
    largest: with the corner point, the output transition at the largest slew against the load, for
    the max_capacitance check (the other arcs of the output are not slower at the corner point)."""
    worst = {}
    for it in insts:
        if it.role != "timing" or it.point != "corner" or it.wave != "driver" or not it.res:
            continue
        for e in ("rise", "fall"):
            v = it.res.get(f"{e}_transition")
            if v is not None and v > worst.get((it.out, e), (-1, None))[0]:
                worst[(it.out, e)] = (v, it)
    out, seen = [], set()
    for (_, _), (_, it) in sorted(worst.items(), key=lambda x: x[0]):
        key = (it.out, it.rel, tuple(sorted(it.side.items())))
        if key in seen:
            continue
        seen.add(key)
        for load in maxcap_loads(loads):
            if load != loads[-1]:
                out.append(Inst("arc", "maxcap", it.out, it.rel, it.side, it.sense, "maxcap", "driver", slews[-1], load))
    return out


def leak_states(tt):
    return [dict(zip(tt["inputs"], vals)) for vals in itertools.product((0, 1), repeat=len(tt["inputs"]))]


def run_leakage(folder, corner, cells):
    """One DC operating point of every cell held in every input state (leak.sp): cells is a list of
    (cell, netlist, [state {pin: 0/1}]). Returns {(cell, state tuple): {"i_vdd", "i_vss", "vdd"}} (A):
    the current drawn from VDD (held-high inputs sit on the instance's own VDD, behind its ammeter)
    and the current delivered into VSS."""
    model, vdd, temp = CORNERS[corner]
    nets = sorted({str(n) for _, n, _ in cells})
    inst_txt, prints, keys = [], [], {}
    n = 0
    for cell, netlist, states in cells:
        ports = F.subckt_ports(netlist, cell)
        for st in states:
            k = f"k{n}"
            n += 1
            keys[k] = (cell, tuple(sorted(st.items())))
            what = f"{cell} held at " + (" ".join(f"{p}={v}" for p, v in st.items()) or "(no inputs)")
            inst_txt.append(tpl("static_inst.sp").substitute(k=k, what=what, cell=cell,
                                                             ports=" ".join(instance_nodes(ports, k, None, st))))
            prints.append(tpl("static_meas.sp").substitute(k=k))
    deck = tpl("leak.sp").substitute(model=model, includes="\n".join(f".include {x}" for x in nets), temp=temp,
                                     vdd=vdd, instances="\n".join(inst_txt), prints="\n".join(prints),
                                     what=f"{len(keys)} instances at {corner}")
    m = ngspice_meas(deck, folder, f"leak_{corner}")
    out = {}
    for k, key in keys.items():
        if f"{k}_id" not in m:
            raise BenchError(f"leakage {corner}: no current for {key} ({folder})")
        out[key] = {"i_vdd": m[f"{k}_id"], "i_vss": m[f"{k}_is"], "vdd": vdd}
    return out


def window(corner, edge_ns, load, role):
    return edge_ns + SETTLE_K[corner] * (0.5 + (40.0 if role == "maxcap" else 80.0) * load)


_tpl = {}


def tpl(name):
    if name not in _tpl:
        _tpl[name] = Template((HERE / name).read_text())
    return _tpl[name]


def edge_time(pts, frac, vdd, up):
    """Time (ns) at which a PWL edge [(t, V)] reaches `frac` of its swing."""
    lv = [(v / vdd if up else 1 - v / vdd) for _, v in pts]
    for (ta, _), (tb, _), fa, fb in zip(pts, pts[1:], lv, lv[1:]):
        if fa <= frac <= fb and fb > fa:
            return ta + (frac - fa) * (tb - ta) / (fb - fa)
    raise BenchError("edge_time: level not on the edge")


def cell_ports(netlist, cell):
    """The .subckt port list of `cell` from one netlist or the first of a list that defines it."""
    for n in ([netlist] if isinstance(netlist, (str, Path)) else netlist):
        if re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s", Path(n).read_text(), re.I | re.M):
            return F.subckt_ports(n, cell)
    raise BenchError(f"no .subckt {cell} in {netlist}")


def run_deck(folder, name, cell, netlist, corner, insts, shapes, stretch=1.0, cycle=False):
    """Simulate `insts` (switching instances of one cell) in one deck; fill each instance's .res
    (None when a measure failed or the output did not settle). cycle: also the energy over the whole
    input cycle from VDD and from the switching input (cycle_meas.sp)."""
    model, vdd, temp = CORNERS[corner]
    ports = cell_ports(netlist, cell)
    groups = {}  # (slew, wave) -> [instance numbers]
    for n, it in enumerate(insts):
        groups.setdefault((it.slew, it.wave), []).append(n)
    # One schedule: every group's input crosses 50 % at the same two instants (up at T50, down at
    # T50 + W), so that the outputs of all groups move together and share the simulator's short
    # steps; W is as long as the slowest instance needs to settle.
    edges = {}
    for key in groups:
        slew, wave = key
        p, _, _, end = F.edge_wave(wave, shapes, slew, vdd, 0.0, True)
        q, _, _, _ = F.edge_wave(wave, shapes, slew, vdd, 0.0, False)
        edges[key] = (edge_time(p, 0.5, vdd, True), edge_time(q, 0.5, vdd, False), end)
    lead = 0.05 + max(max(a, b) for a, b, _ in edges.values())
    w = max(window(corner, edges[key][2], insts[n].load, insts[n].role) for key, members in groups.items() for n in members) * stretch
    t50a, t50b = lead, lead + w
    t3 = t50b + w
    sources, inst_txt, meas_txt, sched, gmap = [], [], [], {}, {}
    for g, (key, members) in enumerate(sorted(groups.items())):
        slew, wave = key
        d_up, d_dn, _ = edges[key]
        p1, a1, b1, _ = F.edge_wave(wave, shapes, slew, vdd, t50a - d_up, True)
        p2, a2, b2, _ = F.edge_wave(wave, shapes, slew, vdd, t50b - d_dn, False)
        sched[g] = dict(t1=t50a - d_up, t2=t50b - d_dn, t3=t3, w=w, i1a=a1, i1b=b1, i2a=a2, i2b=b2)
        sources.append(f"* group {g}: {wave} input, slew {slew} ns (20-80 %)\n"
                       f"VG{g} g{g} 0 PWL(0 0 {F.pwl_text(p1 + p2)})")
        for n in members:
            gmap[n] = g
    tend = t3 + 0.01
    for n, it in enumerate(insts):
        k = f"k{n}"
        g = gmap[n]
        s = sched[g]
        e1 = "rise" if it.sense >= 0 else "fall"
        e2 = "fall" if e1 == "rise" else "rise"
        what = (f"{cell} {it.rel}->{it.out} side " + (" ".join(f"{p}={v}" for p, v in it.side.items()) or "-")
                + f" ({it.role}, {it.point}, {it.wave}, slew {it.slew} ns, load {it.load} pF)")
        out = f"o{k}_{it.out}"
        inst_txt.append(tpl("arc_inst.sp").substitute(k=k, what=what, gin=f"g{g}", ports=" ".join(
            instance_nodes(ports, k, it.rel, it.side)), cell=cell, out=out, load=F.fmt(it.load),
            extra="\n".join(f"CL{k}_{o} o{k}_{o} 0 {F.fmt(c)}p" for o, c in sorted(it.others.items()))))
        if it.sense == 0:  # no output moves: only the input charge is measured
            meas_txt.append(f"meas tran {k}_qa1 integ i(VI{k}) from={F.fmt(s['i1a'])}n to={F.fmt(s['i1b'])}n\n"
                            f"meas tran {k}_qa2 integ i(VI{k}) from={F.fmt(s['i2a'])}n to={F.fmt(s['i2b'])}n\n"
                            f"meas tran {k}_qf1 integ i(VI{k}) from={F.fmt(s['t1'])}n to={F.fmt(s['t2'])}n\n"
                            f"meas tran {k}_qf2 integ i(VI{k}) from={F.fmt(s['t2'])}n to={F.fmt(s['t3'])}n")
            continue
        meas_txt.append(tpl("arc_meas.sp").substitute(
            k=k, out=out, gin=f"g{g}", half=F.fmt(vdd / 2), e1=e1, e2=e2,
            t1=F.fmt(s["t1"]), t2=F.fmt(s["t2"]), t3=F.fmt(s["t3"]),
            t2m=F.fmt(s["t2"] - 0.1 * w), t3m=F.fmt(s["t3"] - 0.1 * w),
            i1a=F.fmt(s["i1a"]), i1b=F.fmt(s["i1b"]), i2a=F.fmt(s["i2a"]), i2b=F.fmt(s["i2b"])))
        if cycle:
            meas_txt.append(tpl("cycle_meas.sp").substitute(k=k, gin=f"g{g}", t1=F.fmt(s["t1"]), t3=F.fmt(s["t3"])))
    deck = tpl("arcs.sp").substitute(
        what=f"{cell} at {corner}: {len(insts)} instances", model=model, temp=temp, vdd=vdd,
        includes="\n".join(f".include {x}" for x in ([netlist] if isinstance(netlist, (str, Path)) else netlist)),
        reltol=RELTOL, sources="\n".join(sources), instances="\n".join(inst_txt), measures="\n".join(meas_txt),
        tstep=F.fmt(TSTEP_PS), tend=F.fmt(tend), tmax=F.fmt(TSTEP_PS))
    m = ngspice_meas(deck, folder, name)
    for n, it in enumerate(insts):
        k = f"k{n}"
        it.res = None
        qa1, qa2, scale = ("qf1", "qf2", vdd) if it.role == "capf" else ("qa1", "qa2", 0.6 * vdd)
        if it.sense == 0:
            if f"{k}_{qa1}" in m and f"{k}_{qa2}" in m:
                it.res = {"rise_capacitance": m[f"{k}_{qa1}"] / scale * 1e15,
                          "fall_capacitance": -m[f"{k}_{qa2}"] / scale * 1e15}
            continue
        need = [f"{k}_{x}" for x in ("l0", "l1", "m1", "l2", "m2", "d1", "d2", "s1", "s2", "pd1", "pv1", "pd2",
                                     "pv2", "qa1", "qa2", "qf1", "qf2")]
        if not all(x in m for x in need):
            continue
        l0, l1, m1, l2, m2 = (m[f"{k}_{x}"] for x in ("l0", "l1", "m1", "l2", "m2"))
        up1 = it.sense > 0
        if (l1 > vdd / 2) != up1 or (l2 > vdd / 2) == up1:
            continue  # the output did not go where the Verilog model says
        if not all(settled(a, b, vdd, it.role) for a, b in ((l1, m1), (l2, m2))):
            continue
        e1 = "rise" if up1 else "fall"
        e2 = "fall" if up1 else "rise"
        half_cv2 = it.load * 1e-12 * vdd * vdd / 2
        en1 = vdd * (m[f"{k}_pd1"] + m[f"{k}_pv1"]) / 2 - half_cv2
        en2 = vdd * (m[f"{k}_pd2"] + m[f"{k}_pv2"]) / 2 - half_cv2
        it.res = {f"cell_{e1}": m[f"{k}_d1"] * 1e9, f"cell_{e2}": m[f"{k}_d2"] * 1e9,
                  f"{e1}_transition": m[f"{k}_s1"] * 1e9, f"{e2}_transition": m[f"{k}_s2"] * 1e9,
                  f"{e1}_power": en1 * 1e15, f"{e2}_power": en2 * 1e15,
                  "rise_capacitance": m[f"{k}_{qa1}"] / scale * 1e15,
                  "fall_capacitance": -m[f"{k}_{qa2}"] / scale * 1e15,
                  "levels": [round(l0, 4), round(l1, 4), round(l2, 4)],
                  "vdd_energy": [vdd * m[f"{k}_pd1"] * 1e15, vdd * m[f"{k}_pd2"] * 1e15],
                  "vss_energy": [vdd * m[f"{k}_pv1"] * 1e15, vdd * m[f"{k}_pv2"] * 1e15]}
        if cycle:
            if f"{k}_ein" not in m or f"{k}_pdc" not in m:
                it.res = None
                continue
            it.res["cycle_vdd_energy"] = vdd * m[f"{k}_pdc"] * 1e15
            it.res["cycle_input_energy"] = m[f"{k}_ein"] * 1e15


def settled(v_end, v_before, vdd, role):
    """Whether an output level at the end of a window (v_end; v_before a tenth of the window earlier)
    has settled (see RAIL_SETTLE, WEAK_SETTLE; 1 % for the max_capacitance loads and the pin-capacitance
    instances, which use no output energy)."""
    if role in ("maxcap", "cap", "capf"):
        return abs(v_end - v_before) < 0.01 * vdd
    rail = vdd if v_end > vdd / 2 else 0.0
    if abs(v_end - rail) < 0.1 * vdd:
        return abs(v_end - rail) < RAIL_SETTLE * vdd or abs(v_end - v_before) < RAIL_SETTLE * vdd
    return abs(v_end - v_before) < WEAK_SETTLE * vdd


def instance_nodes(ports, k, rel, held):
    """The nodes of instance k's ports: its own VDD (dk) and VSS (sk) behind ammeters, the switching
    input `rel` (ik, behind its ammeter), every held input on dk or sk, every output on its own node."""
    nodes = []
    for p in ports:
        q = p.upper()
        if q == "VDD":
            nodes.append(f"d{k}")
        elif q == "VSS":
            nodes.append(f"s{k}")
        elif q == rel:
            nodes.append(f"i{k}")
        elif q in held:
            nodes.append(f"d{k}" if held[q] else f"s{k}")
        else:
            nodes.append(f"o{k}_{q}")  # an output: open unless a load is put on it
    return nodes


def ngspice_meas(deck_text, folder, name):
    """Run one deck (the kit's .spiceinit beside it, one thread); {measure: value}. A measure that
    failed is absent (the caller decides); any other error stops the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    init = F.SPICEINIT.read_text() + "\nset num_threads=1\n"
    if not (folder / ".spiceinit").exists() or (folder / ".spiceinit").read_text() != init:
        tmp = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        tmp.write_text(init)
        tmp.replace(folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(F.PDK_ROOT), OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines()
           if ("rror" in l and "measure" not in l and "meas tran" not in l) or ("Warning" in l and "ignored" in l)]
    if p.returncode != 0 or bad:
        raise BenchError(f"ngspice on {folder / name}.sp: {' | '.join(bad[:3]) or 'exit %d' % p.returncode}")
    return {k.lower(): float(v) for k, v in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", p.stdout, re.M)}


def deck_key(it):
    """Instances that may share a deck: one slew (both input waveforms)."""
    return it.slew


# Instances per deck: the deck is as slow as the union of its instances' time steps, so a deck of
# instances whose outputs move at different times costs more than they do apart (measured on mfa_x1:
# 36 instances 29 s in one deck, 13 s one per deck), while a deck of a small cell is mostly ngspice's
# start (inv_x1, xor2_x1: one deck is fastest). So a deck holds at most DECK_DEVICES transistors'
# worth of instances (at least one), the two input waveforms of an arc side by side.
DECK_DEVICES = 40


def measure_decks(folder, cell, netlist, corner, insts, shapes, submit, cycle=False, key=deck_key, devices=1,
                  tag=""):
    """Split the switching instances of one cell at one corner into decks (`key`, then at most
    DECK_DEVICES / devices instances each) and run them through `submit` (a thread pool's); a deck's
    instances that did not settle are run again in a window three times longer, at most RETRIES
    times. Each future gives the number of ngspice runs."""
    by = {}
    for it in insts:
        by.setdefault(key(it), []).append(it)
    per = max(1, DECK_DEVICES // max(1, devices))

    def run(name, members):
        todo, stretch = list(members), 1.0
        for attempt in range(RETRIES + 1):
            run_deck(folder, name + (f"_retry{attempt}" if attempt else ""), cell, netlist, corner, todo, shapes,
                     stretch, cycle)
            todo = [it for it in todo if it.res is None]
            if not todo:
                return attempt + 1
            stretch *= 3
        it = todo[0]
        raise BenchError(f"{cell} {corner}: {len(todo)} instances never settled or a measure failed (first: "
                         f"{it.rel}->{it.out} {it.side} {it.point} {it.wave}; {folder}/{name}*)")
    futures = []
    for i, (_, members) in enumerate(sorted(by.items(), key=lambda x: str(x[0]))):
        for j in range(0, len(members), per):
            futures.append(submit(run, f"{corner}{tag}_{i}_{j // per}", members[j:j + per]))
    return futures
