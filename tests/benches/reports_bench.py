"""Independent routes to the figures of reports/compare.md, reports/swing.md and reports/area.md,
written from the reports' headers (the conditions they state), not from flow/compare.py,
flow/swing_report.py or flow/area_report.py:

- compare: each lab's graded arc (check.spec delay_arc, delay_when) on the arcs bench at typ, 0.1 ns
  20-80 % input slew, 10 fF on the graded output, a linear ramp of slew / 0.6, the other outputs open
  (COMPARE_VARIANTS says why); the kit side is the kit's schematic netlists wired as the lab's
  kit_wiring in a subcircuit of the lab's own pins.
  Energy: VDD's plus the switching input source's over the whole input cycle, load included.
- swing: walk.sp at the slow corner (mos_ss, 1.08 V, 125 C), 2 fF on every output, 2 ns per vector,
  an Euler circuit over the directed input cube (every vector, every single-input change both ways);
  each output's level read at the end of every vector.
- area: the prBoundary (189/4) of build/gds/<lab>.gds and of the kit's cells in the kit's GDS, read
  with klayout.db; transistor counts from labs/<lab>/cell.cdl and the kit's schematic netlist.
"""
import re

import figures as F
import libbench as B

ROOT = F.ROOT
KIT_GDS = F.KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
COMPARE = {"corner": "typ", "slew": 0.1, "load": 0.01}
SWING = {"corner": "slow", "load": 0.002, "vector_ns": 2.0, "ramp_ns": 0.05}


def spec(lab):
    """check.spec as {key: [values]} (comments cut)."""
    out = {}
    for line in (ROOT / "labs" / lab / "check.spec").read_text().splitlines():
        line = line.split("#")[0].strip()
        if ":" in line:
            k, v = line.split(":", 1)
            out.setdefault(k.strip(), []).append(v.strip())
    return out


def cell_of(lab):
    return spec(lab)["cell"][0]


# ---------------------------------------------------------------------------------------------
# compare.md

def kit_parts(text):
    return [p.strip() for p in re.split(r"\s*\+\s*", text) if p.strip()]


def kit_combo(lab, ins, outs, folder):
    """A subcircuit kit_<lab> (ports: the lab's inputs, outputs, VDD, VSS) of the kit's cells wired as
    check.spec's kit_wiring says; written to folder/kit_<lab>.sp. Returns (path, subckt name)."""
    wiring = spec(lab)["kit_wiring"][0]
    name = f"kit_{lab}"
    lines = [f"* {lab}: {wiring}", f".subckt {name} {' '.join(ins + outs)} VDD VSS"]
    for i, part in enumerate(x.strip() for x in wiring.split(";") if x.strip()):
        w = part.split()
        kcell, conns = w[0], dict(x.split("=") for x in w[1:])
        kports = F.subckt_ports(F.KIT_SPICE, kcell)
        nodes = []
        for p in kports:
            if p.upper() in ("VDD", "VSS"):
                nodes.append(p.upper())
            elif p in conns:
                nodes.append(conns[p])
            else:
                raise B.BenchError(f"{lab}: kit_wiring leaves {kcell} pin {p} open")
        lines.append(f"Xk{i} {' '.join(nodes)} {kcell}")
    lines += [f".ends {name}", ""]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"kit_{lab}.sp"
    path.write_text("\n".join(lines))
    return path, name


# The variants of the compare bench: input waveform / the other outputs' loads. compare.md's header
# states neither; of the four (linear or driver input, other outputs open or loaded with 10 fF), a
# linear ramp with the other outputs open reproduced 118 of its 119 delay and energy figures, the
# driver shape 77 (reports/benches.md at the time of writing), so only that one runs.
COMPARE_VARIANTS = [("linear", False)]


