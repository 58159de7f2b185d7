#!/usr/bin/env python3
"""run.py [--build DIR] [--netlist V] [--nvec N] [--partial] [--top T --rtl RTL.v] [--lib swarl|kit]:
the whole block flow, stage by stage, with wall times. Writes DIR/summary.md (and .json); exit 1 if any
check fails.

Two kinds of block: swarl_block (the default: block/swarl_block.v, generated to use every cell, checked
against block/golden.v), and an RTL block (issue 15: --top T --rtl block/rtl/T.v --netlist the netlist
block/synth.py made of it), checked against its RTL by block/equiv.py before and after placement and
routing. --lib kit runs an RTL block of the kit's sg13g2_stdcell through the same scripts and
constraints ([library.kit] of block/constraints.toml, block/lib_kit.tcl) for reports/blocks.md: place,
route, RC and STA only (the kit's block is the yardstick, not a product: no DRC, LVS or tap check).

Stages: spec (block/constraints.toml: each STA corner's Liberty, SDC and RC rules) -> prep (views)
-> netlist (fresh?) -> sim (Icarus, netlist vs golden; an RTL block: vs its RTL) -> liberty (the committed
lib/swarl_{typ,slow,fast}.lib hold every cell of the netlist) -> pnr (OpenROAD: floorplan, taps, PDN,
placement, fill, routing, RCX with the spec's rules) -> rows (tap policy) -> gds (DEF + cell GDS) ->
drc (kit deck) -> lvs (kit deck in deep mode vs cells' schematics, body pins tied to the rails) ->
lvs_flat (the same in flat mode; swarl_block only) -> sim_routed (an RTL block: the routed netlist vs
its RTL) -> sta typ/slow/fast (OpenSTA, each corner with its pair from the
spec; what each used is recorded in summary.json under "sta").

The tap pitch is tap.pitch of tech/swarl7t.tech; OpenROAD's tapcell places the taps in its
checkerboard (pnr.tcl), and the block GDS holds the cells as they are. A tool run that dies (exit 2: DRC, LVS) is run once more; such
re-runs are listed in summary.json ("reruns") and printed.

Environment overrides (the block's size and shape, not what is checked): CORE_W, CORE_H (um;
default from the cells' area at UTIL=0.5), PLACE_DENSITY, STRAP_PITCH, PYTHON (a Python with
klayout and docopt: .venv), SWARL_LEF + SWARL_MODELS (+ SWARL_CDL, SWARL_GDS: a cell GDS folder):
a library other than lib/ and build/gds, e.g. a scratch build of cells (the Liberty is still the
spec's lib/swarl_<corner>.lib and must hold every cell of the netlist)."""
import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from cells import ROOT, default_views, liberty_dont_use, read_lef, tap_pitch  # noqa: E402
sys.path.insert(0, str(HERE.parent / "flow"))
import kit  # noqa: E402  (flow/kit.py)

SPEC = HERE / "constraints.toml"
from equiv import instances, modules  # noqa: E402  (block/equiv.py: the netlist reader)
from synth import KIT_CELLS, LIBS  # noqa: E402  (block/synth.py: the libraries a block is made of)


