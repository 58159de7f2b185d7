#!/usr/bin/env python3
"""synth.py --lib swarl|kit --script plain|arith [--corner typ] TOP RTL.v OUT.v [--json STATS.json]

Issue 15: Yosys maps an RTL block onto one library alone, and prepares the netlist for place and
route. Library "swarl" is lib/swarl_<corner>.lib (cells swarl_*); "kit" is the kit's sg13g2_stdcell
Liberty of the same corner (found through flow/kit.py). Two scripts:

- plain: Yosys's plain script, as tests/test_synth.py runs it (synth, then abc onto the Liberty).
- arith: the same synth, then `extract_fa` finds full and half adders in the fine-grained gate netlist
  (as ORFS's synth.tcl does before abc), `techmap -map block/rtl/swarl_fa_map.v` makes them
  swarl_mfa_x1 and swarl_ha_x1, and abc maps the rest. The kit has no full or half adder cell: for it
  the same script has no map file, and Yosys's own techmap turns the $fa cells back into gates.

Then the same back end for both (what ORFS's synth.tcl does before writing its netlist): opt_clean
-purge, setundef -zero, splitnets (no net half-assigned: no `assign {..} = {..}`), hilomap to the
library's tie cells, one per constant bit (ORFS's -singleton shares one, which then needs a buffer per
constant output), opt_clean (a tie cell drives its port itself), insbuf with the library's x1 buffer
(an output that is an input or another output gets a buffer: no assign left), check -assert -mapped,
write_verilog -noexpr -noattr. Every Liberty is first read with
`read_liberty -lib` (cell interfaces only, as ORFS does) so that Yosys knows the cells' pins.

Yosys's abc is known to hang where TERM is unset and TMPDIR is long: Yosys runs in a short folder of its
own under /tmp, with TMPDIR set to it and TERM set.

STATS.json: top, lib, script, corner, cells {type: count}, n_cells, cell_area_um2 (the Liberty `area`
of every instance, tie and buffer cells included; flow/libparse.py), yosys_seconds, yosys_script.
Exit 2 with one line for a missing RTL file, an unknown --lib/--script/--corner, a kit not installed,
or a Yosys failure (its first assertion or ERROR line), or a netlist that is not of the library alone.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "flow"))
import kit  # noqa: E402  (flow/kit.py: the one place that names the kit)
import libparse as L  # noqa: E402
from equiv import BEHAVIOUR, instances, modules  # noqa: E402
from spice import LIB_NAMES  # noqa: E402  (the kit's Liberty file per corner)

RTL_DIR = HERE / "rtl"
LIBS = ("swarl", "kit")
SCRIPTS = ("plain", "arith")
CORNERS = tuple(LIB_NAMES)
KIT_CELLS = "libs.ref/sg13g2_stdcell"
LOGIC_OPS = set("~&|^?+-!<>*/%")


class SynthError(Exception):
    """Synthesis cannot run or did not give a netlist of the library alone (one line)."""


@dataclass(frozen=True)
class Library:
    name: str            # swarl | kit
    liberty: Path
    prefix: str          # every cell of the library is named so
    tiehi: tuple         # (cell, output pin) for hilomap
    tielo: tuple
    buf: tuple           # (cell, input pin, output pin) for insbuf: the library's x1 buffer
    fa_map: Path = None  # techmap file for $fa (full/half adders); None: Yosys's own techmap (gates)
    models: tuple = ()   # Verilog models of the cells, for block/equiv.py


def library(name, corner="typ"):
    """The library as synthesis sees it; SynthError for an unknown name or corner, or a kit not installed."""
    if corner not in CORNERS:
        raise SynthError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    if name == "swarl":
        return Library("swarl", ROOT / "lib" / f"swarl_{corner}.lib", "swarl_", ("swarl_tiehi", "Y"),
                       ("swarl_tielo", "Y"), ("swarl_buf_x1", "A", "Y"), RTL_DIR / "swarl_fa_map.v",
                       (ROOT / "lib" / "swarl.v",))
    if name == "kit":
        try:
            cells = kit.path(KIT_CELLS)
        except kit.KitError as e:
            raise SynthError(str(e)) from None
        return Library("kit", cells / "lib" / f"sg13g2_stdcell_{LIB_NAMES[corner]}.lib", "sg13g2_",
                       ("sg13g2_tiehi", "L_HI"), ("sg13g2_tielo", "L_LO"), ("sg13g2_buf_1", "A", "X"), None,
                       (cells / "verilog" / "sg13g2_stdcell.v",))
    raise SynthError(f"unknown library '{name}' (known: {', '.join(LIBS)})")


def designs():
    """The RTL blocks of block/rtl: every file but the techmap files (*_map.v), each a module of its name."""
    return sorted(p.stem for p in RTL_DIR.glob("*.v") if not p.stem.endswith("_map"))


def script(top, rtl, lib, kind, out):
    """The Yosys commands, in order, that map rtl's module top onto lib and write out."""
    if kind not in SCRIPTS:
        raise SynthError(f"unknown script '{kind}' (known: {', '.join(SCRIPTS)})")
    cmds = [f"read_liberty -lib {lib.liberty}", f"read_verilog {rtl}", f"synth -top {top}"]
    if kind == "arith":
        cmds.append("extract_fa")
        if lib.fa_map:
            cmds.append(f"techmap -map {lib.fa_map}")
        cmds += ["techmap", "opt -fast -purge"]
    cmds += [f"abc -liberty {lib.liberty}",
             "opt_clean -purge", "setundef -zero", "splitnets", "opt_clean -purge",
             f"hilomap -hicell {' '.join(lib.tiehi)} -locell {' '.join(lib.tielo)}", "opt_clean",
             f"insbuf -buf {' '.join(lib.buf)}",
             "check -assert -mapped",
             f"write_verilog -noexpr -noattr {out}"]
    return cmds


