#!/usr/bin/env python3
"""Run the IHP SG13G2 KLayout LVS deck on one cell and check that pin labels bind.

Usage:
  lvs.py --gds F --cdl S --top CELL --run-dir DIR [--json OUT.json] [--mode MODE] [--kit NAME]

Options:
  --gds F         layout (GDS/OASIS)
  --cdl S         schematic netlist (CDL/SPICE) holding .subckt CELL
  --top CELL      top cell
  --run-dir DIR   directory for the deck's output
  --json OUT      also write the result as JSON
  --mode MODE     the deck's run mode: flat or deep (hierarchical, as for large blocks) [default: flat]
                  In flat mode a top subcircuit with body pins (VPB, VNB: one cell's schematic) is
                  compared in its tied view (VPB, VNB on VDD, VSS: see tied_cdl); deep mode compares
                  the schematic as given (each cell's NWell and substrate are pins of its circuit).
  --kit NAME      the process kit [default: ihp-sg13g2] (the only one Swarl is built for)

Exit status: 0 match with pins bound, 1 mismatch, 2 tool error.
"""
import glob
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb
import kit
from docopt import docopt

MATCH = kdb.NetlistCrossReference.Match


class ToolError(Exception):
    """Expected failure of the tool run (reported in one line, exit 2)."""


def _check_inputs(gds, cdl, top, kit_name=kit.NAME):
    try:
        deck = str(kit.path("libs.tech/klayout/tech/lvs/run_lvs.py", kit_name))
    except kit.KitError as exc:
        raise ToolError(str(exc))
    if not os.path.isfile(deck):
        raise ToolError(f"LVS deck not found: {deck} (is PDK_ROOT set?)")
    try:
        layout = kdb.Layout()
        layout.read(gds)
    except Exception as exc:  # klayout raises RuntimeError for any read problem
        raise ToolError(f"cannot read GDS {gds}: {str(exc).splitlines()[0]}")
    if not layout.has_cell(top):
        raise ToolError(f"top cell {top} not in {gds}")
    try:
        with open(cdl) as f:
            text = f.read()
    except OSError as exc:
        raise ToolError(f"cannot read netlist {cdl}: {exc.strerror}")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(top)}\s", text, re.I | re.M):
        raise ToolError(f"no .subckt {top} in {cdl}")
    return deck


# Body pins of the hand-written schematics (labs/*/cell.cdl), named as sky130 names them: VPB holds
# the PMOS bulks (NWell), VNB the NMOS bulks (substrate). A cell has no taps: swarl_tap ties them to
# these rails, and a block connects them there at every instance (block/netlist2cdl.py).
BODY = {"VPB": "VDD", "VNB": "VSS"}


def _subckt_span(lines, cell):
    """(first, last) line index of .SUBCKT cell ... .ENDS in CDL lines (continuations joined), or None."""
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) > 1 and w[0].upper() == ".SUBCKT" and w[1] == cell:
            for j in range(i + 1, len(lines)):
                if lines[j].split()[:1] and lines[j].split()[0].upper() == ".ENDS":
                    return i, j
    return None


def body_pins(cdl_path, cell):
    """The body pins (VPB, VNB) among the ports of .SUBCKT cell."""
    lines = Path(cdl_path).read_text().replace("\n+", " ").splitlines()
    span = _subckt_span(lines, cell)
    return [p for p in lines[span[0]].split()[2:] if p in BODY] if span else []


def tied_cdl(cdl_path, cell, out_path):
    """The "tied" view of a cell's hand-written schematic, for checks of the cell in flat mode
    (standing between taps, which tie NWell and substrate to the rails): a copy in which .SUBCKT
    cell has no body pins, VPB and VNB renamed VDD and VSS inside it. Other subcircuits are copied
    unchanged. Returns out_path."""
    lines = Path(cdl_path).read_text().replace("\n+", " ").splitlines()
    span = _subckt_span(lines, cell)
    if span is None:
        raise ToolError(f"no .SUBCKT {cell} in {cdl_path}")
    a, b = span
    out = [f"* tied view of {cell} (flow/lvs.py tied_cdl): body pins " +
           ", ".join(f"{k} -> {v}" for k, v in BODY.items())]
    for i, line in enumerate(lines):
        w = line.split()
        if a <= i < b and w:
            if i == a:
                line = " ".join([w[0], w[1]] + [p for p in w[2:] if p not in BODY])
            elif w[0].upper() == "*.PININFO":
                line = " ".join(x for x in w if x.split(":")[0] not in BODY)
            elif not w[0].startswith("*"):
                line = re.sub(r"(?<!\S)(" + "|".join(BODY) + r")(?!\S)", lambda m: BODY[m.group(1)], line)
        out.append(line)
    Path(out_path).write_text("\n".join(out) + "\n")
    return out_path


