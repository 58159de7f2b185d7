"""compare.py OUT.md LAB... [--json FIG.json]: every Swarl cell beside the nearest kit cell or combination, on one bench.

Area; the graded arc's delay (check.spec delay_arc / delay_when) at typ, slew 0.1 ns, load 0.01 pF;
energy delivered by VDD and by the switching input over one full input cycle (rise and fall) on the same arc. Ours from the
klayout-pex netlist; the kit's from its own schematic netlists (sg13g2_stdcell.spice), wired as the
lab's `kit_wiring` says, and for single kit cells checked against the kit's Liberty at the same point.
Family paragraphs come from flow/compare_notes.md. --json writes the same figures, one entry per
cell, for flow/unmet.py (the targets list).
"""
import json
import re
import sys
from pathlib import Path

import kit
import libparse as L
from area_report import kit_cells
from char import BUILD, ROOT, arc_delays, cell_info, find_arc, parse_when, pex_netlist, spec

KIT = kit.pdk_root() / kit.NAME / "libs.ref/sg13g2_stdcell"
SLEW, LOAD = 0.1, 0.01


def kit_wrapper(lab, ins, outs, work):
    """A subckt kit_LAB with our pin names, built from the lab's kit_wiring:
    'cellA pin=net pin=net; cellB ...' (kit pin = our net; other nets are internal)."""
    wiring = spec(lab)["kit_wiring"]
    name = f"kit_{lab}"
    lines = [f".include {KIT / 'spice/sg13g2_stdcell.spice'}", f".subckt {name} {' '.join(ins + outs)} VDD VSS"]
    kit_ports = {}
    text = (KIT / "spice/sg13g2_stdcell.spice").read_text().splitlines()
    for l in text:
        w = l.split()
        if w and w[0].lower() == ".subckt":
            kit_ports[w[1]] = w[2:]
    for k, part in enumerate(x.strip() for x in wiring.split(";") if x.strip()):
        w = part.split()
        cell, conn = w[0], dict(c.split("=") for c in w[1:])
        conn.update({"VDD": "VDD", "VSS": "VSS"})
        missing = [p for p in kit_ports[cell] if p not in conn]
        if missing:
            raise ValueError(f"labs/{lab}/check.spec kit_wiring: {cell} pins {missing} not connected")
        lines.append(f"X{k} {' '.join(conn[p] for p in kit_ports[cell])} {cell}")
    lines.append(".ends")
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, name


def own_wrapper(lab, ins, outs, work):
    """A subckt own_LAB with the lab's pins, built from check.spec's `own_wiring` ('swarl_cell pin=net ...;
    ...', our pin = net) out of our own cells' extracted netlists (build/pex): the lab beside a combination
    of the library's cells (the 4:2 compressor beside two mirror adders in series)."""
    wiring = spec(lab)["own_wiring"]
    name = f"own_{lab}"
    lines, seen = [], set()
    body = [f".subckt {name} {' '.join(ins + outs)} VDD VSS"]
    for k, part in enumerate(x.strip() for x in wiring.split(";") if x.strip()):
        w = part.split()
        cell, conn = w[0], dict(c.split("=") for c in w[1:])
        net = pex_netlist(cell.removeprefix("swarl_"))
        if not net.exists():
            raise ValueError(f"labs/{lab}/check.spec own_wiring: no extracted netlist {net} for {cell}")
        head = next(l.split() for l in net.read_text().splitlines() if l.upper().startswith(".SUBCKT"))
        ports = head[2:]
        conn.update({"VDD": "VDD", "VSS": "VSS"})
        missing = [q for q in ports if q not in conn]
        if missing:
            raise ValueError(f"labs/{lab}/check.spec own_wiring: {cell} pins {missing} not connected")
        if net not in seen:
            lines.append(f".include {net}")
            seen.add(net)
        body.append(f"X{k} {' '.join(conn[q] for q in ports)} {head[1]}")
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{name}.spice"
    path.write_text("\n".join(lines + body + [".ends"]) + "\n")
    return path, name