def yosys(cmds):
    """Run Yosys on the commands; (exit code, output, wall seconds). In a short temporary folder of its own
    under /tmp with TMPDIR set to it and TERM set (Yosys's abc hangs without)."""
    tmp = tempfile.mkdtemp(prefix="abc", dir="/tmp")
    t0 = time.monotonic()
    try:
        p = subprocess.run(["yosys", "-q", "-p", "; ".join(map(str, cmds))], cwd=tmp, capture_output=True,
                           text=True, env={**os.environ, "TMPDIR": tmp, "TERM": os.environ.get("TERM") or "xterm"})
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return p.returncode, p.stdout + p.stderr, time.monotonic() - t0


def yosys_failure(rc, output):
    """One line for a Yosys run that failed: its first assertion or ERROR line, else its last line."""
    lines = [ln.strip() for ln in output.splitlines() if ln.strip()]
    why = next((ln for ln in lines if re.search(r"Assertion|ERROR", ln)), lines[-1] if lines else "")
    return f"yosys exit {rc}: {why[:200]}"


def liberty_areas(liberty):
    """{cell: area} of every cell of the Liberty that states an area."""
    cells = L.cells(L.parse(Path(liberty).read_text()))
    return {n: float(g["attrs"]["area"]) for n, g in cells.items() if "area" in g["attrs"]}


