#!/usr/bin/env python3
"""unmet.py [--root DIR] [--targets FILE] [--json OUT] [--release]: the one list of what is not met.

Reads targets.toml (every aim, with what is measured and where its figure comes from), measures each
target on the build under DIR (default: this checkout) and prints one row for every figure that
misses its aim, every part that is not built and every figure that cannot be found; then the count.
`make test` ends with it; `make release` runs it with --release, which exits 1 while a row is left.

How each kind of target (`measure` in targets.toml) is measured:
  compare         build/compare/figures.json (flow/compare.py): one field per cell of a class
  char_time       reports/char.md: CPU seconds of every corner job of the last full characterization,
                  summed, over two cores (a report with a job of wall time only is no figure)
  test_time       reports/ci_time.md (pinned to two cores) and, with two cores or fewer, this run's
                  own clock since build/test/started
  block_slack     build/block/summary.json and the sta_<corner>.log WORST and LIMITS lines (block/sta.tcl):
                  the worst slack, and the max_transition/_capacitance/_fanout violations, per corner
  block_lvs_deep  build/block/lvs.json: the block's LVS ran in deep mode and matched, pins bound
  block_tapcell   build/block/pnr.log and drc.json: tapcell placed the taps, the kit's DRC is clean
  lef_antenna     lib/swarl.lef: antenna data on every signal pin
  abc             build/test/junit.xml: tests/test_synth.py's case of each tests/cases/synth/*.v module
                  (Yosys's plain script with lib/swarl_typ.lib, Swarl cells only, equal to the RTL)
  swing           build/char/<lab>/func.json: worst high and low at the slow corner, after 2 ns and settled
  chain_ratio     build/benches/figures.json (tests/benches/chains.py): STA / ngspice of every cell's chain
  liberty_maxcap  lib/swarl_<corner>.lib: the transition at each output's max_capacitance
  liberty_bench   build/benches/liberty.json judged against lib/swarl_<corner>.lib by the
                  independent benches (tests/benches/judge.py): failing comparisons per entry type
  report_bench    the same figures against reports/compare.md, swing.md, area.md
  lab_built       labs/<glob>, the Liberty, and the tests of this run that name the lab
  spot_cells      lib/swarl_typ.lib, labs/*/cell.cdl and build/char/<lab>/spot_typ.json: every cell with a
                  schematic re-simulated at typ by this run of make test (written after build/test/started)
  cdl_view        lib/swarl.cdl against labs/*/cell.cdl
  tests           build/test/junit.xml: the named test files ran and passed
  blocks          reports/blocks.json (block/blocks_report.py, written by `make blocks`; tests/test_blocks.py
                  re-runs one design in `make test` and holds it to the committed figures): field "built"
                  (every design of block/rtl/ with both scripts on both libraries, the Swarl block signed
                  off and the kit's run complete), or a ratio Swarl / kit ("cell_area", "delay" per corner)
  thresholds      tests/thresholds/*.toml (flow/thresholds.py): every threshold has a case one step past
                  each side that fails and one at the limit that passes, and each ran and passed in
                  build/test/junit.xml
Exit: 0 (list printed), 1 with --release while a row is left, 2 on a bad targets file.
"""
import argparse
import fnmatch
import json
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import libparse as L  # noqa: E402

ROOT = HERE.parent


class Ctx:
    def __init__(self, root):
        self.root = Path(root)
        self.build = self.root / "build"
        self._junit = None

    def p(self, rel):
        return self.root / rel

    def json(self, rel):
        f = self.p(rel)
        return json.loads(f.read_text()) if f.exists() else None

    def labs(self):
        return sorted(d.name for d in (self.root / "labs").iterdir() if (d / "check.spec").exists())

    def junit(self):
        """{(file, name): outcome} of this run's pytest (build/test/junit.xml), or None."""
        if self._junit is None:
            f = self.build / "test" / "junit.xml"
            if not f.exists():
                return None
            res = {}
            for tc in ET.parse(f).getroot().iter("testcase"):
                cls = tc.get("classname", "")
                mod = cls.split(".")
                # classname "tests.test_x" or "tests.test_x.TestClass": the file is the test_ module
                k = next((i for i, m in enumerate(mod) if m.startswith("test_")), len(mod) - 1)
                path = "/".join(mod[:k + 1]) + ".py"
                kids = {c.tag for c in tc}
                outcome = ("failed" if kids & {"failure", "error"} else "skipped" if "skipped" in kids else "passed")
                # pytest-xdist's --dist loadgroup appends "@group" to the names of grouped tests
                res[(path, re.sub(r"@[\w-]+$", "", tc.get("name", "")))] = outcome
            self._junit = res
        return self._junit