class SpecError(Exception):
    """block/constraints.toml cannot be used as it stands (one line)."""


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def load_spec(path=SPEC, lib="swarl"):
    """The spec's STA corners: {corner: {liberty, sdc, rcx_rules, rc_scale, voltage, temperature,
    process}}, paths absolute (rc_rules inside the kit folder, through flow/kit.py). A rule file that
    is not there stops the flow (no fall-back); so do corners that one SPEF cannot serve (different
    rule sets or an rc_scale other than 1.0: the flow extracts once and reads the SPEF as written)."""
    path = Path(path)
    try:
        spec = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"{path}: {e}")
    corners = spec.get("corner") or {}
    if lib not in LIBS:
        raise SpecError(f"library '{lib}' unknown: one of {', '.join(LIBS)}")
    if lib == "kit":
        k = (spec.get("library") or {}).get("kit")
        if not k or "sdc" not in k or not isinstance(k.get("liberty"), dict):
            raise SpecError(f"{path}: no [library.kit] with sdc and [library.kit.liberty]")
        try:
            corners = {c: {**d, "sdc": k["sdc"], "liberty": str(kit.path(k["liberty"][c]))} for c, d in corners.items()}
        except KeyError as e:
            raise SpecError(f"{path}: [library.kit.liberty] lacks corner {e}")
        except kit.KitError as e:
            raise SpecError(f"{path}: [library.kit.liberty]: {e}")
    if "typ" not in corners:
        raise SpecError(f"{path}: no [corner.typ] section (placement and routing read the typ corner)")
    out = {}
    for c, d in corners.items():
        miss = [k for k in ("liberty", "sdc", "rc_rules", "rc_scale", "voltage", "temperature", "process") if k not in d]
        if miss:
            raise SpecError(f"{path}: [corner.{c}] lacks {', '.join(miss)}")
        try:
            rules = kit.path(d["rc_rules"])
        except kit.KitError as e:
            raise SpecError(f"{path}: [corner.{c}] rc_rules: {e}")
        if not rules.is_file():
            raise SpecError(f"{path}: [corner.{c}] rc_rules {rules} not found (no fall-back)")
        out[c] = {"liberty": str(ROOT / d["liberty"]), "sdc": str(ROOT / d["sdc"]), "rcx_rules": str(rules),
                  "rc_scale": float(d["rc_scale"]), "voltage": d["voltage"], "temperature": d["temperature"],
                  "process": d["process"]}
        if not Path(out[c]["sdc"]).is_file():
            raise SpecError(f"{path}: [corner.{c}] sdc {out[c]['sdc']} not found")
    rules = {v["rcx_rules"] for v in out.values()}
    scales = {v["rc_scale"] for v in out.values()}
    if len(rules) > 1 or scales != {1.0}:
        raise SpecError(f"{path}: corners need different parasitics (rules {sorted(rules)}, rc_scale "
                        f"{sorted(scales)}): this flow extracts one SPEF and reads it unscaled")
    return out