def netlist_problems(text, top, cells, prefix="swarl_"):
    """What makes a mapped netlist not 'cells of one library only': [] when every instance is a cell of the
    Liberty (cells) named prefix*, there is at least one, and nothing is left as logic outside cells."""
    mods = modules(text)
    if list(mods) != [top]:
        return [f"netlist holds modules {sorted(map(str, mods))}, not just {top}"]
    stmts = mods[top]
    bad = []
    for s in stmts:
        if s[0] in BEHAVIOUR:
            bad.append(f"behavioural code left: {' '.join(s[:6])} ...")
        elif s[0] == "assign" and LOGIC_OPS & set(s):
            bad.append(f"logic left in an assign: {' '.join(s)}")
    inst = instances(stmts)
    for typ, name, k in inst:
        if name is None:
            bad.append(f"cannot read as a cell instance: {' '.join(stmts[k][:6])} ...")
        elif typ not in cells:
            bad.append(f"{name}: cell {typ} is not in the Liberty")
        elif not typ.startswith(prefix):
            bad.append(f"{name}: cell {typ} is not a {prefix}* cell")
    if not inst:
        bad.append("no cell instance at all")
    return bad


def assigns(text, top):
    """The assign statements left in the module top (each as one line of text)."""
    return [" ".join(s) for s in modules(text).get(top, []) if s[0] == "assign"]


def cell_counts(text, top):
    return dict(sorted(Counter(t for t, _, _ in instances(modules(text).get(top, []))).items()))


def synthesize(top, rtl, lib="swarl", kind="plain", out=None, corner="typ"):
    """Map rtl's module top onto one library (name or Library) with one script, write out, check it; the
    stats (dict of STATS.json). SynthError (one line) when it cannot, or the netlist is not of that
    library alone, or an assign is left."""
    lib = library(lib, corner) if isinstance(lib, str) else lib
    rtl, out = Path(rtl), Path(out)
    if not rtl.is_file():
        raise SynthError(f"no RTL file {rtl}")
    if not lib.liberty.is_file():
        raise SynthError(f"no Liberty {lib.liberty}")
    cmds = script(top, rtl.resolve(), lib, kind, out.resolve())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    rc, output, seconds = yosys(cmds)
    if rc != 0:
        raise SynthError(yosys_failure(rc, output))
    if not out.is_file():
        raise SynthError(f"yosys exit 0 but wrote no netlist {out}")
    text = out.read_text()
    areas = liberty_areas(lib.liberty)
    bad = netlist_problems(text, top, areas, lib.prefix) + [f"assign left: {a}" for a in assigns(text, top)]
    if bad:
        raise SynthError(f"{out}: not a netlist of {lib.name} cells alone: {bad[0]}"
                         + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    cells = cell_counts(text, top)
    return {"top": top, "lib": lib.name, "script": kind, "corner": corner, "cells": cells,
            "n_cells": sum(cells.values()), "cell_area_um2": round(sum(areas[c] * k for c, k in cells.items()), 4),
            "yosys_seconds": round(seconds, 3), "yosys_script": cmds}


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, exit 2 (argparse's own prints the usage first)
        print(f"synth.py: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    ap = _Parser(description="Yosys: an RTL block onto one library (Swarl or the kit's sg13g2_stdcell), "
                             "ready for place and route")
    ap.add_argument("--lib", required=True, help="swarl | kit")
    ap.add_argument("--script", required=True, help="plain | arith")
    ap.add_argument("--corner", default="typ", help="the Liberty's corner: " + " | ".join(CORNERS))
    ap.add_argument("top")
    ap.add_argument("rtl")
    ap.add_argument("out")
    ap.add_argument("--json", help="write the stats here")
    a = ap.parse_args(argv)
    try:
        if a.script not in SCRIPTS:
            raise SynthError(f"unknown script '{a.script}' (known: {', '.join(SCRIPTS)})")
        stats = synthesize(a.top, a.rtl, library(a.lib, a.corner), a.script, a.out, a.corner)
    except SynthError as e:
        print(f"synth.py: {e}", file=sys.stderr)
        return 2
    if a.json:
        Path(a.json).write_text(json.dumps(stats, indent=1) + "\n")
    print(f"{a.top} on {a.lib} ({a.script}): {stats['n_cells']} cells, {stats['cell_area_um2']:.2f} um2, "
          f"yosys {stats['yosys_seconds']:.2f} s -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