def row(subject, figure, met, detail=""):
    return {"subject": subject, "figure": figure, "met": bool(met), "detail": detail}


def missing(subject, why):
    return row(subject, f"no figure ({why})", False)


def cell_class(t, ctx, classes, cells_in):
    sel = t.get("cells")
    if isinstance(sel, list):
        return [c for c in sel]
    row_globs = classes.get("row", [])
    is_row = lambda lab: any(fnmatch.fnmatch(lab, g) for g in row_globs)
    if sel == "row":
        return [c for c in cells_in if is_row(c)]
    if sel == "arithmetic":
        return [c for c in cells_in if not is_row(c)]
    raise ValueError(f"target {t['id']}: cells '{sel}' is neither a class nor a list")


# ---------------------------------------------------------------- one function per kind of measure
def m_compare(t, ctx, classes):
    fig = ctx.json("build/compare/figures.json")
    if fig is None:
        return [missing("compare", "build/compare/figures.json not written: make reports/compare.md")]
    cells = fig["cells"]
    labs = cell_class(t, ctx, classes, sorted(cells))
    if not labs:
        return [missing(t.get("cells"), "no compared cell in this class")]
    out, f = [], t["field"]
    for lab in labs:
        if lab not in cells:
            if not ctx.p(f"labs/{lab}/check.spec").exists():  # a cell of the specification not built yet
                out.append(row(f"swarl_{lab}", f"not built (no labs/{lab}/check.spec)", False))
            else:
                out.append(missing(f"swarl_{lab}", "not in build/compare/figures.json"))
            continue
        if f not in cells[lab]:
            out.append(missing(cells[lab]["cell"], f"no {f} in build/compare/figures.json (check.spec own_wiring?)"))
            continue
        v = cells[lab][f]
        beside = cells[lab]["own"] if f.startswith("own_") else cells[lab]["kit"]
        out.append(row(cells[lab]["cell"], f"{f} {v:.2f} (beside {beside})", v <= t["max"]))
    return out


def m_char_time(t, ctx, classes):
    f = ctx.p("reports/char.md")
    if not f.exists():
        return [missing("characterization", "reports/char.md missing")]
    text = f.read_text()
    m = re.search(r"Library: .*?(\d+) s of CPU summed over jobs\.", text)
    if not m:
        w = re.search(r"Library: .*?(\d+) s summed over jobs, no CPU figure: (.*)", text)
        if w:  # jobs written before char.py recorded CPU time: their wall time is no CPU figure
            return [row("characterization", f"no CPU figure: {w.group(2)} ({w.group(1)} s of wall time summed; "
                                            "reports/char.md)", False)]
        return [missing("characterization", "reports/char.md has no 'Library: ... s of CPU summed over jobs.' line")]
    minutes = int(m.group(1)) / 2 / 60
    return [row("characterization", f"{minutes:.1f} min on two cores ({m.group(1)} s of CPU of the corner jobs / 2)",
                minutes <= t["max"])]