def liberty_problems(cells, text, name):
    """What keeps a netlist of `cells` from one Liberty (its text, None when the file is missing): cells
    it lacks, and cells it marks dont_use (a cell the tables cannot model honestly: blocks leave it out)."""
    if text is None:
        return [f"{name} missing"]
    have = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", text, re.M))
    out = []
    lack = sorted(set(cells) - have)
    if lack:
        out.append(f"{name} lacks {', '.join(lack)}")
    banned = sorted(set(cells) & liberty_dont_use(text))
    if banned:
        out.append(f"{name} marks dont_use {', '.join(banned)}")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default=str(ROOT / "build/block"))
    ap.add_argument("--netlist", default=str(HERE / "swarl_block.v"))
    ap.add_argument("--nvec", type=int, default=20000)
    ap.add_argument("--partial", action="store_true",
                    help="development only: generate a partial netlist into BUILD and run on it")
    ap.add_argument("--top", default="swarl_block", help="the design's module (an RTL block: with --rtl)")
    ap.add_argument("--rtl", help="an RTL block: its RTL, against which --netlist (block/synth.py's) is checked")
    ap.add_argument("--lib", default="swarl", choices=LIBS, help="the cells' library (kit: an RTL block only)")
    ap.add_argument("--seed", type=int, default=15, help="an RTL block: block/equiv.py's random vectors")
    a = ap.parse_args()
    if a.rtl is None and (a.top != "swarl_block" or a.lib != "swarl"):
        ap.error("--top other than swarl_block and --lib kit need --rtl (an RTL block)")
    if a.rtl is not None and a.netlist == str(HERE / "swarl_block.v"):
        ap.error("an RTL block needs --netlist: the netlist block/synth.py made of it")
    for f in [a.netlist] + ([a.rtl] if a.rtl else []):
        if not Path(f).is_file():
            ap.error(f"{f}: no such file")
    top, swarl = a.top, a.lib == "swarl"
    B = Path(a.build)
    B.mkdir(parents=True, exist_ok=True)
    py = os.environ.get("PYTHON") or str(ROOT / ".venv/bin/python")
    results, reruns, t_total = [], [], time.time()
    t = time.time()
    try:
        spec_sha = sha256(SPEC)  # of the file read here (summary.json "constraints")
        corners = load_spec(lib=a.lib)
        note = ("spec: " + "; ".join(f"{c} {Path(v['liberty']).name} + {Path(v['rcx_rules']).name} x{v['rc_scale']:g}"
                                     f" + {Path(v['sdc']).name}" for c, v in corners.items()))
        good = True
    except (OSError, SpecError) as e:
        corners, note, good, spec_sha = {}, f"ERROR {e}", False, None
    results.append({"stage": "spec", "ok": good, "seconds": round(time.time() - t, 2), "log": "", "note": note})
    print(f"{'ok  ' if good else 'FAIL'} {'spec':14s} {time.time() - t:7.2f} s  {note}", flush=True)
    if not good:
        finish(B, results, reruns, t_total)
        sys.exit(1)

    def stage(name, cmd, log, env=None, ok=None, critical=True, retry_rc=None):
        t = time.time()
        for attempt in (1, 2):
            with open(B / log, "w") as f:
                p = subprocess.run([str(c) for c in cmd], stdout=f, stderr=subprocess.STDOUT, cwd=ROOT,
                                   env={**os.environ, **(env or {})})
            if p.returncode != retry_rc or attempt == 2:
                break
            reruns.append(name)
            print(f"     {name}: tool error (exit {p.returncode}), once more: "
                  + " ".join((B / log).read_text().split())[-160:], flush=True)
        out = (B / log).read_text()
        good = p.returncode == 0 and (ok(out) if ok else True)
        dt = time.time() - t
        lines = [l for l in out.splitlines() if l.strip()]
        note = next((l for l in reversed(lines) if re.match(
            r"(prep|gen_netlist|equiv|EQUAL|DIFFER|PASS|FAIL|check_def|def2gds|netlist2cdl|DRC|LVS|WORST|STAGE total|\[ERROR|Error|error)", l)), "")
        if not good and not note and lines:
            note = lines[-1][:200]
        results.append({"stage": name, "ok": good, "seconds": round(dt, 2), "log": str(B / log),
                        "note": note})
        print(f"{'ok  ' if good else 'FAIL'} {name:14s} {dt:7.2f} s  {note}", flush=True)
        if not good and critical:
            finish(B, results, reruns, t_total)
            sys.exit(1)
        return out

    if swarl:
        stage("prep", [sys.executable, HERE / "prep.py", B], "prep.log")
        lef, models, cdls = default_views(B)
    else:  # the kit's views where they lie; the tech LEF copied as prep.py copies it
        stage("prep", ["cp", kit.path(f"{KIT_CELLS}/lef/sg13g2_tech.lef"), B / "tech.lef"], "prep.log")
        lef, models, cdls = (kit.path(f"{KIT_CELLS}/lef/sg13g2_stdcell.lef"),
                             kit.path(f"{KIT_CELLS}/verilog/sg13g2_stdcell.v"), [])
    gds_dir = Path(os.environ.get("SWARL_GDS", ROOT / "build/gds"))
    netlist = Path(a.netlist)
    equiv = [sys.executable, HERE / "equiv.py", Path(a.rtl or "").resolve(), top]
    if a.rtl:
        stage("sim", equiv + [netlist.resolve(), models, "--work", B / "equiv", "--seed", a.seed], "sim.log",
              critical=False)
    elif a.partial:
        netlist = B / "partial.v"
        stage("netlist", [sys.executable, HERE / "gen_netlist.py", netlist, B, "--partial"], "netlist.log",
              critical=False)
    else:
        gen = B / "swarl_block.gen.v"
        stage("netlist", [sys.executable, HERE / "gen_netlist.py", gen, B], "netlist.log", critical=False,
              ok=lambda out: gen.exists() and netlist.exists() and gen.read_text() == netlist.read_text())
        if not results[-1]["ok"]:
            results[-1]["note"] += " (block/swarl_block.v differs from the generator's output: make block-netlist)"
        stage("sim", ["sh", "-c", f"iverilog -g2012 -o {B}/tb.vvp {HERE}/tb.v {HERE}/golden.v {netlist} {models}"
                      f" && vvp -n {B}/tb.vvp +NVEC={a.nvec}"], "sim.log", ok=lambda o: "PASS:" in o,
              critical=False)

    # core size from the cells' area
    macros, _ = read_lef(lef)
    cells = [c for c, _, _ in instances(modules(netlist.read_text()).get(top, []))]
    # Liberty: the committed lib/swarl_<corner>.lib (or the kit's), which must hold every cell of the netlist
    t, libs, lacks = time.time(), {}, []
    for c, pair in corners.items():
        lib = Path(pair["liberty"])
        libs[c] = str(lib)
        name = lib.relative_to(ROOT) if lib.is_relative_to(ROOT) else lib
        lacks += liberty_problems(cells, lib.read_text() if lib.exists() else None, name)
    note = "ERROR " + "; ".join(lacks) if lacks else \
        f"liberty: {', '.join(libs.values())} hold all {len(set(cells))} cells of the netlist, none dont_use"
    results.append({"stage": "liberty", "ok": not lacks, "seconds": round(time.time() - t, 2), "log": "",
                    "note": note})
    print(f"{'ok  ' if not lacks else 'FAIL'} {'liberty':14s} {time.time() - t:7.2f} s  {note}", flush=True)
    if lacks:
        finish(B, results, reruns, t_total, libs)
        sys.exit(1)
    area = sum(macros[c]["size"][0] * macros[c]["size"][1] for c in cells if c in macros)
    side = max(20.0, math.sqrt(area / float(os.environ.get("UTIL", 0.5))))
    design = {"top": top, "lib": a.lib, "rtl": a.rtl and str(Path(a.rtl).resolve()), "netlist": str(netlist.resolve()),
              "cells": len(cells), "cell_area_um2": round(area, 4)}
    # placement and routing read the typ corner's Liberty and SDC (nothing there is timing-driven);
    # OpenRCX extracts with the spec's rule set (one for every corner: load_spec)
    env = {"BLOCK_BUILD": str(B), "TECH_LEF": str(B / "tech.lef"), "CELL_LEF": str(lef), "LIB": libs["typ"],
           "NETLIST": str(netlist), "SDC": corners["typ"]["sdc"], "TOP": top,
           "LIB_TCL": str(HERE / f"lib_{a.lib}.tcl"),
           "CORE_W": os.environ.get("CORE_W", f"{side:.2f}"), "CORE_H": os.environ.get("CORE_H", f"{side:.2f}"),
           "TAP_PITCH": f"{tap_pitch():g}",
           "RCX_RULES": corners["typ"]["rcx_rules"]}
    print(f"     {len(cells)} cells, {area:.1f} um2, core about {env['CORE_W']} x {env['CORE_H']} um")
    stage("pnr", ["openroad", "-no_init", "-exit", HERE / "pnr.tcl"], "pnr.log", env=env,
          ok=lambda o: "Complete detail routing" in o and (B / f"{top}.def").exists()
          and re.findall(r"Number of violations = (\d+)", o)[-1:] == ["0"])
    m = re.search(r"^CORE \S+: ([\d.]+) x ([\d.]+) um, ([\d.]+) um2", (B / "pnr.log").read_text(), re.M)
    design["core_um2"] = float(m.group(3)) if m else None
    # OpenROAD's check_antennas on the routed .odb; ok only when it checked every input (a LEF without
    # antenna data gives "0 violations" having checked nothing) and found no violation (block/antenna.tcl).
    # Swarl's blocks only, as the rest of the sign-off: antenna.tcl reads Swarl's LEF.
    if swarl:
        stage("antenna", ["openroad", "-no_init", "-exit", HERE / "antenna.tcl"], "antenna.log", critical=False,
              env={"BLOCK_BUILD": str(B), "CELL_LEF": str(lef), "TOP": top},
              ok=lambda o: re.search(r"^PASS antenna: ", o, re.M) is not None
              and re.findall(r"Found (\d+) (?:net|pin) violations", o) == ["0", "0"])
    if swarl:
        signoff(stage, B, top, netlist, lef, gds_dir, cdls, py, env, flat=a.rtl is None)
    if a.rtl:
        # the routed netlist (OpenROAD's write_verilog: taps and fill included, whose models are empty)
        stage("sim_routed", equiv + [(B / f"{top}.v").resolve(), models, "--work", B / "equiv_routed",
                                     "--seed", a.seed], "sim_routed.log", critical=False)
    # STA at every corner of the spec, each with its pair: its Liberty, its SDC, and the SPEF that
    # OpenRCX wrote with the spec's rules (unscaled: rc_scale 1.0). Negative slack and limit
    # violations are figures (the unmet list's block-slack rows), not a failed stage; the stage
    # fails when STA could not say (no WORST or LIMITS line, an error).
    sta = {}
    for c, pair in corners.items():
        sta[c] = {"liberty": pair["liberty"], "sdc": pair["sdc"], "sdc_sha256": sha256(pair["sdc"]),
                  "spef": str(B / f"{top}.spef"), "rcx_rules": env["RCX_RULES"], "rc_scale": pair["rc_scale"],
                  "process": pair["process"], "voltage": pair["voltage"], "temperature": pair["temperature"]}
        stage(f"sta_{c}", ["sta", "-no_init", "-exit", HERE / "sta.tcl"], f"sta_{c}.log", critical=False,
              env={"LIB": pair["liberty"], "NETLIST": str(netlist), "SDC": pair["sdc"],
                   "SPEF": sta[c]["spef"], "CORNER": c, "TOP": top},
              ok=lambda o, c=c: re.search(rf"^WORST {c}: longest path", o, re.M) is not None
              and re.search(rf"^LIMITS {c}: max_transition \d+ violations", o, re.M) is not None
              and "Error" not in o)
    finish(B, results, reruns, t_total, libs, env, sta, spec_sha, design)
    sys.exit(0 if all(r["ok"] for r in results) else 1)