def compare_plan(lab, tt):
    """The graded arc's instances: [(variant, Inst)] for each COMPARE_VARIANTS (waveform, the other
    outputs loaded with the same 10 fF or open)."""
    s = spec(lab)
    rel, out = [x.strip() for x in s["delay_arc"][0].split("->")]
    side = {p: 0 for p in tt["inputs"] if p != rel}
    for w in " ".join(s.get("delay_when", [])).split():
        p, v = w.split("=")
        side[p] = int(v)
    st0 = tuple(side.get(p, 0) if p != rel else 0 for p in tt["inputs"])
    st1 = tuple(side.get(p, 0) if p != rel else 1 for p in tt["inputs"])
    a, b = tt["rows"][st0][out], tt["rows"][st1][out]
    if a == b:
        raise B.BenchError(f"{lab}: the graded arc {rel} -> {out} does not move in state {side}")
    sense = +1 if b == 1 else -1
    res = []
    others = [o for o in tt["outputs"] if o != out]
    for wave, loaded in COMPARE_VARIANTS:
        if loaded and not others:
            continue
        it = B.Inst("arc", "compare", out, rel, side, sense, "compare", wave, COMPARE["slew"], COMPARE["load"])
        if loaded:
            it.others = {o: COMPARE["load"] for o in others}
        res.append((f"{wave}/{'others_loaded' if loaded else 'others_open'}", it))
    return rel, out, side, res


# ---------------------------------------------------------------------------------------------
# swing.md