def m_test_time(t, ctx, classes):
    out = []
    f = ctx.p("reports/ci_time.md")
    if not f.exists():
        out.append(missing("make test", "reports/ci_time.md missing: bash flow/ci_time.sh reports/ci_time.md"))
    else:
        s = f.read_text()
        cores = re.search(r"pinned to (\d+) cores", s)
        tot = re.search(r"Total: (\d+) min (\d+) s, exit code (\d+)", s)
        rev = re.search(r"clean clone of commit (\w+)", s)
        if not (cores and tot):
            out.append(missing("make test", "reports/ci_time.md has no core count or total"))
        elif cores.group(1) != "2":
            out.append(row("make test", f"measured on {cores.group(1)} cores, not two (reports/ci_time.md)", False))
        else:
            minutes = int(tot.group(1)) + int(tot.group(2)) / 60
            ok = minutes <= t["max"] and tot.group(3) == "0"
            out.append(row("make test (reports/ci_time.md)",
                           f"{minutes:.1f} min on two cores, exit {tot.group(3)}, commit {rev.group(1) if rev else '?'}", ok))
    start = ctx.build / "test" / "started"
    ncores = len(os.sched_getaffinity(0))
    if ncores <= 2 and start.exists():
        minutes = (time.time() - float(start.read_text().split()[0])) / 60
        out.append(row("make test (this run)", f"{minutes:.1f} min so far on {ncores} cores", minutes <= t["max"]))
    return out


def m_block_slack(t, ctx, classes):
    summ = ctx.json("build/block/summary.json")
    if summ is None:
        return [missing("block", "build/block/summary.json missing: make block")]
    out = []
    stages = {r["stage"]: r for r in summ["results"]}
    for c in t["corners"]:
        r = stages.get(f"sta_{c}")
        if r is None:
            out.append(row(f"block {c}", "not timed (no sta_" + c + " stage)", False))
            continue
        log = Path(r["log"])
        if not log.is_absolute():
            log = ctx.root / log
        if not log.exists() and (ctx.build / "block" / log.name).exists():
            log = ctx.build / "block" / log.name
        text = log.read_text() if log.exists() else ""
        m = re.search(r"WORST \w+: longest path ([-0-9.]+) ns \(slack ([-0-9.]+) ns", text)
        if not m:
            out.append(missing(f"block {c}", f"no WORST line in {log.name}"))
        else:
            slack = float(m.group(2))
            out.append(row(f"block {c}", f"slack {slack:+.3f} ns (longest path {float(m.group(1)):.3f} ns)",
                           slack >= t["min"]))
        # the design limits of the SDC (block/sta.tcl's LIMITS line): every violation is unmet
        m = re.search(r"LIMITS \w+: max_transition (\d+) violations, max_capacitance (\d+) violations, "
                      r"max_fanout (\d+) violations", text)
        if not m:
            out.append(missing(f"block {c} limits", f"no LIMITS line in {log.name}"))
            continue
        slew, cap, fo = (int(g) for g in m.groups())
        out.append(row(f"block {c} limits", f"{slew} max_transition, {cap} max_capacitance, "
                       f"{fo} max_fanout violations", slew + cap + fo == 0))
    return out


def m_block_lvs_deep(t, ctx, classes):
    r = ctx.json("build/block/lvs.json")
    if r is None:
        return [missing("block LVS", "build/block/lvs.json missing: make block")]
    mode = r.get("mode", "flat")
    ok = mode == "deep" and r.get("match") and r.get("pin_binding_ok")
    fig = (f"{mode} mode: " + ("match, pins bound" if r.get("match") and r.get("pin_binding_ok") else
                               f"{'pins do not bind' if r.get('match') else 'NoMatch'}: "
                               + "; ".join(r.get("problems", [])[:2])))
    return [row("block LVS", fig, ok)]


def m_block_tapcell(t, ctx, classes):
    log, drc = ctx.p("build/block/pnr.log"), ctx.json("build/block/drc.json")
    if not log.exists() or drc is None:
        return [missing("block taps", "build/block/pnr.log or drc.json missing: make block")]
    m = re.search(r"Inserted (\d+) tapcells", log.read_text())
    taps = int(m.group(1)) if m else 0
    markers = {v["rule"]: v["count"] for v in drc.get("violations", [])}
    fig = (f"{taps} taps from tapcell's checkerboard, kit DRC "
           + (", ".join(f"{k} x{v}" for k, v in markers.items()) if markers else "clean"))
    return [row("block taps", fig, taps > 0 and drc.get("clean") is True)]