def signoff(stage, B, top, netlist, lef, gds_dir, cdls, py, env, flat):
    """The sign-off of a block of Swarl cells: tap policy, GDS of the real cells, the kit's DRC, the
    schematic, the kit's LVS in deep mode (and, flat, in flat mode: swarl_block)."""
    stage("rows", [sys.executable, HERE / "check_def.py", B / f"{top}.def", lef,
                   "--pitch", env["TAP_PITCH"]], "rows.log", critical=False)
    stage("gds", [py, HERE / "def2gds.py", B / f"{top}.gds", B / f"{top}.def", B / "tech.lef", lef,
                  gds_dir, "--lvs-copy", B / f"{top}_lvs.gds", "--top", top], "gds.log")
    stage("drc", [py, ROOT / "flow/drc.py", "--gds", B / f"{top}.gds", "--top", top,
                  "--run-dir", B / "drc", "--json", B / "drc.json"], "drc.log", critical=False,
          retry_rc=2)  # the deck's KLayout has been seen to die (signal 11) once; the rerun was fine
    stage("cdl", [sys.executable, HERE / "netlist2cdl.py", B / f"{top}.cdl", netlist,
                  *cdls, "--top", top], "cdl.log", critical=False)
    # LVS in the deck's deep (hierarchical) mode, as for large blocks: every cell a circuit of its own,
    # its NWell and substrate its body pins (VPB, VNB), which swarl_block.cdl ties to VDD and VSS at
    # every instance. On the GDS that DRC read: in deep mode the cells' own pin labels name the nets
    # of each cell's circuit only, and flow/lvs.py binds them there.
    stage("lvs", [py, ROOT / "flow/lvs.py", "--gds", B / f"{top}.gds", "--cdl", B / f"{top}.cdl",
                  "--top", top, "--run-dir", B / "lvs", "--json", B / "lvs.json", "--mode", "deep"],
          "lvs.log", critical=False, retry_rc=2)
    if not flat:
        return
    # and flat (the deck flattens: on the copy without the cells' pin labels, which would name the
    # block's nets after cell pins)
    stage("lvs_flat", [py, ROOT / "flow/lvs.py", "--gds", B / f"{top}_lvs.gds", "--cdl", B / f"{top}.cdl",
                       "--top", top, "--run-dir", B / "lvs_flat", "--json", B / "lvs_flat.json"],
          "lvs_flat.log", critical=False, retry_rc=2)


