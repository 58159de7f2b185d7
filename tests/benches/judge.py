"""The Liberty benches' judging half: the figures measured by tests/benches/libdriver.py (liberty.json)
against Liberty text (the committed Swarl files, the kit's for the calibration, or damaged copies) and
against the reports (compare.md, swing.md, area.md). Pure Python, no simulation: a damaged copy is
judged on the same measured figures.

Every comparison is a row {corner, cell, entry, what, measured, liberty, ratio, tol, ok, ...}.
Tolerances (TOL, and the notes beside each) come from the calibration on the kit's own inv_1, buf_1
and xor2_1 (schematic netlists against the kit's Liberty at typ, slow and fast: reports/benches.md
lists every ratio); each is tight enough to catch a factor of 2, a swapped rise and fall (where the
two differ by more than the tolerance), a flipped sense and a min-sized max_capacitance.
"""
import functools
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import libparse  # noqa: E402  (the Liberty reader; allowed)

KIT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LIBS = {c: KIT / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{n}.lib"
            for c, n in (("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"), ("fast", "fast_1p32V_m40C"))}
SWARL_LIBS = {c: ROOT / "lib" / f"swarl_{c}.lib" for c in ("typ", "slow", "fast")}
VDD = {"typ": 1.2, "slow": 1.08, "fast": 1.32}

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
CAPS = ("rise_capacitance", "fall_capacitance")
ENTRY_TYPES = TIMING + POWER + ("leakage",) + CAPS + ("capacitance", "timing_sense", "arcs", "function",
                                                      "max_capacitance")

POINTS = ("interior", "corner", "between")
# A cell of more than FULL_ARCS timing arcs (the 4:2 compressor: 144, every input in each of its side
# states) is benched on a fixed part of them, so that `make test` keeps to its time (targets.toml
# test-time): every arc at the corner point (where the max_capacitance check takes the worst of them),
# with the driver's edge, and every third arc of each (input, output) pair (its arcs in binary order of
# the other inputs: the first, fourth, seventh ...) at all three points with the driver's edge, and the
# linear ramp beside it at the interior point (every arc of a smaller cell: both edges at all three). Every timing group is then judged at the corner point and about a third
# of each pair's at all three; what the plan holds is measured and judged in full (a planned point
# that is missing fails). FULL_ARCS: the most arcs of any cell before it (mfa_x1, fatg_x1: 18).
FULL_ARCS = 18


def plan_ranks(inputs, arcs):
    """{(out, rel, frozenset(side.items())): rank}: each arc's place among the arcs of its (input,
    output) pair, side states in binary order of the other inputs (in `inputs` order). arcs: (out,
    rel, side {other input: 0/1})."""
    by = {}
    for out, rel, side in arcs:
        key = int("".join(str(side[p]) for p in inputs if p != rel) or "0", 2)
        by.setdefault((out, rel), []).append((key, frozenset(side.items())))
    return {(o, r, st): k for (o, r), lst in by.items() for k, (_key, st) in enumerate(sorted(lst))}


def planned_points(n_arcs, rank):
    """The table points at which the bench measures an arc of rank `rank` (plan_ranks) of a cell with
    n_arcs timing arcs."""
    return POINTS if n_arcs <= FULL_ARCS or rank % 3 == 0 else ("corner",)


def planned_waves(n_arcs, rank, point, waves=("driver", "linear")):
    """The input waveforms at `point`: both for a cell of at most FULL_ARCS arcs; for a larger one the
    driver's edge (the one judged) alone, and the linear ramp (recorded beside it) as well at the
    interior point of the arcs measured at all three."""
    if n_arcs <= FULL_ARCS or (point == "interior" and len(planned_points(n_arcs, rank)) == len(POINTS)):
        return waves
    return waves[:1]


# ---------------------------------------------------------------------------------------------
# Tolerances, from the calibration (kit inv_1, buf_1, xor2_1, schematic netlists, driver-shaped
# input, against the kit's own Liberty, at typ, slow and fast; every ratio is in reports/benches.md).
#
# Delays and transitions: 5 %. The calibration gives 0.979-1.017 over every arc, point and corner
# (the point between grid points includes the Liberty's own bilinear interpolation error). A linear
# ramp puts the kit's inv_1 and xor2_1 up to 18 % short (0.82-1.01; buf_1's first stage reshapes any
# edge), and a factor of 2 is far outside. At the interior point each edge's measurement lies 5-51 %
# (delays) and 13-158 % (transitions) from the other edge's table on every calibration arc but the
# fast inv_1's delays (3 %), so a swapped rise and fall fails.
TOL_TIMING = 0.05
# Internal energy per edge: |measured - Liberty| <= 15 % of the Liberty value + 0.2 % of C_load V^2.
# The calibration gives 0.96-1.15 where the energy is a fair share of C V^2 (interior and between
# points); at the corner point (0.3 pF) the internal energy is only 1 % of the load's C V^2 and the
# kit's tables sit up to 0.1 % of C V^2 below the bench (slow inv_1: 1.75 fJ against 1.22 fJ, C V^2
# = 350 fJ: the kit's window seems to stop before the output settles), so the floor is twice that
# share (0.86 fJ at 0.3 pF and 1.2 V; 0.11 fJ at 0.039 pF). The kit's own tables also move by 5-10 %
# between neighbouring points. A factor of 2 fails on every calibration row.
TOL_POWER_REL = 0.15
TOL_POWER_CV2 = 0.002
# Leakage: 15 % + 0.5 pW. The calibration gives 0.93-0.995 (the kit's is a little higher at every
# state and corner); a factor of 2 is far outside.
TOL_LEAK = 0.15
TOL_LEAK_ABS_PW = 0.5  # a floor for states that leak next to nothing (xor3pg_x1 A&B&C: 0.02 pW)
# Pin capacitance: 10 %. The kit's cells: a 0.03 ns (20-80 %) input edge, all outputs loaded with the
# interior load, the input's charge over its 20-80 % (libbench.CAP_SLEW says why that edge): the
# calibration gives 0.91-1.08 over inv_1, buf_1 and xor2_1 at the three corners; a factor of 2 is far
# outside. Swarl's cells are held to their Liberty's own convention (cap_role "capf": the charge over
# the whole edge, outputs at the smallest table load), measured in the same decks. The kit's rise and
# fall capacitances differ by 1-4 %, within it: a swap there is harmless and not caught; over a whole
# edge Swarl's CMOS inputs take in and give back the same charge (rise = fall), where a swap is
# harmless too; its pass-gate inputs with a DC path differ per edge, where a swap fails.
TOL_CAP = 0.10
# max_capacitance: at the pin's max_capacitance and the largest table slew, the output transition
# (driver input, worst arc and edge of the pin; piecewise linear between the measured loads: the
# smallest and largest table load and 4 x the largest) must not exceed default_max_transition by more
# than the timing tolerance, and must reach at least MAXCAP_FLOOR of it unless max_capacitance is the
# characterizer's cap, 4 x the largest table load. The kit's cells reach 0.31-1.04 of it at their
# max_capacitance (0.3 pF at every corner; buf_1 at fast is the lowest), 0.023-0.13 at 0.001 pF, so a
# min-sized max_capacitance fails. At slow the kit's own xor2_1 tables put 3.88 ns there (1.55 of the
# limit): the kit sets max_capacitance once for all corners; the bench agrees with its tables
# (lib_transition), and the calibration test accepts that one row on that ground.
MAXCAP_FLOOR = 0.25