def lef_pins(text):
    """{(macro, pin): {'dir', 'use', 'gate', 'diff'}} from a LEF."""
    pins, macro, pin = {}, None, None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = w[1]
        elif w[0] == "PIN" and macro:
            pin = pins.setdefault((macro, w[1]), {"dir": "", "use": "SIGNAL", "gate": False, "diff": False})
        elif w[0] == "END" and pin is not None and len(w) > 1 and (macro, w[1]) in pins:
            pin = None
        elif pin is not None:
            if w[0] == "DIRECTION":
                pin["dir"] = w[1]
            elif w[0] == "USE":
                pin["use"] = w[1]
            elif w[0] == "ANTENNAGATEAREA":
                pin["gate"] = True
            elif w[0] == "ANTENNADIFFAREA":
                pin["diff"] = True
    return pins


def m_lef_antenna(t, ctx, classes):
    f = ctx.p("lib/swarl.lef")
    if not f.exists():
        return [missing("lib/swarl.lef", "missing")]
    pins = lef_pins(f.read_text())
    sig = {k: v for k, v in pins.items() if v["use"] not in ("POWER", "GROUND")}
    ins = [k for k, v in sig.items() if v["dir"] == "INPUT"]
    outs = [k for k, v in sig.items() if v["dir"] == "OUTPUT"]
    no_g = [k for k in ins if not sig[k]["gate"]]
    no_d = [k for k in outs if not sig[k]["diff"]]
    fig = (f"{len(no_g)} of {len(ins)} input pins without ANTENNAGATEAREA, "
           f"{len(no_d)} of {len(outs)} output pins without ANTENNADIFFAREA")
    return [row("lib/swarl.lef", fig, not no_g and not no_d and (ins or outs))]


def m_abc(t, ctx, classes):
    """One row per tests/cases/synth/*.v module: its case of tests/test_synth.py (Yosys's plain script with
    lib/swarl_typ.lib, Swarl cells only, Icarus equal to the RTL) ran and passed in this run, with the first
    line of its failure; and one row for the file's checks of its own checker. Nothing is run here."""
    path, case = "tests/test_synth.py", "test_abc_maps_onto_swarl_and_equals_rtl"
    tops = sorted(v.stem for v in ctx.p("tests/cases/synth").glob("*.v"))
    if not tops:
        return [missing("abc", "no RTL in tests/cases/synth")]
    j = ctx.junit()
    if j is None:
        return [missing("abc", "no test results: build/test/junit.xml")]
    why = {}  # the first line of each failing case's message, from the same junit.xml
    for tc in ET.parse(ctx.build / "test" / "junit.xml").getroot().iter("testcase"):
        if tc.get("classname", "").endswith("test_synth"):
            bad = next((c for c in tc if c.tag in ("failure", "error")), None)
            if bad is not None:
                msg = (bad.get("message") or bad.text or "").strip().splitlines()
                why[re.sub(r"@[\w-]+$", "", tc.get("name", ""))] = re.sub(r"^\w+Error: ", "", msg[0] if msg else "")
    out = []
    for top in tops:
        name = f"{case}[{top}]"
        got = j.get((path, name))
        fig = ("mapped onto Swarl cells only, equal to the RTL" if got == "passed" else
               f"not run ({path})" if got is None else f"{got}: {why.get(name, '')}"[:200])
        out.append(row(f"abc {top}", fig, got == "passed"))
    rest = {k[1]: v for k, v in j.items() if k[0] == path and not k[1].startswith(case + "[")}
    bad = sorted(k for k, v in rest.items() if v != "passed")
    out.append(row(f"{path} checker", f"{len(rest) - len(bad)} of {len(rest)} checks of the checker passed"
                   + (f" (not: {', '.join(bad[:3])})" if bad else ""), rest and not bad))
    return out


def m_swing(t, ctx, classes):
    out = []
    for lab in t["cells"]:
        d = ctx.json(f"build/char/{lab}/func.json")
        if d is None:
            out.append(missing(f"swarl_{lab}", f"build/char/{lab}/func.json missing"))
            continue
        c = d["corners"]["slow"]
        vdd, band = c["vdd"], t["band"]
        if "settled" not in c:
            out.append(missing(f"{d['cell']}", f"no settled levels in build/char/{lab}/func.json (char.py func)"))
            continue
        # both terms: the level at the end of each 2 ns vector and where it settles (DC); a weak level
        # that reaches the rail only by leakage, microseconds later, is not restored
        for o, w in sorted(c["worst"].items()):
            st = c["settled"].get(o)
            if st is None:
                out.append(missing(f"{d['cell']} {o}", "no settled level"))
                continue
            ok = all(x["high"] >= (1 - band) * vdd and x["low"] <= band * vdd for x in (w, st))
            out.append(row(f"{d['cell']} {o}", f"after 2 ns: high {w['high']:.3f} V ({w['high'] / vdd:.0%} of VDD), "
                           f"low {w['low']:.3f} V; settled: high {st['high']:.3f} V, low {st['low']:.3f} V at slow", ok))
    return out