def finish(B, results, reruns, t0, libs=None, env=None, sta=None, spec_sha=None, design=None):
    total = time.time() - t0
    pnr = {}
    if (B / "pnr_times.txt").exists():
        for line in (B / "pnr_times.txt").read_text().splitlines():
            k, v = line.split()
            pnr[k] = float(v)
    data = {"results": results, "total_seconds": round(total, 2), "pnr_stages": pnr, "reruns": reruns,
            "liberty": libs, "core": env and {"w": env["CORE_W"], "h": env["CORE_H"]},
            "openroad_env": env,
            # what each STA corner used, and the spec it was read from (tests/test_constraints.py)
            "sta": sta, "constraints": {"spec": str(SPEC), "sha256": spec_sha},
            # the design, its library, cells and areas (reports/blocks.md)
            "design": design}
    (B / "summary.json").write_text(json.dumps(data, indent=1))
    top = (design or {}).get("top", "swarl_block")
    md = [f"# {top} flow summary" + (f" ({design['lib']})" if design else ""), "", "| stage | ok | wall s | note |", "|---|---|---|---|"]
    md += [f"| {r['stage']} | {'yes' if r['ok'] else 'NO'} | {r['seconds']:.2f} | {r['note']} |" for r in results]
    md += ["", f"total {total:.1f} s", "", "OpenROAD stages (s): " + ", ".join(f"{k} {v:.2f}" for k, v in pnr.items())]
    if libs:
        md.append("Liberty: " + ", ".join(f"{c} {v}" for c, v in libs.items()))
    if sta:
        md.append("STA pairs (block/constraints.toml): " + "; ".join(
            f"{c}: {Path(v['liberty']).name}, {Path(v['sdc']).name}, SPEF from {Path(v['rcx_rules']).name} x{v['rc_scale']:g}"
            for c, v in sta.items()))
    md.append("Tool re-runs (a run that died, run once more): " + (", ".join(reruns) or "none"))
    (B / "summary.md").write_text("\n".join(md) + "\n")
    print("re-runs: " + (", ".join(reruns) or "none"))
    print(f"total {total:.1f} s; summary in {B / 'summary.md'}")


if __name__ == "__main__":
    main()