TOL = {"cell_rise": TOL_TIMING, "cell_fall": TOL_TIMING, "rise_transition": TOL_TIMING,
       "fall_transition": TOL_TIMING, "rise_power": TOL_POWER_REL, "fall_power": TOL_POWER_REL,
       "leakage": TOL_LEAK, "rise_capacitance": TOL_CAP, "fall_capacitance": TOL_CAP, "capacitance": TOL_CAP}


# ---------------------------------------------------------------------------------------------
# Liberty boolean expressions

def expr_eval(text, env):
    """Evaluate a Liberty function / when string (! ' & * space | + ^ parentheses 0 1) in env."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]", text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            v = not atom()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"bad expression {text!r}")
        elif t in ("0", "1"):
            v = t == "1"
        else:
            if t not in env:
                raise KeyError(f"{t} in {text!r}")
            v = bool(env[t])
        while peek() == "'":
            take()
            v = not v
        return v

    def andx():
        v = atom()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            v = atom() and v
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v = v != andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v = xorx() or v
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"bad expression {text!r}")
    return v


# ---------------------------------------------------------------------------------------------
# measured figures

def truth_rows(cellm):
    ins = cellm["inputs"]
    return [({**dict(zip(ins, map(int, k))), **v}) for k, v in cellm["truth"].items()]


def sensitized(cellm):
    """{(out, rel, side tuple): sense} from the truth table."""
    ins, rows = cellm["inputs"], cellm["truth"]
    out = {}
    for rel in ins:
        others = [p for p in ins if p != rel]
        for k, v in rows.items():
            st = dict(zip(ins, map(int, k)))
            if st[rel] != 0:
                continue
            k1 = "".join(str(1 if p == rel else st[p]) for p in ins)
            for o in cellm["outputs"]:
                if v[o] != rows[k1][o]:
                    out[(o, rel, tuple((p, st[p]) for p in others))] = +1 if rows[k1][o] == 1 else -1
    return out


def cap_role(cell):
    """The pin-capacitance instances a cell's Liberty is held to: the kit's cells to the kit's convention
    ("cap": 20-80 % at the interior load), Swarl's to its Liberty's (the header; "capf": the whole edge
    at the smallest table load)."""
    return "cap" if cell.startswith("sg13g2_") else "capf"


def inst_index(cellm, corner, cell):
    """{(out, rel, frozenset of the side state's (input, value) pairs, point, wave): res} of the timing
    instances; plus the max_capacitance ones. The side state is a set, not a tuple: the truth table's
    states (sensitized, covered_states) list the other inputs in the cell's input order, which is not
    their sorted order for every cell (the 4:2 compressor's X1 X2 X3 X4 CI)."""
    idx, maxcap, caps = {}, [], []
    for it in cellm["corners"][corner]["instances"]:
        side = frozenset(it["side"].items())
        if it["role"] == "timing":
            idx[(it["out"], it["rel"], side, it["point"], it["wave"])] = it
        elif it["role"] == "maxcap":
            maxcap.append(it)
        elif it["role"] == cap_role(cell) and it["res"]:
            caps.append(it)
    return idx, maxcap, caps


# ---------------------------------------------------------------------------------------------
# Liberty side

@functools.lru_cache(maxsize=8)
def lib_cells(text):
    return libparse.cells(libparse.parse(text))


@functools.lru_cache(maxsize=4)
def read(path):
    return Path(path).read_text()


@functools.lru_cache(maxsize=8)
def subset(text, cells):
    """The Liberty text with only the named cells (tuple) kept: the header and each cell group, found by
    brace matching (the kit's file holds every kit cell; judging, and damaging, three of them is enough)."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        return text
    out = [text[:first.start()]]
    for c in cells:
        m = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(c) + r"\"?\s*\)\s*\{", text, re.M)
        if not m:
            continue
        depth, i = 1, m.end()
        while depth:
            j = min(x for x in (text.find("{", i), text.find("}", i)) if x >= 0)
            depth += 1 if text[j] == "{" else -1
            i = j + 1
        out.append(text[m.start():i] + "\n")
    return "".join(out) + "}\n"


def kit_text(doc, corner):
    return subset(read(KIT_LIBS[corner]), tuple(kit_cells(doc, corner)))


def lib_attr(text, name):
    m = re.search(r"^\s*" + name + r"\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
    return float(m.group(1)) if m else None


def interp(group, kind, slew, load):
    return libparse.interp(libparse.table(libparse.sub(group, kind)[0]), slew, load)


def row(corner, cell, entry, what, measured, liberty, tol, ok=None, **extra):
    ratio = (measured / liberty) if (isinstance(measured, (int, float)) and isinstance(liberty, (int, float))
                                    and liberty) else None
    if ok is None:
        ok = ratio is not None and abs(ratio - 1) <= tol
    r = {"corner": corner, "cell": cell, "entry": entry, "what": what, "measured": measured, "liberty": liberty,
         "ratio": None if ratio is None else round(ratio, 4), "tol": tol, "ok": bool(ok)}
    r.update(extra)
    return r


def covered_states(cellm, rel, when):
    """Side states (tuples) of `rel` that a `when` (or None) covers."""
    ins = cellm["inputs"]
    others = [p for p in ins if p != rel]
    out = []
    for bits in sorted({tuple(int(k[ins.index(p)]) for p in others) for k in cellm["truth"]}):
        side = dict(zip(others, bits))
        if when is None:
            out.append(tuple(side.items()))
            continue
        env = {**side}
        # a when may name the related pin: take it as both values (it must not matter)
        try:
            if expr_eval(when, env):
                out.append(tuple(side.items()))
        except KeyError:
            if all(expr_eval(when, {**env, rel: v}) for v in (0, 1)):
                out.append(tuple(side.items()))
    return out


def judge_cell(doc, cell, corner, libtext_cells, lib_text):
    """Every comparison of one cell at one corner against one Liberty (parsed cells, raw text)."""
    cellm = doc["cells"][cell]
    cm = cellm["corners"].get(corner)
    rows = []
    if cm is None:
        return rows
    lc = libtext_cells.get(cell)
    if lc is None:
        return [row(corner, cell, "arcs", "cell missing from the Liberty", None, None, 0, ok=False)]
    vdd = VDD[corner]
    pts = {k: tuple(v) for k, v in cm["points"].items()}
    idx, maxcap, capinst = inst_index(cellm, corner, cell)
    sens = sensitized(cellm)
    ranks = plan_ranks(cellm["inputs"], [(o, r, dict(st)) for o, r, st in sens])
    pins = {p["name"]: p for p in libparse.sub(lc, "pin")}
    truth = truth_rows(cellm)
    covered_arcs = set()
    # --- outputs: function, timing groups (values, sense, when), internal power, max_capacitance
    for o in cellm["outputs"]:
        pin = pins.get(o)
        if pin is None:
            rows.append(row(corner, cell, "function", f"output {o} missing", None, None, 0, ok=False))
            continue
        fn = pin["attrs"].get("function")
        if fn is not None:
            bad = [r for r in truth if bool(expr_eval(fn, r)) != bool(r[o])]
            rows.append(row(corner, cell, "function", f"{o} = {fn} against the Verilog model", len(bad), 0, 0,
                            ok=not bad, note=f"{len(bad)} of {len(truth)} vectors differ"))
        tgs = libparse.sub(pin, "timing")
        by_rel = {}
        for tg in tgs:
            by_rel.setdefault(tg["attrs"].get("related_pin"), []).append(tg)
        for tg in tgs:
            rel, when = tg["attrs"].get("related_pin"), tg["attrs"].get("when")
            sense = tg["attrs"].get("timing_sense")
            states = covered_states(cellm, rel, when)
            live = [s for s in states if (o, rel, s) in sens]
            label = f"{rel}->{o}" + (f" when {when}" if when else "")
            default_copy = when is None and any(t["attrs"].get("when") for t in by_rel[rel])
            # sense and when against the Verilog model
            senses = {sens[(o, rel, s)] for s in live}
            want = ("positive_unate" if senses == {1} else "negative_unate" if senses == {-1} else
                    "non_unate" if senses else None)
            ok = bool(live) and (len(live) == len(states) or when is None) and sense == want
            rows.append(row(corner, cell, "timing_sense", label, want, sense, 0, ok=ok,
                            note=f"{len(live)} of {len(states)} covered states sensitized"))
            for s in live:
                covered_arcs.add((o, rel, s))
            if not live:
                continue
            for kind in TIMING:
                if not libparse.sub(tg, kind):
                    continue
                for pname, (slew, load) in pts.items():
                    lv = interp(tg, kind, slew, load)
                    cands = []
                    for s in live:
                        it = idx.get((o, rel, frozenset(s), pname, "driver"))
                        lin = idx.get((o, rel, frozenset(s), pname, "linear"))
                        if it and it["res"] and kind in it["res"]:
                            cands.append((it["res"][kind], lin["res"].get(kind) if lin and lin["res"] else None, s))
                    if not cands:
                        if not any(pname in planned_points(len(sens), ranks[(o, rel, frozenset(s))]) for s in live):
                            continue  # a point the fixed plan of a cell of many arcs leaves out (planned_points)
                        rows.append(row(corner, cell, kind, f"{label} {pname}", None, lv, TOL[kind], ok=False,
                                        note="not measured (the edge does not exist in the model)"))
                        continue
                    if default_copy:  # the default arc of a state-dependent pin copies one state
                        m, lin, s = min(cands, key=lambda c: abs(c[0] / lv - 1) if lv else 1e9)
                    else:
                        m, lin, s = max(cands, key=lambda c: c[0])
                    rows.append(row(corner, cell, kind, f"{label} {pname}", m, lv, TOL[kind], point=pname,
                                    slew=slew, load=load, linear=lin,
                                    linear_ratio=None if lin is None or not lv else round(lin / lv, 4)))
        for ip in libparse.sub(pin, "internal_power"):
            rel, when = ip["attrs"].get("related_pin"), ip["attrs"].get("when")
            states = covered_states(cellm, rel, when)
            live = [s for s in states if (o, rel, s) in sens]
            label = f"{rel}->{o}" + (f" when {when}" if when else "")
            default_copy = when is None and any(g["attrs"].get("when") for g in libparse.sub(pin, "internal_power")
                                                if g["attrs"].get("related_pin") == rel)
            for kind in POWER:
                if not libparse.sub(ip, kind) or not live:
                    continue
                for pname, (slew, load) in pts.items():
                    lv = interp(ip, kind, slew, load) * 1e3  # pJ -> fJ
                    cands = [idx[(o, rel, frozenset(s), pname, "driver")]["res"][kind] for s in live
                             if idx.get((o, rel, frozenset(s), pname, "driver"))
                             and idx[(o, rel, frozenset(s), pname, "driver")]["res"]]
                    if not cands:
                        continue
                    tol_abs = TOL_POWER_REL * abs(lv) + TOL_POWER_CV2 * load * 1e-12 * vdd * vdd * 1e15
                    m = (min(cands, key=lambda c: abs(c - lv)) if default_copy else max(cands))
                    rows.append(row(corner, cell, kind, f"{label} {pname}", m, lv, TOL_POWER_REL,
                                    ok=abs(m - lv) <= tol_abs, point=pname, slew=slew, load=load,
                                    tol_abs=round(tol_abs, 4), units="fJ"))
        # max_capacitance against the transition limit
        mc = pin["attrs"].get("max_capacitance")
        mt = lib_attr(lib_text, "default_max_transition")
        if mc is not None and mt is not None and any(k[0] == o for k in sens):  # a tie cell's output never moves
            rows.append(maxcap_row(corner, cell, o, float(mc), mt, cm, idx, maxcap, pin))
    # every arc of the model has a timing group
    missing = sorted(set(sens) - covered_arcs)
    rows.append(row(corner, cell, "arcs", "every arc of the Verilog model has a timing group", len(missing), 0, 0,
                    ok=not missing, note=", ".join(f"{r}->{o} {dict(s)}" for o, r, s in missing[:4])))
    # --- inputs: capacitances, worst over side-input states, each on its own edge
    for p in cellm["inputs"]:
        pin = pins.get(p)
        if pin is None:
            rows.append(row(corner, cell, "rise_capacitance", f"input {p} missing", None, None, 0, ok=False))
            continue
        mine = [it for it in capinst if it["rel"] == p]
        worst = {k: max(it["res"][k] for it in mine) for k in CAPS} if mine else {}
        inner = [it["res"] for (o, r, s, pn, w), it in idx.items() if r == p and pn == "interior" and w == "driver"
                 and it["res"]]
        at_int = {k: max(x[k] for x in inner) for k in CAPS} if inner else {}
        for k in CAPS + ("capacitance",):
            if k not in pin["attrs"]:
                continue
            lv = float(pin["attrs"][k]) * 1e3  # pF -> fF
            pick = (lambda d: d.get(k) if k != "capacitance" else
                    ((d["rise_capacitance"] + d["fall_capacitance"]) / 2 if d else None))
            m, mi = pick(worst), pick(at_int)
            rows.append(row(corner, cell, k, f"{p} (worst of {len(mine)} side-input states)", m, lv, TOL[k],
                            units="fF", interior=None if mi is None else round(mi, 4),
                            interior_ratio=None if mi is None or not lv else round(mi / lv, 4)))
    # --- leakage per state
    leak = {tuple(sorted(x["state"].items())): x for x in doc["leakage"].get(corner, []) if x["cell"] == cell}
    meas_states = []
    for st, x in leak.items():
        env = dict(st)
        env.update(cellm["truth"]["".join(str(env[p]) for p in cellm["inputs"])])
        meas_states.append((env, x["i_vdd"] * x["vdd"] * 1e12))
    for g in libparse.sub(lc, "leakage_power"):
        when = g["attrs"].get("when")
        vals = [pw for env, pw in meas_states if when is None or expr_eval(when, env)]
        lv = float(g["attrs"]["value"])
        m = sum(vals) / len(vals) if vals else None
        rows.append(row(corner, cell, "leakage", f"when {when or '(any)'} ({len(vals)} states)", m, lv, TOL_LEAK,
                        ok=m is not None and abs(m - lv) <= TOL_LEAK * abs(lv) + TOL_LEAK_ABS_PW, units="pW"))
    if "cell_leakage_power" in lc["attrs"] and meas_states:
        m = sum(pw for _, pw in meas_states) / len(meas_states)
        lv = float(lc["attrs"]["cell_leakage_power"])
        rows.append(row(corner, cell, "leakage", "cell_leakage_power (mean of the states)", m, lv, TOL_LEAK,
                        ok=abs(m - lv) <= TOL_LEAK * abs(lv) + TOL_LEAK_ABS_PW, units="pW"))
    return rows


def maxcap_row(corner, cell, o, mc, mt, cm, idx, maxcap, pin=None):
    """The output transition at the pin's max_capacitance and the largest slew (see MAXCAP_FLOOR).
    lib_transition: what the Liberty's own tables say there (worst arc and edge), beside it."""
    slews, loads = cm["grid"]["slews"], cm["grid"]["loads"]
    lib_t = None
    if pin is not None:
        vals = [interp(tg, k, slews[-1], mc) for tg in libparse.sub(pin, "timing")
                for k in ("rise_transition", "fall_transition") if libparse.sub(tg, k)]
        lib_t = round(max(vals), 4) if vals else None
    curve = {}  # load -> worst transition of the pin (both edges)
    for (out, _, _, pname, wave), it in idx.items():
        if out == o and pname == "corner" and wave == "driver" and it["res"]:
            t = max(it["res"].get("rise_transition", 0), it["res"].get("fall_transition", 0))
            curve[it["load"]] = max(curve.get(it["load"], 0), t)
    for it in maxcap:
        if it["out"] == o and it["res"]:
            t = max(it["res"].get("rise_transition", 0), it["res"].get("fall_transition", 0))
            curve[it["load"]] = max(curve.get(it["load"], 0), t)
    xs = sorted(curve)
    if len(xs) < 2:
        return row(corner, cell, "max_capacitance", f"{o}: not measured", None, mc, 0, ok=False)
    k = max(0, min(len(xs) - 2, next((i for i in range(len(xs) - 1) if mc <= xs[i + 1]), len(xs) - 2)))
    t = curve[xs[k]] + (mc - xs[k]) * (curve[xs[k + 1]] - curve[xs[k]]) / (xs[k + 1] - xs[k])
    cap = 4 * loads[-1]
    at_cap = abs(mc / cap - 1) < 0.01
    ok = t <= mt * (1 + TOL_TIMING) and (at_cap or t >= MAXCAP_FLOOR * mt)
    why = ("over the limit" if t > mt * (1 + TOL_TIMING) else
           "far below the limit (max_capacitance too small)" if not ok else
           "at the characterizer's cap" if at_cap else "within the limit")
    return row(corner, cell, "max_capacitance", f"{o}: output transition at max_capacitance and the largest slew",
               round(t, 4), mt, TOL_TIMING, ok=ok, max_capacitance=mc, slew=slews[-1], fraction=round(t / mt, 3),
               note=f"{why}: {t:.3g} ns at {mc:g} pF, slew {slews[-1]:g} ns", lib_transition=lib_t,
               curve={str(x): round(curve[x], 4) for x in xs})


def judge_liberty(doc, corner, lib_text, cells):
    parsed = lib_cells(lib_text)
    rows = []
    for cell in cells:
        rows += judge_cell(doc, cell, corner, parsed, lib_text)
    return rows


def swarl_cells(doc, corner):
    return sorted(c for c, m in doc["cells"].items() if m["kind"] != "kit" and corner in m["corners"])


def kit_cells(doc, corner):
    return sorted(c for c, m in doc["cells"].items() if m["kind"] == "kit" and corner in m["corners"])


# ---------------------------------------------------------------------------------------------
# damaged copies (text level)

def _scale_tables(text, kinds, f):
    pat = re.compile(r"(\b(?:" + "|".join(kinds) + r")\s*\([^)]*\)\s*\{)(.*?)(\})", re.S)

    def fix(m):
        body = re.sub(r"values\s*\((.*?)\);", lambda v: "values (" + re.sub(
            r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda x: repr(float(x.group(0)) * f), v.group(1)) + ");",
            m.group(2), flags=re.S)
        return m.group(1) + body + m.group(3)
    return pat.sub(fix, text)


def _scale_attr(text, name, f):
    return re.sub(r"(\b" + name + r"\s*:\s*)([-+0-9.eE]+)", lambda m: m.group(1) + repr(float(m.group(2)) * f), text)


def _swap_words(text, a, b):
    return re.sub(r"\b(" + a + "|" + b + r")\b(\s*[(:])", lambda m: (b if m.group(1) == a else a) + m.group(2), text)


DAMAGES = {
    "cell_rise x2": ("cell_rise", lambda t: _scale_tables(t, ["cell_rise"], 2)),
    "cell_fall x2": ("cell_fall", lambda t: _scale_tables(t, ["cell_fall"], 2)),
    "rise_transition x2": ("rise_transition", lambda t: _scale_tables(t, ["rise_transition"], 2)),
    "fall_transition x2": ("fall_transition", lambda t: _scale_tables(t, ["fall_transition"], 2)),
    "rise_power x2": ("rise_power", lambda t: _scale_tables(t, ["rise_power"], 2)),
    "fall_power x2": ("fall_power", lambda t: _scale_tables(t, ["fall_power"], 2)),
    "leakage x2": ("leakage", lambda t: _scale_attr(_scale_attr(t, "value", 2), "cell_leakage_power", 2)),
    "rise_capacitance x2": ("rise_capacitance", lambda t: _scale_attr(t, "rise_capacitance", 2)),
    "fall_capacitance x2": ("fall_capacitance", lambda t: _scale_attr(t, "fall_capacitance", 2)),
    "delay tables rise/fall swapped": ("cell_rise", lambda t: _swap_words(t, "cell_rise", "cell_fall")),
    "transition tables rise/fall swapped": ("rise_transition",
                                            lambda t: _swap_words(t, "rise_transition", "fall_transition")),
    "power tables rise/fall swapped": ("rise_power", lambda t: _swap_words(t, "rise_power", "fall_power")),
    "capacitances rise/fall swapped": ("rise_capacitance",
                                       lambda t: _swap_words(t, "rise_capacitance", "fall_capacitance")),
    "timing_sense flipped": ("timing_sense", lambda t: re.sub(
        r"(\btiming_sense\s*:\s*)(positive_unate|negative_unate)",
        lambda m: m.group(1) + ("negative_unate" if m.group(2) == "positive_unate" else "positive_unate"), t)),
    "max_capacitance 0.001 pF": ("max_capacitance",
                                 lambda t: re.sub(r"(\bmax_capacitance\s*:\s*)[-+0-9.eE]+", r"\g<1>0.001", t)),
}


def damage_kinds(entry):
    """The entry types a damage shows up in (a swapped pair fails on either of its two)."""
    pairs = {"cell_rise": ("cell_rise", "cell_fall"), "rise_transition": ("rise_transition", "fall_transition"),
             "rise_power": ("rise_power", "fall_power"), "rise_capacitance": ("rise_capacitance", "fall_capacitance")}
    return pairs.get(entry, (entry,))


def damaged_results(doc, corner, lib_text, cells):
    """{damage: (failing rows of its entry type, rows of its entry type)} for every damage."""
    out = {}
    for name, (entry, fn) in DAMAGES.items():
        kinds = damage_kinds(entry) if "swapped" in name else (entry,)
        rows = [r for r in judge_liberty(doc, corner, fn(lib_text), cells) if r["entry"] in kinds]
        out[name] = ([r for r in rows if not r["ok"]], rows)
    return out


# ---------------------------------------------------------------------------------------------
# the reports

def md_table(text, first_header):
    """Rows (lists of cell strings) of the markdown table whose header starts with `first_header`."""
    lines = text.splitlines()
    out = []
    for i, l in enumerate(lines):
        if l.startswith("| " + first_header) and i + 1 < len(lines) and lines[i + 1].startswith("|---"):
            for l2 in lines[i + 2:]:
                if not l2.startswith("|"):
                    break
                out.append([c.strip() for c in l2.strip().strip("|").split("|")])
    return out


def num(s):
    try:
        return float(s)
    except (TypeError, ValueError):
        return None


# Tolerances of the report figures (per column), against the bench's own routes:
# - areas (area.md and compare.md): the GDS prBoundary gives them exactly; the reports round to 0.01 um
#   (W, H) and 0.01 um2, so the tolerance is the rounding, 0.006; ratios 0.006 (two digits).
# - transistor counts: exact.
# - compare.md delays: 3 % or 2 ps, whichever is larger (the bench reproduces the kit rows'
#   'kit sim / Liberty' to 0.01 and our own rows to within 1 %; the report rounds to 1 ps); delay
#   ratio 0.03 (worst output edge ours / worst kit's).
# - compare.md energies: 4 % or 0.3 fJ (the report rounds to 0.1 fJ); energy ratio 0.04.
# - compare.md 'kit sim / Liberty': 0.02 (two digits, and the bench's own calibration).
# - swing.md levels: 15 mV (the levels at the end of 2 ns vectors; a pass-gate high still creeps
#   up by a few mV per ns there, and the walk's order of vectors is the bench's own; the settled levels
#   are DC points, from the bench's own deck); 'logic' exact.
TOL_REPORT = {"area": 0.006, "w": 0.006, "h": 0.006, "ratio": 0.006, "delay_rel": 0.03, "delay_abs_ps": 2.0,
              "delay_ratio": 0.03, "energy_rel": 0.04, "energy_abs_fj": 0.3, "energy_ratio": 0.04,
              "kit_sim_lib": 0.02, "level_v": 0.015}
# the bench variant whose figures compare.md's rows are checked against (its header states the slew,
# load and energy; the waveform and the other outputs' loads it leaves open: see reports/benches.md)
COMPARE_VARIANT = "linear/others_open"


def close(m, r, abs_tol, rel_tol=0.0):
    return m is not None and r is not None and abs(m - r) <= max(abs_tol, rel_tol * abs(r))


def compare_figures(doc, variant):
    """The compare.md figures as the bench measures them: {cell: {...}}."""
    out = {}
    for cell, c in doc["compare"].items():
        ours, kit = c["swarl"].get(variant), c["kit_bench"].get(variant)
        if not ours or not kit or not ours["res"] or not kit["res"]:
            continue
        f = {}
        for side, it in (("ours", ours), ("kit", kit)):
            r = it["res"]
            f[side + "_rise_ps"] = r["cell_rise"] * 1e3
            f[side + "_fall_ps"] = r["cell_fall"] * 1e3
            f[side + "_energy_fj"] = r["cycle_vdd_energy"] + r["cycle_input_energy"]
        f["delay_ratio"] = max(f["ours_rise_ps"], f["ours_fall_ps"]) / max(f["kit_rise_ps"], f["kit_fall_ps"])
        f["energy_ratio"] = f["ours_energy_fj"] / f["kit_energy_fj"]
        out[cell] = f
    return out


def kit_sim_vs_liberty(doc, cell, variant):
    """For a lab whose kit is one kit cell: the kit bench's delays / the kit's typ Liberty at the compare
    point (rise, fall), the arc mapped through kit_wiring."""
    c = doc["compare"][cell]
    if len(c["kit"]) != 1:
        return None
    kcell = c["kit"][0]
    w = c["kit_wiring"].split()
    pinmap = dict(x.split("=")[::-1] for x in w[1:])  # lab pin -> kit pin
    lc = lib_cells(read(KIT_LIBS["typ"])).get(kcell)
    if lc is None:
        return None
    out_pin = next(p for p in libparse.sub(lc, "pin") if p["name"] == pinmap[c["out"]])
    env = {pinmap[p]: v for p, v in c["side"].items()}
    best = None
    for tg in libparse.sub(out_pin, "timing"):
        if tg["attrs"].get("related_pin") != pinmap[c["rel"]]:
            continue
        when = tg["attrs"].get("when")
        if when is None and best is None:
            best = tg
        elif when is not None and expr_eval(when, env):
            best = tg
    r = c["kit_bench"][variant]["res"]
    return (r["cell_rise"] / interp(best, "cell_rise", c["slew_ns"], c["load_pf"]),
            r["cell_fall"] / interp(best, "cell_fall", c["slew_ns"], c["load_pf"]))


def judge_compare(doc, text, variant=None):
    variant = variant or COMPARE_VARIANT
    rows = []
    figs = compare_figures(doc, variant)
    for r in md_table(text, "cell | arc"):
        cell = r[0]
        f, a = figs.get(cell), doc["area"].get(cell)
        if f is None or a is None:
            rows.append({"report": "compare.md", "cell": cell, "column": "row", "reported": None, "measured": None,
                         "ok": False})
            continue

        def chk(col, rep, meas, ok):
            rows.append({"report": "compare.md", "cell": cell, "column": col, "reported": rep,
                         "measured": None if meas is None else round(meas, 4), "ok": bool(ok)})
        T = TOL_REPORT
        chk("area µm²", r[2], a["area_um2"], close(a["area_um2"], num(r[2]), T["area"]))
        chk("kit area µm²", r[4], a["kit_area_um2"], close(a["kit_area_um2"], num(r[4]), T["area"]))
        chk("area ratio", r[5], a["area_um2"] / a["kit_area_um2"],
            close(a["area_um2"] / a["kit_area_um2"], num(r[5]), T["ratio"]))
        for col, txt, rk, fk in (("delay ps", r[6], "ours_rise_ps", "ours_fall_ps"),
                                 ("kit delay ps", r[7], "kit_rise_ps", "kit_fall_ps")):
            parts = [num(x) for x in txt.split("/")]
            ok = len(parts) == 2 and all(close(m, p, T["delay_abs_ps"], T["delay_rel"])
                                         for m, p in zip((f[rk], f[fk]), parts))
            chk(col, txt, f[rk], ok)
            rows[-1]["measured"] = f"{f[rk]:.1f} / {f[fk]:.1f}"
        chk("delay ratio", r[8], f["delay_ratio"], close(f["delay_ratio"], num(r[8]), T["delay_ratio"]))
        chk("energy fJ", r[9], f["ours_energy_fj"], close(f["ours_energy_fj"], num(r[9]), T["energy_abs_fj"],
                                                          T["energy_rel"]))
        chk("kit energy fJ", r[10], f["kit_energy_fj"], close(f["kit_energy_fj"], num(r[10]), T["energy_abs_fj"],
                                                              T["energy_rel"]))
        chk("energy ratio", r[11], f["energy_ratio"], close(f["energy_ratio"], num(r[11]), T["energy_ratio"]))
        ks = kit_sim_vs_liberty(doc, cell, variant)
        if ks is None:
            chk("kit sim / Liberty", r[12], None, r[12].strip() == "-")
        else:
            parts = [num(x) for x in r[12].split("/")]
            chk("kit sim / Liberty", r[12], ks[0], len(parts) == 2 and all(
                close(m, p, T["kit_sim_lib"]) for m, p in zip(ks, parts)))
            rows[-1]["measured"] = f"{ks[0]:.3f} / {ks[1]:.3f}"
    return rows


def judge_swing(doc, text):
    rows = []
    seen = set()
    for hdr in ("cell | output",):
        for r in md_table(text, hdr):
            cell, o = r[0], r[1]
            seen.add((cell, o))
            m = doc["swing"].get(cell, {}).get("outputs", {}).get(o)
            if m is None:
                rows.append({"report": "swing.md", "cell": cell, "column": f"{o} row", "reported": None,
                             "measured": None, "ok": False})
                continue
            if len(r) < 8 or "settled_high" not in m:
                rows.append({"report": "swing.md", "cell": cell, "column": f"{o} settled levels", "reported": None,
                             "measured": None, "ok": False})
                continue
            for col, rep, meas in (("worst high V", r[2], m["worst_high"]), ("worst low V", r[3], m["worst_low"]),
                                   ("settled high V", r[4], m["settled_high"]),
                                   ("settled low V", r[5], m["settled_low"])):
                if meas is None:  # the model never gives this level (a tie cell): nothing to check
                    continue
                rows.append({"report": "swing.md", "cell": cell, "column": f"{o} {col}", "reported": rep,
                             "measured": round(meas, 4), "ok": close(meas, num(rep), TOL_REPORT["level_v"])})
            rows.append({"report": "swing.md", "cell": cell, "column": f"{o} logic", "reported": r[6],
                         "measured": "yes" if m["logic"] else "no", "ok": r[6] == ("yes" if m["logic"] else "no")})
    for cell, s in doc["swing"].items():
        for o in s["outputs"]:
            if (cell, o) not in seen:
                rows.append({"report": "swing.md", "cell": cell, "column": f"{o} row missing", "reported": None,
                             "measured": None, "ok": False})
    return rows


def judge_area(doc, text):
    rows = []
    seen = set()
    for r in md_table(text, "cell | W"):
        cell = r[0]
        seen.add(cell)
        a = doc["area"].get(cell)
        if a is None:
            rows.append({"report": "area.md", "cell": cell, "column": "row", "reported": None, "measured": None,
                         "ok": False})
            continue

        def chk(col, rep, meas, ok):
            rows.append({"report": "area.md", "cell": cell, "column": col, "reported": rep,
                         "measured": None if meas is None else (round(meas, 4) if isinstance(meas, float) else meas),
                         "ok": bool(ok)})
        T = TOL_REPORT
        chk("W µm", r[1], a["w_um"], close(a["w_um"], num(r[1]), T["w"]))
        chk("H µm", r[2], a["h_um"], close(a["h_um"], num(r[2]), T["h"]))
        chk("area µm²", r[3], a["area_um2"], close(a["area_um2"], num(r[3]), T["area"]))
        chk("T", r[4], a["t"], num(r[4]) == a["t"])
        ka, kt = a["kit_area_um2"], a["kit_t"]
        if a["kit"]:
            chk("kit area µm²", r[7], ka, close(ka, num(r[7]), T["area"]))
            chk("kit T", r[8], kt, (r[8] == "-" and not kt) or num(r[8]) == kt)
            chk("ratio", r[9], a["area_um2"] / ka, close(a["area_um2"] / ka, num(r[9]), T["ratio"]))
        else:
            chk("kit area µm²", r[7], None, num(r[7]) in (None, 0.0))
    for cell in doc["area"]:
        if cell not in seen:
            rows.append({"report": "area.md", "cell": cell, "column": "row missing", "reported": None,
                         "measured": None, "ok": False})
    return rows


def judge_reports(doc, texts):
    """texts: {"compare.md": text, "swing.md": text, "area.md": text}."""
    return (judge_compare(doc, texts["compare.md"]) + judge_swing(doc, texts["swing.md"]) +
            judge_area(doc, texts["area.md"]))


# ---------------------------------------------------------------------------------------------
# reports/benches.md

def fmt(x, nd=3):
    if x is None:
        return "-"
    if isinstance(x, str):
        return x
    return f"{x:.{nd}g}" if abs(x) >= 1e-3 or x == 0 else f"{x:.2e}"


def summary(rows):
    """{(cell, entry): (worst ratio row, n, failures)}"""
    out = {}
    for r in rows:
        k = (r["cell"], r["entry"])
        w, n, bad = out.get(k, (None, 0, 0))
        dev = lambda x: abs((x["ratio"] or 0) - 1) if x["ratio"] is not None else 9
        if w is None or (not r["ok"] and w["ok"]) or (r["ok"] == w["ok"] and dev(r) > dev(w)):
            w = r
        out[k] = (w, n + 1, bad + (0 if r["ok"] else 1))
    return out


def ratio_range(rows, key="ratio"):
    v = [r[key] for r in rows if r.get(key) is not None]
    return (min(v), max(v)) if v else None


def sampled_lines(doc):
    """The report's statement of the cells benched on a fixed part of their arcs (planned_points)."""
    out = []
    for cell, c in sorted(doc["cells"].items()):
        sens = sensitized(c)
        if len(sens) > FULL_ARCS:
            ranks = plan_ranks(c["inputs"], [(o, r, dict(st)) for o, r, st in sens])
            full = sum(len(planned_points(len(sens), k)) == len(POINTS) for k in ranks.values())
            out.append(f"{cell} has {len(sens)} arcs, more than {FULL_ARCS}: it is benched on a fixed part of them "
                       f"(judge.py planned_points), every arc at the corner point and {full} at all three points.")
    return out + ([""] if out else [])


def report(doc, lib_texts=None, report_texts=None):
    lib_texts = lib_texts or {c: SWARL_LIBS[c].read_text() for c in SWARL_LIBS}
    report_texts = report_texts or {n: (ROOT / "reports" / n).read_text() for n in ("compare.md", "swing.md", "area.md")}
    L = ["# Independent Liberty and report benches", "",
         "Generated by `tests/benches/libdriver.py` (figures: `build/benches/liberty.json`; comparisons:",
         "`tests/benches/judge.py`, which `tests/test_liberty_benches.py` runs again, on damaged copies too).",
         "Hand-written decks (`tests/benches/*.sp`), nothing from the characterizer or the report scripts.",
         "Each figure is measured on the extracted netlist (kit: schematic) with the kit inv_1's own edge as the",
         "input (the waveform the kit's tables imply) and again with a linear ramp of slew / 0.6; the Liberty is",
         "read as it stands now. Points: *interior* (index 2, 2), *corner* (largest slew and load), *between*",
         "(half-way between indices 3 and 4 on both axes, the Liberty interpolated bilinearly). Energies in the",
         "kit's convention (mean of VDD's and VSS's energy over the edge less C V^2 / 2), capacitances with a",
         "0.03 ns edge, worst side-input state: the kit's cells the input's charge over its own 20-80 %, all outputs",
         "at the interior load (the kit's convention), Swarl's over the whole edge / VDD, all outputs at the smallest",
         "table load (its Liberty's; the interior-point figure is in liberty.json beside it), leakage VDD x the",
         "current drawn from VDD.",
         f"Run: {doc['run']['wall_s']} s wall, {doc['run']['child_cpu_s']} s CPU in ngspice and Icarus, "
         f"{doc['run']['jobs']} jobs.", ""] + sampled_lines(doc) + [
         "Tolerances: " + ", ".join(f"{k} {v:g}" for k, v in TOL.items() if k not in ("fall_power",)) +
         f" (power: or {TOL_POWER_CV2:g} x C V^2), max_capacitance: transition <= default_max_transition x "
         f"{1 + TOL_TIMING:g} and >= {MAXCAP_FLOOR:g} of it unless at 4 x the largest load; timing_sense, "
         "arcs, function: exact. Why each is what it is: `tests/benches/judge.py`.", "",
         "Notes:",
         "- Pin capacitance: the kit's values are not its input's 20-80 % charge at the interior table point",
         "  (0.174 ns: buf_1 1.19-1.43, xor2_1 B 1.13-1.25, inv_1 at fast 1.09 of the kit); a 0.03 ns edge gives",
         "  0.91-1.08 and is what the comparisons use (`libbench.CAP_SLEW`).",
         "- max_capacitance: the kit gives 0.3 pF at every corner; at slow its own xor2_1 tables put 3.88 ns there,",
         "  1.55 of default_max_transition (the bench agrees with the tables); the calibration test accepts that row.",
         "- Pass-gate outputs (xor3pg_x1 Y, xnorxor7t_x1 XN) settle high at VDD - Vtn and keep creeping up (some mV",
         "  per decade of time), so their swing, their 20-80 % and the delay of the next falling edge depend on how",
         "  long they were held; the benches hold each level until it moves less than 1 % of VDD per tenth of the",
         "  window, which is not the characterizer's or compare.md's hold (xor3pg_x1's fall delay: 44.7 ps here, 51 in",
         "  compare.md).",
         "- A swap of rise and fall capacitances is harmless on the kit (its two figures are 1-4 % apart) and on",
         "  Swarl's static cells; it is caught where the two edges differ (pass-gate and transmission-gate inputs,",
         "  table below), and tests/test_liberty_benches.py shows it caught on a copy carrying the bench's values.",
         ""]
    verdict_rows = {}
    for corner in ("typ", "slow", "fast"):
        kit_rows = judge_liberty(doc, corner, kit_text(doc, corner), kit_cells(doc, corner))
        sw_rows = judge_liberty(doc, corner, lib_texts[corner], swarl_cells(doc, corner))
        verdict_rows[corner] = sw_rows
        L += [f"## {corner}", ""]
        L += entry_table(f"### Calibration: the kit's cells against `{KIT_LIBS[corner].name}`",
                         kit_cells(doc, corner), kit_rows)
        L += [""] + entry_table(f"### Swarl against `lib/swarl_{corner}.lib`", swarl_cells(doc, corner), sw_rows)
        L.append("")
    # linear ramp vs driver: which convention the Swarl tables follow
    L += ["## Swarl delays and transitions: driver-shaped input against a linear ramp", "",
          "Ratio Liberty / measured over every Swarl delay and transition row (all points and corners), per",
          "input waveform: the waveform whose ratios sit at 1 is the one the Liberty was characterized with.", "",
          "| corner | entry | rows | median Liberty/driver | median Liberty/linear | rows within tol: driver | linear |",
          "|---|---|---|---|---|---|---|"]
    for corner, rows in verdict_rows.items():
        for e in TIMING:
            rs = [r for r in rows if r["entry"] == e and r["ratio"] and r.get("linear_ratio")]
            if not rs:
                continue
            med = lambda v: sorted(v)[len(v) // 2]
            d = [1 / r["ratio"] for r in rs]
            li = [1 / r["linear_ratio"] for r in rs]
            L.append(f"| {corner} | {e} | {len(rs)} | {med(d):.3f} | {med(li):.3f} | "
                     f"{sum(abs(r['ratio'] - 1) <= r['tol'] for r in rs)} | "
                     f"{sum(abs(r['linear_ratio'] - 1) <= r['tol'] for r in rs)} |")
    L.append("")
    # damaged copies
    L += ["## Damaged copies of the Liberty (same measured figures, no re-simulation)", "",
          "Each damage applied to the whole file; *caught* counts the rows of its entry type that fail. On the kit",
          "(typ) every row passes before the damage, so what fails there fails because of it.", "",
          "| damage | Swarl typ: failing rows | of | new failures (rows that passed before) | kit typ: failing rows | of |",
          "|---|---|---|---|---|---|"]
    base_sw = {id_row(r): r["ok"] for r in verdict_rows["typ"]}
    kit_typ = kit_text(doc, "typ")
    dk = damaged_results(doc, "typ", kit_typ, kit_cells(doc, "typ"))
    ds = damaged_results(doc, "typ", lib_texts["typ"], swarl_cells(doc, "typ"))
    for name in DAMAGES:
        bad, rows = ds[name]
        new = sum(1 for r in bad if base_sw.get(id_row(r), False))
        kb, kr = dk[name]
        L.append(f"| {name} | {len(bad)} | {len(rows)} | {new} | {len(kb)} | {len(kr)} |")
    L.append("")
    # reports
    rrows = judge_reports(doc, report_texts)
    L += ["## Reported figures re-measured", "",
          f"compare.md against the bench variant `{COMPARE_VARIANT}`; swing.md by the walk bench; area.md from the GDS.",
          "", "| report | rows checked | failing | failing rows |", "|---|---|---|---|"]
    for rep in ("compare.md", "swing.md", "area.md"):
        rs = [r for r in rrows if r["report"] == rep]
        bad = [r for r in rs if not r["ok"]]
        L.append(f"| {rep} | {len(rs)} | {len(bad)} | " + "; ".join(
            f"{r['cell']} {r['column']}: {r['reported']} vs {fmt(r['measured'], 4)}" for r in bad[:12]) +
            (" ..." if len(bad) > 12 else "") + " |")
    L.append("")
    L += compare_variants_table(doc, report_texts["compare.md"])
    return "\n".join(L) + "\n"


def id_row(r):
    return (r["corner"], r["cell"], r["entry"], r["what"])


def entry_table(title, cells, rows):
    """A report section: one line per cell and entry type judged."""
    L = [title, "", "| cell | entry | rows | ratio range (driver) | ratio range (linear ramp) | worst | tol | pass |",
         "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for e in ENTRY_TYPES:
            rs = [r for r in rows if r["cell"] == cell and r["entry"] == e]
            if rs:
                L.append(entry_line(cell, e, rs))
    return L


def entry_line(cell, e, rs):
    bad = [r for r in rs if not r["ok"]]
    rr = ratio_range(rs)
    lr = ratio_range(rs, "linear_ratio")
    worst = (bad or sorted(rs, key=lambda r: -abs((r["ratio"] or 1) - 1)))[0]
    if e in ("timing_sense", "arcs", "function"):
        w = f"{worst['what']}: {worst['liberty']} (model: {worst['measured']})" if bad else "-"
        rng, lin = "-", "-"
    elif e == "max_capacitance":
        w = (f"{worst['what'].split(':')[0]}: {worst['note']}, {worst['fraction']} of {worst['liberty']} "
             f"(the Liberty's own tables: {worst.get('lib_transition')} ns)"
             if worst.get("fraction") is not None else f"{worst['what']}")
        rng = f"{min(r['fraction'] for r in rs if r.get('fraction') is not None):.2f}-" \
              f"{max(r['fraction'] for r in rs if r.get('fraction') is not None):.2f} of the limit" \
            if any(r.get("fraction") is not None for r in rs) else "-"
        lin = "-"
    else:
        w = f"{worst['what']}: {fmt(worst['measured'], 4)} / {fmt(worst['liberty'], 4)}"
        rng = f"{rr[0]:.3f}-{rr[1]:.3f}" if rr else "-"
        lin = f"{lr[0]:.3f}-{lr[1]:.3f}" if lr else "-"
    tol = (f"{rs[0]['tol']:g}" if e not in ("timing_sense", "arcs", "function", "max_capacitance") else
           "exact" if e != "max_capacitance" else f"{MAXCAP_FLOOR:g}-{1 + TOL_TIMING:g}")
    if e in POWER:
        tol += f" + {TOL_POWER_CV2:g} CV²"
    return f"| {cell} | {e} | {len(rs)} | {rng} | {lin} | {w} | {tol} | " + \
        ("pass" if not bad else f"**FAIL** {len(bad)}") + " |"


def compare_variants_table(doc, text):
    """Which bench variant reproduces compare.md (waveform, the other outputs' loads)."""
    L = ["### compare.md: which conditions reproduce it", "",
         "Rows of compare.md (delays, kit delays, energies, kit energies, ratios, kit sim / Liberty) within",
         "tolerance, per bench variant:", "", "| variant | rows within tolerance | of |", "|---|---|---|"]
    variants = sorted({v for c in doc["compare"].values() for v in c["swarl"]})
    for v in variants:
        rs = [r for r in judge_compare(doc, text, v) if "area" not in r["column"]]
        L.append(f"| {v} | {sum(r['ok'] for r in rs)} | {len(rs)} |")
    return L + [""]