def euler_walk(n):
    """Input vectors (tuples of n bits) of a closed walk over the directed n-cube that takes every
    single-bit change in both directions once (Hierholzer), from all zeros."""
    if n == 0:
        return [()]
    left = {v: list(range(n)) for v in range(2 ** n)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if left[v]:
            b = left[v].pop(0)
            stack.append(v ^ (1 << b))
        else:
            path.append(stack.pop())
    path.reverse()
    return [tuple((v >> (n - 1 - i)) & 1 for i in range(n)) for v in path]


def run_walk(folder, lab, tt, netlist):
    corner = SWING["corner"]
    model, vdd, temp = B.CORNERS[corner]
    cell = cell_of(lab)
    ins, outs = tt["inputs"], tt["outputs"]
    walk = euler_walk(len(ins))
    T, r = SWING["vector_ns"], SWING["ramp_ns"]
    sources = []
    for i, p in enumerate(ins):
        pts = [(0.0, walk[0][i] * vdd)]
        for k in range(1, len(walk)):
            if walk[k][i] != walk[k - 1][i]:
                t0 = k * T
                pts += [(t0, walk[k - 1][i] * vdd), (t0 + r, walk[k][i] * vdd)]
        sources.append(f"V{p} in_{p} 0 PWL({F.pwl_text(pts)})")
    ports = []
    for p in F.subckt_ports(netlist, cell):
        q = p.upper()
        ports.append({"VDD": "vdd", "VSS": "vss"}.get(q) or (f"in_{q}" if q in ins else f"out_{q}"))
    loads = [f"CL{o} out_{o} 0 {F.fmt(SWING['load'])}p" for o in outs]
    meas = []
    for k in range(len(walk)):
        at = (k + 1) * T - 0.01
        for o in outs:
            meas.append(f"meas tran v{o}_{k} find v(out_{o}) at={F.fmt(at)}n")
    tend = len(walk) * T
    deck = B.tpl("walk.sp").substitute(
        what=f"{cell}: {len(walk)} vectors of {T} ns at {corner}", model=model, netlist=netlist, temp=temp,
        vdd=vdd, sources="\n".join(sources), ports=" ".join(ports), cell=cell, loads="\n".join(loads),
        tstep=F.fmt(B.TSTEP_PS), tend=F.fmt(tend), tmax=F.fmt(B.TSTEP_PS), measures="\n".join(meas))
    m = B.ngspice_meas(deck, folder, f"walk_{lab}")
    res = {}
    for o in outs:
        hi, lo, logic = None, None, True
        for k, vec in enumerate(walk):
            key = f"v{o.lower()}_{k}"
            if key not in m:
                raise B.BenchError(f"walk {lab}: no level for {o} at vector {k} ({folder})")
            v = m[key]
            want = tt["rows"][vec][o]
            if want:
                hi = v if hi is None else min(hi, v)
            else:
                lo = v if lo is None else max(lo, v)
            logic &= (v > vdd / 2) == bool(want)
        res[o] = {"worst_high": hi, "worst_low": lo, "logic": logic, "vectors": len(walk)}
    # where each output ends after an unbounded wait: one instance per input vector, DC (no output load),
    # read off a two-point sweep of a source that touches nothing
    vecs = sorted(tt["rows"])
    lines = [f"* Swarl bench 'walk', settled levels: {cell} at {corner}, DC, one instance per input vector",
             f".lib cornerMOSlv.lib {model}", f".include {netlist}", f".temp {temp}",
             ".option reltol=1e-4 abstol=1e-14 seed=1", f"VDD vdd 0 {vdd}", "VSS vss 0 0", "VDUMMY dummy 0 0",
             "RDUMMY dummy 0 1"]
    for k, vec in enumerate(vecs):
        nodes = []
        for p in F.subckt_ports(netlist, cell):
            q = p.upper()
            nodes.append({"VDD": "vdd", "VSS": "vss"}.get(q) or
                         (("vdd" if vec[ins.index(q)] else "vss") if q in ins else f"out{k}_{q}"))
        lines.append(f"X{k} {' '.join(nodes)} {cell}")
        if not ins:  # a tie cell: the walk's DC load, as its capacitor is none
            lines += [f"RL{k}_{o} out{k}_{o} {'vss' if tt['rows'][vec][o] else 'vdd'} 1Meg" for o in outs]
    lines += [".dc VDUMMY 0 1 1", ".control", "run"]
    lines += [f"meas dc s{o.lower()}_{k} find v(out{k}_{o}) at=0.5" for k in range(len(vecs)) for o in outs]
    lines += [".endc", ".end", ""]
    m = B.ngspice_meas("\n".join(lines), folder, f"settled_{lab}")
    for o in outs:
        hi, lo = None, None
        for k, vec in enumerate(vecs):
            key = f"s{o.lower()}_{k}"
            if key not in m:
                raise B.BenchError(f"walk {lab}: no settled level for {o} at vector {vec} ({folder})")
            if tt["rows"][vec][o]:
                hi = m[key] if hi is None else min(hi, m[key])
            else:
                lo = m[key] if lo is None else max(lo, m[key])
        res[o].update(settled_high=hi, settled_low=lo)
    return {"cell": cell, "corner": corner, "vdd": vdd, "outputs": res}


# ---------------------------------------------------------------------------------------------
# area.md

def boundaries(gds, names):
    """{cell: (width um, height um)} of each named cell's prBoundary (189/4) in `gds`."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(189, 4)
    out = {}
    for n in names:
        c = ly.cell(n)
        if c is None or li is None:
            raise B.BenchError(f"{gds}: no cell {n} or no prBoundary layer")
        box = db.Region(c.begin_shapes_rec(li)).bbox()
        if box.empty():
            raise B.BenchError(f"{gds}: {n} has no prBoundary")
        out[n] = (box.width() * ly.dbu, box.height() * ly.dbu)
    return out


def device_count(netlist_text, cell):
    m = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\b.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not m:
        return None
    return sum(1 for l in m.group(0).splitlines() if re.match(r"^\s*[MX]", l, re.I))


def area_figures(labs):
    kit_text = F.KIT_SPICE.read_text()
    out = {}
    for lab in labs:
        cell = cell_of(lab)
        w, h = boundaries(ROOT / "build" / "gds" / f"{lab}.gds", [cell])[cell]
        cdl = ROOT / "labs" / lab / "cell.cdl"
        t = device_count(cdl.read_text(), cell) if cdl.exists() else 0
        kit = spec(lab).get("kit", [""])[0]
        parts = kit_parts(kit) if kit else []
        kb = boundaries(KIT_GDS, sorted(set(parts))) if parts else {}
        kit_t = [device_count(kit_text, p) for p in parts]
        out[cell] = {"lab": lab, "w_um": w, "h_um": h, "area_um2": w * h, "t": t, "kit": parts,
                     "kit_area_um2": sum(kb[p][0] * kb[p][1] for p in parts) if parts else None,
                     "kit_t": sum(kit_t) if parts and all(x is not None for x in kit_t) else None}
    return out