def m_chain_ratio(t, ctx, classes):
    """Every cell of `liberty` (a cell with a timing group) at each of `corners`: its chain figure in
    build/benches/figures.json (tests/benches/chains.py, named <lab>_chain<N>_<corner>) gives each of
    `ratios` (STA / ngspice per edge) within lo..hi. A cell without a figure, or an edge the chain did not
    carry (the figure's `faults`), is a row."""
    fig = ctx.json("build/benches/figures.json")
    if fig is None:
        return [missing(t["id"], "build/benches/figures.json missing: make benches")]
    lib = ctx.p(t["liberty"])
    if not lib.exists():
        return [missing(t["liberty"], "missing")]
    cells = sorted(n for n, c in L.cells(L.parse(lib.read_text())).items()
                   if any(L.sub(p, "timing") for p in L.sub(c, "pin")))
    if not cells:
        return [missing(t["liberty"], "no cell with a timing arc")]
    figs = fig.get("figures", {})
    out = []
    for cell in cells:
        lab = cell[len("swarl_"):] if cell.startswith("swarl_") else cell
        for corner in t["corners"]:
            names = [k for k in figs if re.fullmatch(re.escape(lab) + r"_chain\d+_" + re.escape(corner), k)]
            if len(names) != 1:
                out.append(missing(f"{cell} {corner}", f"{len(names)} chain figures in build/benches/figures.json"))
                continue
            b = figs[names[0]]
            for name in t["ratios"]:
                r = b.get("ratio", {}).get(name)
                if r is None:
                    why = b.get("faults", {}).get(name, "the bench measured nothing")
                    out.append(row(f"{cell} {corner} {name}", f"no ratio: {why}", False))
                    continue
                out.append(row(f"{cell} {corner} {name}", f"STA / ngspice {r:.3f}", t["lo"] <= r <= t["hi"]))
    return out


def m_liberty_maxcap(t, ctx, classes):
    out = []
    for c in t["corners"]:
        f = ctx.p(f"lib/swarl_{c}.lib")
        if not f.exists():
            out.append(missing(f"lib/swarl_{c}.lib", "missing"))
            continue
        lib = L.parse(f.read_text())
        limit_lib = lib["attrs"].get("default_max_transition")
        bad, n, worst = [], 0, None
        for name, cell in sorted(L.cells(lib).items()):
            for pin in L.sub(cell, "pin"):
                if pin["attrs"].get("direction") != "output":
                    continue
                timings = L.sub(pin, "timing")
                if not timings:
                    continue
                n += 1
                cmax = pin["attrs"].get("max_capacitance")
                limit = pin["attrs"].get("max_transition", limit_lib)
                if cmax is None or limit is None:
                    bad.append(f"{name}/{pin['name']} (no max_capacitance or max_transition)")
                    continue
                cmax, limit = float(cmax), float(limit)
                tr = 0.0
                for tg in timings:
                    for kind in ("rise_transition", "fall_transition"):
                        for g in L.sub(tg, kind):
                            tab = L.table(g)
                            tr = max(tr, L.interp(tab, tab[0][-1], cmax))
                if tr > limit:
                    bad.append(f"{name}/{pin['name']}")
                    if worst is None or tr / limit > worst[0]:
                        worst = (tr / limit, f"{name}/{pin['name']} {tr:.2f} ns at {cmax * 1000:.0f} fF against {limit:.4g} ns")
        fig = f"{len(bad)} of {n} outputs exceed max_transition at their max_capacitance"
        if worst:
            fig += f" (worst {worst[1]})"
        out.append(row(f"lib/swarl_{c}.lib", fig, not bad and n > 0))
    return out