def _name(obj):
    return obj.expanded_name() if obj else None


def _dev_name(dev):
    """Schematic devices lose their SPICE element letter on reading (MN0 -> N0); put it back."""
    mos = isinstance(dev.device_class(), kdb.DeviceClassMOS3Transistor)
    return ("M" if mos else "") + dev.expanded_name()


def _dev_where(dev):
    return f"{dev.expanded_name()} at ({dev.trans.disp.x:.2f},{dev.trans.disp.y:.2f})"


def _labels(net_name):
    """Pin labels on a layout net: KLayout names a net after its labels, joined by ','."""
    return [] if not net_name or net_name.startswith("$") else net_name.split(",")


def _terminals(dev):
    """Terminal name -> net name. (Python wrappers of nets are not identity-stable: compare names.)"""
    return {t.name: _name(dev.net_for_terminal(t.id())) for t in dev.device_class().terminal_definitions()}


def _schematic_terminal(lay_dev, sch_dev, term, to_sch):
    """Schematic net that terminal `term` of a paired layout device stands for (S/D may be swapped)."""
    lt, st = _terminals(lay_dev), _terminals(sch_dev)
    if term in ("S", "D") and "S" in st and "D" in st:
        other = to_sch.get(lt["D" if term == "S" else "S"])
        if other == st["S"]:
            return st["D"]
        if other == st["D"]:
            return st["S"]
        return st[term] if st["S"] == st["D"] else None
    return st.get(term)


def _circuit_problems(xref, cp, circuit, pre):
    """Explain a non-matching circuit pair: opens, shorts, leftover nets, device mismatches.
    `circuit` is the layout circuit taken from the netlist itself: walking the terminals of nets
    reached through cp.first() corrupts the heap (KLayout 0.30.12)."""
    nets = [(_name(p.first()), _name(p.second()), p.status()) for p in xref.each_net_pair(cp)]
    devs = [(p.first(), p.second(), p.status()) for p in xref.each_device_pair(cp)]
    to_sch = {lay: sch for lay, sch, _ in nets if lay and sch}
    dev_sch = {lay.id(): sch for lay, sch, _ in devs if lay and sch}
    sch_by_upper = {sch.upper(): sch for _, sch, _ in nets if sch}
    lay_nets = {_name(n): n for n in circuit.each_net()}

    # Evidence of which schematic net each doubtful layout net stands for: its partner,
    # its label, and the schematic nets at the terminals it touches on paired devices.
    claims = {}  # schematic net -> {layout net: [terminal descriptions]}
    for lay, sch, status in nets:
        if status == MATCH or not lay:
            continue
        if sch:
            claims.setdefault(sch, {}).setdefault(lay, [])
        for label in _labels(lay):
            if label.upper() in sch_by_upper:
                claims.setdefault(sch_by_upper[label.upper()], {}).setdefault(lay, []).append(f"label {label}")
        for ref in lay_nets[lay].each_terminal():
            dev = ref.device()
            term = dev.device_class().terminal_definition(ref.terminal_id()).name
            if dev.id() in dev_sch and (s := _schematic_terminal(dev, dev_sch[dev.id()], term, to_sch)):
                claims.setdefault(s, {}).setdefault(lay, []).append(f"{term} of {_dev_name(dev_sch[dev.id()])}")
    for lay, sch, status in nets:  # the schematic net's own matched partner is one of its pieces too
        if status == MATCH and sch in claims:
            claims[sch].setdefault(lay, [])

    problems, explained = [], set()
    for sch, pieces in claims.items():
        if len(pieces) > 1:
            desc = "; ".join(f"{l}: {', '.join(t) or 'no device terminal'}" for l, t in pieces.items())
            problems.append(f"{pre}open: schematic net {sch} is split into {len(pieces)} unconnected "
                            f"layout pieces ({desc})")
            explained |= set(pieces) | {sch}
    owners = {}
    for sch, pieces in claims.items():
        for lay in pieces:
            owners.setdefault(lay, []).append(sch)
    for lay, schs in owners.items():
        if len(schs) > 1:
            problems.append(f"{pre}short: layout net {lay} joins schematic nets {', '.join(sorted(schs))}")
            explained |= {lay, *schs}

    rest = []
    for lay, sch, status in nets:
        if status == MATCH or lay in explained or sch in explained:
            continue
        if not lay:
            rest.append(f"schematic net {sch} has no layout partner")
        elif not sch:
            rest.append(f"layout net {lay} has no schematic partner")
        else:
            rest.append(f"schematic net {sch} ~ layout net {lay} ({status})")
    if rest:
        head = "also not matching (often a consequence of the above): " if problems else "nets not matching: "
        problems.append(pre + head + "; ".join(rest))

    for lay, sch, status in devs:
        if status == MATCH:
            continue
        if not lay:
            problems.append(f"{pre}schematic device {_dev_name(sch)} ({sch.device_class().name}) "
                            "has no layout partner")
        elif not sch:
            problems.append(f"{pre}layout device {_dev_where(lay)} ({lay.device_class().name}) "
                            "has no schematic partner")
        else:
            diff = [f"{t} on layout {n}{'' if n in to_sch else ' (unpaired)'}, schematic {s}"
                    for t, n in _terminals(lay).items()
                    if (s := _schematic_terminal(lay, sch, t, to_sch)) != to_sch.get(n)]
            if not diff:
                diff = ["parameters " + ", ".join(f"{k} layout {lay.parameter(k):g} / schematic "
                                                  f"{sch.parameter(k):g}" for k in ("W", "L"))]
            problems.append(f"{pre}device {_dev_name(sch)} ~ layout {_dev_where(lay)}: {'; '.join(diff)}")
    return problems