def kit_liberty_delay(lab, p, o, side):
    """For a single-cell kit counterpart: the kit Liberty's delay (rise, fall) at the bench point."""
    parts = [x.strip() for x in spec(lab)["kit_wiring"].split(";") if x.strip()]
    if len(parts) != 1:
        return None
    w = parts[0].split()
    cell, conn = w[0], dict(c.split("=") for c in w[1:])
    rev = {v: k for k, v in conn.items()}
    lib = L.cells(L.parse((KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib").read_text()))[cell]
    want = {(rev[q] if v else "!" + rev[q]) for q, v in side.items() if q in rev}
    plain = None  # a timing group without `when`: the kit's default arc, used only where no `when` matches
    for pin in L.sub(lib, "pin"):
        if pin["name"] != rev[o]:
            continue
        for t in L.sub(pin, "timing"):
            if t["attrs"].get("related_pin") != rev[p]:
                continue
            # the kit writes both "A0&!A1" and "(A0 * !A1)"
            when = set(re.sub(r"[\s()]", "", t["attrs"].get("when", "")).replace("*", "&").split("&")) - {""}
            if not when:
                plain = plain or t
            elif when == want:
                return delays(t)
    return delays(plain) if plain else None


def delays(t):
    return {e: L.interp(L.table(L.sub(t, f"cell_{e}")[0]), SLEW, LOAD) for e in ("rise", "fall")}


def main(argv):
    argv = list(argv)
    fig_path = None
    if "--json" in argv:
        k = argv.index("--json")
        fig_path = Path(argv[k + 1])
        del argv[k:k + 2]
    if len(argv) < 3 or any(a.startswith("-") for a in argv[1:]):
        print("usage: compare.py OUT.md LAB... [--json FIGURES.json]", file=sys.stderr)
        return 2
    out, labs = Path(argv[1]), argv[2:]
    size, _count = kit_cells()
    rows, figures, owns = [], {}, []
    for lab in sorted(labs):
        s = spec(lab)
        if "delay_arc" not in s or "kit_wiring" not in s:
            continue
        g, ins, outs = cell_info(lab)
        p, o = [x.strip() for x in s["delay_arc"].split("->")]
        when = parse_when(s.get("delay_when"))
        side, sense = find_arc(lab, p, o, when)
        work = BUILD / "compare" / lab
        ours = arc_delays(pex_netlist(lab), g["name"], side, p, o, sense, "typ", SLEW, LOAD, work / "ours")
        kpath, kname = kit_wrapper(lab, ins, outs, work)
        kit = arc_delays(kpath, kname, side, p, o, sense, "typ", SLEW, LOAD, work / "kit")
        klib = kit_liberty_delay(lab, p, o, side)
        kit_area = sum(size[c][0] * size[c][1] for c in (x.split()[0] for x in s["kit_wiring"].split(";") if x.strip()))
        area = g["width"] * g["height"] / 1e6
        dm, dk = max(ours["rise"], ours["fall"]), max(kit["rise"], kit["fall"])
        check = "-" if not klib else f"{kit['rise'] / klib['rise']:.2f} / {kit['fall'] / klib['fall']:.2f}"
        kit_names = " + ".join(x.split()[0] for x in s["kit_wiring"].split(";") if x.strip())
        rows.append(f"| {g['name']} | {p}→{o} {when or ''} | {area:.2f} | {kit_names} | {kit_area:.2f} | {area / kit_area:.2f} | "
                    f"{ours['rise'] * 1000:.0f} / {ours['fall'] * 1000:.0f} | {kit['rise'] * 1000:.0f} / {kit['fall'] * 1000:.0f} | "
                    f"{dm / dk:.2f} | {ours['energy_pj'] * 1000:.1f} | {kit['energy_pj'] * 1000:.1f} | "
                    f"{ours['energy_pj'] / kit['energy_pj']:.2f} | {check} |")
        print(rows[-1], flush=True)
        own = {}
        if "own_wiring" in s:  # beside a combination of our own cells (own_wiring): the same arc, same bench
            opath, oname = own_wrapper(lab, ins, outs, work)
            od = arc_delays(opath, oname, side, p, o, sense, "typ", SLEW, LOAD, work / "own")
            names = [x.split()[0] for x in s["own_wiring"].split(";") if x.strip()]
            oarea = sum(cell_info(c.removeprefix("swarl_"))[0]["width"] * cell_info(c.removeprefix("swarl_"))[0]["height"]
                        for c in names) / 1e6
            own = {"own": " + ".join(names), "own_area_um2": round(oarea, 4), "own_area_ratio": round(area / oarea, 4),
                   "own_delay_ps": [round(od["rise"] * 1e3, 2), round(od["fall"] * 1e3, 2)],
                   "own_delay_ratio": round(dm / max(od["rise"], od["fall"]), 4)}
            owns.append(f"| {g['name']} | {p}→{o} {when or ''} | {own['own']} | {area:.2f} / {oarea:.2f} | "
                        f"{own['own_area_ratio']:.2f} | {ours['rise'] * 1000:.0f} / {ours['fall'] * 1000:.0f} | "
                        f"{od['rise'] * 1000:.0f} / {od['fall'] * 1000:.0f} | {own['own_delay_ratio']:.2f} |")
        figures[lab] = {**own, "cell": g["name"], "arc": f"{p}->{o}", "when": when or "", "kit": kit_names,
                        "area_um2": round(area, 4), "kit_area_um2": round(kit_area, 4),
                        "area_ratio": round(area / kit_area, 4),
                        "delay_ps": [round(ours["rise"] * 1e3, 2), round(ours["fall"] * 1e3, 2)],
                        "kit_delay_ps": [round(kit["rise"] * 1e3, 2), round(kit["fall"] * 1e3, 2)],
                        "delay_ratio": round(dm / dk, 4),
                        "energy_fj": round(ours["energy_pj"] * 1e3, 3), "kit_energy_fj": round(kit["energy_pj"] * 1e3, 3),
                        "energy_ratio": round(ours["energy_pj"] / kit["energy_pj"], 4)}
    notes = (ROOT / "flow/compare_notes.md").read_text() if (ROOT / "flow/compare_notes.md").exists() else ""
    text = ["# Swarl beside the kit", "",
            "Generated by `flow/compare.py`. Typical corner (mos_tt, 1.2 V, 25 C); the graded arc of each lab",
            f"(check.spec) with a {SLEW} ns input slew (20-80 %) and {LOAD * 1000:.0f} fF load; delays 50 %-50 % in ps",
            "(output rise / fall); energy in fJ delivered by VDD and by the switching input's source over one full",
            "input cycle (rise then fall), load included (a pass-gate cell charges its output partly from an input).",
            "Ours: klayout-pex 2.5D RC netlists. Kit: its schematic netlists on the same bench, wired",
            "as each lab's `kit_wiring`; *kit sim / Liberty* checks that bench against the kit's own Liberty",
            "(single kit cells only; rise / fall). Ratios are ours / kit's.", "",
            "| cell | arc | area µm² | kit | kit area µm² | area ratio | delay ps | kit delay ps | delay ratio | "
            "energy fJ | kit energy fJ | energy ratio | kit sim / Liberty |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"] + rows
    if owns:
        text += ["", "Beside the library's own cells (check.spec `own_wiring`: the same arc on the same bench, our",
                 "extracted netlists wired as stated; ratios are the cell's / the combination's):", "",
                 "| own cells: cell | arc | combination | area µm² cell / combination | area ratio | delay ps "
                 "| combination delay ps | delay ratio |", "|---|---|---|---|---|---|---|---|"] + owns
    text += ["", notes]
    out.write_text("\n".join(text) + "\n")
    if fig_path:
        fig_path.parent.mkdir(parents=True, exist_ok=True)
        fig_path.write_text(json.dumps({"slew_ns": SLEW, "load_pf": LOAD, "corner": "typ", "cells": figures},
                                       indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