def _bench(ctx, what):
    """(the Liberty benches' figures, tests/benches/judge.py), or (None, a missing-figure row)."""
    doc = ctx.json("build/benches/liberty.json")
    if doc is None:
        return None, missing(what, "build/benches/liberty.json missing: make liberty-benches")
    sys.path.insert(0, str(ctx.p("tests/benches")))
    import judge  # the independent benches' comparisons
    return doc, judge


def m_liberty_bench(t, ctx, classes):
    doc, J = _bench(ctx, "Liberty benches")
    if doc is None:
        return [J]
    out = []
    for c in t["corners"]:
        f = ctx.p(f"lib/swarl_{c}.lib")
        if not f.exists():
            out.append(missing(f"lib/swarl_{c}.lib", "missing"))
            continue
        rows = J.judge_liberty(doc, c, f.read_text(), J.swarl_cells(doc, c))
        if not rows:
            out.append(missing(f"lib/swarl_{c}.lib", "no comparison made"))
            continue
        by = {}
        for r in rows:
            by.setdefault(r["entry"], []).append(r)
        for entry, rs in sorted(by.items()):
            bad = [r for r in rs if not r["ok"]]
            cells = sorted({r["cell"] for r in bad})
            worst = max(bad, key=lambda r: abs((r["ratio"] or 0) - 1) if r["ratio"] is not None else 9, default=None)
            fig = (f"{len(bad)} of {len(rs)} comparisons off" + (f" in {len(cells)} cells ({', '.join(cells[:4])}"
                   + (", ..." if len(cells) > 4 else "") + ")" if cells else "")
                   + (f"; worst {worst['cell']} Liberty/bench {1 / worst['ratio']:.2f}" if worst and worst["ratio"] else ""))
            out.append(row(f"{c} {entry}", fig, not bad))
    return out


def m_report_bench(t, ctx, classes):
    doc, J = _bench(ctx, "report benches")
    if doc is None:
        return [J]
    out = []
    for name in t["reports"]:
        f = ctx.p(f"reports/{name}")
        if not f.exists():
            out.append(missing(f"reports/{name}", "missing"))
            continue
        judge = {"compare.md": J.judge_compare, "swing.md": J.judge_swing, "area.md": J.judge_area}[name]
        rows = judge(doc, f.read_text())
        bad = [r for r in rows if not r["ok"]]
        out.append(row(f"reports/{name}", f"{len(bad)} of {len(rows)} figures differ from the bench"
                       + (": " + "; ".join(f"{r['cell']} {r['column']}" for r in bad[:3]) if bad else ""),
                       rows and not bad))
    return out


def tests_naming(ctx, lab):
    j = ctx.junit()
    if j is None:
        return None
    pat = re.compile(r"[\[\-]" + re.escape(lab) + r"[\]\-]")
    return {k: v for k, v in j.items() if pat.search(k[1])}


def m_lab_built(t, ctx, classes):
    labs = [l for l in ctx.labs() if fnmatch.fnmatch(l, t["glob"])]
    if not labs:
        return [row(t["glob"], f"not built (no labs/{t['glob']}/check.spec)", False)]
    out = []
    lib = ctx.p("lib/swarl_typ.lib").read_text() if ctx.p("lib/swarl_typ.lib").exists() else ""
    for lab in labs:
        name = f"swarl_{lab}"
        if (ctx.p(f"labs/{lab}/cell.stick").exists() and not re.search(rf"cell\s*\(\s*\"?{name}\b", lib)):
            out.append(row(name, "not in lib/swarl_typ.lib", False))
            continue
        tn = tests_naming(ctx, lab)
        if tn is None:
            out.append(missing(name, "no test results: build/test/junit.xml"))
        elif not tn:
            out.append(row(name, "no test of this run names it", False))
        else:
            bad = sorted(k[1] for k, v in tn.items() if v != "passed")
            out.append(row(name, f"{len(tn) - len(bad)} of {len(tn)} tests passed" + (f" (not: {', '.join(bad[:3])})" if bad else ""),
                           not bad))
    return out