def run_lvs(gds, cdl, top, run_dir, mode="flat", kit_name=kit.NAME):
    """Run the LVS deck (run mode flat or deep); return {"cell","match","pin_binding_ok","problems",
    "tied"}. In flat mode a top subcircuit with body pins (VPB, VNB: a single cell's schematic) is
    compared in its tied view (tied_cdl, written into run_dir): the deck flattens, and the cell
    stands between taps that tie NWell and substrate to VDD and VSS. In deep mode the schematic is
    compared as given: each cell is a circuit of its own whose NWell and substrate are pins.
    Raises ToolError."""
    if mode not in ("flat", "deep"):
        raise ToolError(f"run mode '{mode}': flat or deep")
    deck = _check_inputs(gds, cdl, top, kit_name)
    os.makedirs(run_dir, exist_ok=True)
    tied = mode == "flat" and bool(body_pins(cdl, top))
    if tied:
        cdl = tied_cdl(cdl, top, os.path.join(run_dir, f"{top}.tied.cdl"))
    start = time.time()
    proc = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), deck, f"--layout={gds}",
                           f"--netlist={cdl}", f"--topcell={top}", f"--run_dir={run_dir}", f"--run_mode={mode}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    fresh = [f for f in glob.glob(os.path.join(run_dir, "*.lvsdb")) if os.path.getmtime(f) >= start - 1]
    if not fresh:
        tail = [l for l in proc.stdout.splitlines() if "ERROR" in l] or proc.stdout.splitlines()[-1:]
        raise ToolError(f"no .lvsdb produced in {run_dir}: {' '.join(tail)[:300]}")
    lvs = kdb.LayoutVsSchematic()
    lvs.read(max(fresh, key=os.path.getmtime))
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref else []
    if not pairs:
        raise ToolError("lvsdb holds no comparison (schematic not read?)")

    problems = []
    for cp in pairs:
        lay, sch = cp.first(), cp.second()
        pre = "" if lay and lay.name == top else f"[{lay.name if lay else sch.name}] "
        if not lay or not sch:
            side = "layout" if lay else "schematic"
            problems.append(f"{side} circuit {(lay or sch).name} has no partner")
        elif cp.status() != MATCH:
            circuit = lvs.netlist().circuit_by_name(lay.name)
            problems += (_circuit_problems(xref, cp, circuit, pre)
                         or [f"{pre}circuits do not match ({cp.status()})"])
    match = not problems
    pins_ok = False
    if match:
        for cp in pairs:
            pre = "" if cp.first().name == top else f"[{cp.first().name}] "
            for p in xref.each_net_pair(cp):
                lay, sch = _name(p.first()), _name(p.second())
                problems += [f"{pre}pin label {label} sits on schematic net {sch}"
                             for label in _labels(lay) if sch and label.upper() != sch.upper()]
        pins_ok = not problems
    return {"cell": top, "mode": mode, "match": match, "pin_binding_ok": pins_ok, "problems": problems,
            "tied": tied}


def summary(result):
    mode = " (deep mode)" if result.get("mode") == "deep" else ""
    if result["match"] and result["pin_binding_ok"]:
        return f"LVS match{mode}: {result['cell']}"
    what = "pin labels do not bind" if result["match"] else "netlists do not match"
    return f"LVS FAIL{mode}: {result['cell']}: {what}\n" + "\n".join("  - " + p for p in result["problems"])


def main():
    args = docopt(__doc__)
    try:
        result = run_lvs(args["--gds"], args["--cdl"], args["--top"], args["--run-dir"], args["--mode"], args["--kit"])
    except ToolError as exc:
        print(f"LVS ERROR: {exc}")
        return 2
    print(summary(result))
    if args["--json"]:
        with open(args["--json"], "w") as f:
            json.dump(result, f, indent=1)
    return 0 if result["match"] and result["pin_binding_ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