def m_spot_cells(t, ctx, classes):
    """One row per cell of the committed typ Liberty: met when this run of make test re-simulated it
    (build/char/<lab>/spot_typ.json written after build/test/started)."""
    lib, start = ctx.p("lib/swarl_typ.lib"), ctx.build / "test" / "started"
    if not lib.exists():
        return [missing("spot", "lib/swarl_typ.lib missing")]
    if not start.exists():
        return [missing("spot", "build/test/started missing: not a run of make test")]
    t0 = float(start.read_text().split()[0])
    cells = re.findall(r"^  cell \((\w+)\) \{$", lib.read_text(), re.M)
    out = []
    for name in cells:
        lab = name.removeprefix("swarl_")
        if not ctx.p(f"labs/{lab}/cell.cdl").exists():
            continue  # no schematic: tap and fill, nothing to simulate
        f = ctx.build / "char" / lab / "spot_typ.json"
        if not f.exists():
            out.append(row(name, "not re-simulated by make test's spot run at typ (Makefile SPOT_NOT_IN_TEST)"
                           if re.search(rf"^SPOT_NOT_IN_TEST\s*:=.*\b{lab}\b", ctx.p("Makefile").read_text()
                                        if ctx.p("Makefile").exists() else "", re.M)
                           else "no build/char/" + lab + "/spot_typ.json", False))
        elif f.stat().st_mtime < t0:
            out.append(row(name, f"build/char/{lab}/spot_typ.json is older than this run", False))
        else:
            out.append(row(name, "re-simulated at typ by this run", True))
    return out or [missing("spot", "lib/swarl_typ.lib lists no cell with a schematic")]


def m_cdl_view(t, ctx, classes):
    f = ctx.p("lib/swarl.cdl")
    want = set()
    for c in sorted(ctx.p("labs").glob("*/cell.cdl")):
        want |= set(re.findall(r"^\.subckt\s+(\S+)", c.read_text(), re.M | re.I))
    if not f.exists():
        return [row("lib/swarl.cdl", "missing", False)]
    have = set(re.findall(r"^\.subckt\s+(\S+)", f.read_text(), re.M | re.I))
    lack = sorted(want - have)
    return [row("lib/swarl.cdl", f"{len(want) - len(lack)} of {len(want)} subcircuits" + (f" (lacks {', '.join(lack[:4])})" if lack else ""),
                not lack and want)]


def m_tests(t, ctx, classes):
    j = ctx.junit()
    out = []
    for path in t["tests"]:
        if j is None:
            out.append(missing(path, "no test results: build/test/junit.xml"))
            continue
        mine = {k: v for k, v in j.items() if k[0] == path}
        if not mine:
            out.append(row(path, "not built (no test of this run from it)", False))
            continue
        bad = sorted(k[1] for k, v in mine.items() if v != "passed")
        out.append(row(path, f"{len(mine) - len(bad)} of {len(mine)} passed", not bad))
    return out


def m_blocks(t, ctx, classes):
    f = ctx.p("reports/blocks.json")
    designs = sorted(p.stem for p in ctx.p("block/rtl").glob("*.v") if not p.stem.endswith("_map")) \
        if ctx.p("block/rtl").is_dir() else []
    if not designs:
        return [missing("RTL blocks", "no design in block/rtl")]
    if not f.exists():
        return [missing("RTL blocks", "reports/blocks.json not written: make blocks")]
    figs, out, field = json.loads(f.read_text())["designs"], [], t["field"]
    for d in designs:
        for script in t.get("scripts", ["plain", "arith"]):
            r = figs.get(d, {}).get(script, {})
            subject = f"{d} ({script})"
            sw, k, q = r.get("swarl"), r.get("kit"), r.get("ratio")
            if field == "built":
                why = ("no Swarl run" if not sw else "no kit run" if not k else
                       f"Swarl block failed {', '.join(sw['failed'])}" if not sw["stages_ok"] else
                       f"kit block failed {', '.join(k['failed'])}" if not k["stages_ok"] else "")
                out.append(row(subject, why or "signed off (Swarl) and timed (both)", not why))
            elif not q:
                out.append(missing(subject, "no Swarl and kit pair in reports/blocks.json"))
            elif field == "delay":
                for c, v in q["delay"].items():
                    out.append(row(f"{subject} {c}", "delay Swarl / kit " + ("-" if v is None else f"{v:.2f}")
                                   + (f" ({sw['delay_ns'][c]:.3f} / {k['delay_ns'][c]:.3f} ns)" if v is not None else ""),
                                   v is not None and v <= t["max"]))
            else:
                v = q[field]
                out.append(row(subject, f"{field} Swarl / kit " + ("-" if v is None else f"{v:.2f}"),
                               v is not None and v <= t["max"]))
    return out


def m_thresholds(t, ctx, classes):
    """One row per registered threshold: met when it has a failing case one step past and a passing
    case at the limit, and every case it lists ran and passed in this run."""
    import thresholds
    try:
        entries = thresholds.load(ctx.root)
    except thresholds.RegisterError as e:
        return [missing("tests/thresholds", str(e))]
    j = ctx.junit()
    out = []
    for e in entries:
        short = thresholds.gaps(e)
        cases = e["fails"] + e["passes"]
        if j is None:
            bad = ["no test results: build/test/junit.xml"]
        else:
            bad = []
            for node in cases:
                path, name = node.split("::", 1)
                got = j.get((path, name))
                if got != "passed":
                    bad.append(f"{node} {'did not run' if got is None else got}")
        figure = "; ".join(short + bad[:2] + ([f"and {len(bad) - 2} more"] if len(bad) > 2 else [])) \
            or f"{len(e['fails'])} failing and {len(e['passes'])} at-limit cases passed"
        out.append(row(e["id"], f"{e['what']} ({e['limit']}): {figure}", not short and not bad))
    return out


MEASURES = {k[2:]: v for k, v in globals().items() if k.startswith("m_")}


def measure(targets, ctx):
    """[(target, row)] for every row of every target, met or not."""
    classes = targets.get("classes", {})
    res = []
    for t in targets["target"]:
        fn = MEASURES.get(t.get("measure"))
        if fn is None:
            raise ValueError(f"target {t.get('id')}: unknown measure '{t.get('measure')}'")
        try:
            rows = fn(t, ctx, classes)
        except Exception as e:  # a figure that cannot be read is a row, not a crash of the list
            rows = [missing(t["id"], f"{type(e).__name__}: {e}")]
        res += [(t, r) for r in rows]
    return res


def load_targets(path):
    data = tomllib.loads(Path(path).read_text())
    ids = [t.get("id") for t in data.get("target", [])]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup or None in ids:
        raise ValueError(f"{path}: target ids must be present and unique ({dup})")
    for t in data["target"]:
        for k in ("what", "measure", "aim", "source"):
            if k not in t:
                raise ValueError(f"{path}: target {t['id']} has no '{k}'")
    return data


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--root", default=str(ROOT))
    ap.add_argument("--targets", default=None)
    ap.add_argument("--json", default=None)
    ap.add_argument("--release", action="store_true")
    a = ap.parse_args(argv)
    ctx = Ctx(a.root)
    try:
        targets = load_targets(a.targets or ctx.p("targets.toml"))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"unmet.py: {e}", file=sys.stderr)
        return 2
    res = measure(targets, ctx)
    unmet = [(t, r) for t, r in res if not r["met"]]
    if a.json:
        Path(a.json).write_text(json.dumps([{"id": t["id"], "issue": t.get("issue"), "aim": t["aim"], **r}
                                            for t, r in res], indent=1) + "\n")
    ntarget = len(targets["target"])
    tmet = sum(1 for t in targets["target"] if all(r["met"] for tt, r in res if tt is t))
    print(f"== Unmet figures and parts not built ({len(unmet)} rows; aims in targets.toml, measured by flow/unmet.py)")
    width = max([len(t["id"]) for t, _ in unmet] + [4])
    for t, r in unmet:
        print(f"  {t['id']:<{width}}  {r['subject']}: {r['figure']}  [aim: {t['aim']}; issue {t.get('issue', '-')}]")
    print(f"== Unmet: {len(unmet)} rows; {tmet} of {ntarget} targets met ({len(res) - len(unmet)} of {len(res)} figures)")
    if a.release and unmet:
        print(f"release refused: {len(unmet)} unmet rows")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
