#!/usr/bin/env python3
"""gen.py: write and run the ngspice decks of the 8T XOR3 candidates (schematic level, no layout).

  python3 gen.py levels CAND CORNER DRIVE   DRIVE = ideal | inv  -> per-vector levels at 1 ns, 10 ns, 1 us
  python3 gen.py delay CAND                  typ, A->Y, 0.1 ns edge, 10 fF
  python3 gen.py all                         every candidate, every corner, both drives, + delays
Decks: cand_<CAND>.sp (subckt), lv_<CAND>_<corner>_<drive>.sp, dl_<CAND>.sp; results in res/<key>.json.
The kit: .lib cornerMOSlv.lib <mos_xx>, as flow/spice.py header() does; one ngspice thread (.spiceinit)."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125), "fast": ("mos_ff", 1.32, -40)}
WN, WP, WW = 0.64, 0.82, 0.15   # full-width N, full-width P, weak (minimum) width, um; L = 0.13 um

# Each device: (name, type, drain, gate, source, W um).  Nodes: A B C Y VDD VSS + internal.
# Bulks: NMOS -> VSS, PMOS -> VDD (taps).  Every candidate has exactly 8 devices.
CANDS = {
    # reference: the library's 8T pass-gate XOR3 (two 4T XNORs), no restoring stage
    "lab": ("labs/xor3pg_x1: two 4T XNORs, Y = (A xnor B) xnor C, no restore", [
        ("MP0", "p", "p1", "A", "VDD", WP), ("MP1", "p", "x1", "B", "p1", WP),
        ("MN0", "n", "x1", "B", "A", WN), ("MN1", "n", "x1", "A", "B", WN),
        ("MP2", "p", "p2", "x1", "VDD", WP), ("MP3", "p", "Y", "C", "p2", WP),
        ("MN2", "n", "Y", "C", "x1", WN), ("MN3", "n", "Y", "x1", "C", WN)]),
    # (a) 4T XNOR2 + 2T PMOS pass XOR + inverter: Z floats for x1 = C = 1
    "a42": ("(a) 4T XNOR x1 + 2 PMOS pass (Z = x1 xor C) + INV", [
        ("MP0", "p", "p1", "A", "VDD", WP), ("MP1", "p", "x1", "B", "p1", WP),
        ("MN0", "n", "x1", "B", "A", WN), ("MN1", "n", "x1", "A", "B", WN),
        ("MP2", "p", "Z", "C", "x1", WP), ("MP3", "p", "Z", "x1", "C", WP),
        ("MP4", "p", "Y", "Z", "VDD", WP), ("MN4", "n", "Y", "Z", "VSS", WN)]),
    # (b) keeper form: 3T pseudo-NMOS XNOR + 2 PMOS pass + NMOS keeper gated by Y + INV
    "b_keep": ("(b) pseudo-NMOS XNOR x1 + 2 PMOS pass + NMOS keeper (gate Y) on Z + INV", [
        ("MN0", "n", "x1", "B", "A", WN), ("MN1", "n", "x1", "A", "B", WN),
        ("MP0", "p", "x1", "VSS", "VDD", WW),
        ("MP2", "p", "Z", "C", "x1", WP), ("MP3", "p", "Z", "x1", "C", WP),
        ("MN2", "n", "Z", "Y", "VSS", WW),
        ("MP4", "p", "Y", "Z", "VDD", WP), ("MN4", "n", "Y", "Z", "VSS", WN)]),
    # (c) two 3T ratioed stages + INV: x1 = A xnor B (2 NMOS pass + always-on weak PMOS),
    #     Z = x1 xor C (2 PMOS pass + weak NMOS gated by C), Y = !Z
    "c_r1": ("(c) 3T XNOR (2N pass + weak P, gate VSS) + 3T XOR (2P pass + weak N, gate C) + INV", [
        ("MN0", "n", "x1", "B", "A", WN), ("MN1", "n", "x1", "A", "B", WN),
        ("MP0", "p", "x1", "VSS", "VDD", WW),
        ("MP2", "p", "Z", "C", "x1", WP), ("MP3", "p", "Z", "x1", "C", WP),
        ("MN2", "n", "Z", "C", "VSS", WW),
        ("MP4", "p", "Y", "Z", "VDD", WP), ("MN4", "n", "Y", "Z", "VSS", WN)]),
    # (c) as c_r1 but the weak pull-up of x1 gated by B: no fight for A=0,B=1; x1 = VDD-Vtn for A=B=1
    "c_r2": ("(c) 3T XNOR (2N pass + weak P, gate B) + 3T XOR (2P pass + weak N, gate C) + INV", [
        ("MN0", "n", "x1", "B", "A", WN), ("MN1", "n", "x1", "A", "B", WN),
        ("MP0", "p", "x1", "B", "VDD", WW),
        ("MP2", "p", "Z", "C", "x1", WP), ("MP3", "p", "Z", "x1", "C", WP),
        ("MN2", "n", "Z", "C", "VSS", WW),
        ("MP4", "p", "Y", "Z", "VDD", WP), ("MN4", "n", "Y", "Z", "VSS", WN)]),
    # (c) dual: x1 = A xor B (2 PMOS pass + always-on weak NMOS), Z = x1 xnor C (2 NMOS pass +
    #     weak PMOS gated by C), Y = !Z
    "c_r3": ("(c) dual: 3T XOR (2P pass + weak N, gate VDD) + 3T XNOR (2N pass + weak P, gate C) + INV", [
        ("MP0", "p", "x1", "B", "A", WP), ("MP1", "p", "x1", "A", "B", WP),
        ("MN0", "n", "x1", "VDD", "VSS", WW),
        ("MN2", "n", "Z", "C", "x1", WN), ("MN3", "n", "Z", "x1", "C", WN),
        ("MP2", "p", "Z", "C", "VDD", WW),
        ("MP4", "p", "Y", "Z", "VDD", WP), ("MN4", "n", "Y", "Z", "VSS", WN)]),
}
# skewed output inverter (narrow NMOS raises its switching point: Z falls through a PMOS pass only to ~|Vtp|)
for base in ("c_r1", "c_r2"):
    for wn in (0.30, 0.15):
        d, devs = CANDS[base]
        tag = f"{base}_n{int(wn * 100)}"
        CANDS[tag] = (d + f"; output inverter Wn = {wn} um",
                      [(n, t, dd, g, s, wn if n == "MN4" else w) for n, t, dd, g, s, w in devs])


def subckt(name, devs, wweak=None):
    lines = [f".SUBCKT x3_{name} A B C Y VDD VSS"]
    for dn, t, d, g, s, w in devs:
        if wweak is not None and w == WW:
            w = wweak
        b = "VSS" if t == "n" else "VDD"
        lines.append(f"X{dn} {d} {g} {s} {b} sg13_lv_{t}mos w={w:.2f}u l=0.13u")
    lines.append(".ENDS")
    return lines


def tour():
    """closed walk over the 3-cube flipping each input from each state (24 steps, 25 vectors)"""
    n, used, stack, out = 3, set(), [0], []
    while stack:
        v = stack[-1]
        for b in range(n):
            w = v ^ (1 << b)
            if (v, w) not in used:
                used.add((v, w)); stack.append(w); break
        else:
            out.append(stack.pop())
    out.reverse()
    return [tuple((v >> (n - 1 - i)) & 1 for i in range(n)) for v in out]


def header(corner):
    model, vdd, temp = CORNERS[corner]
    return [f"* corner {corner}: {model}, {vdd} V, {temp} C", f".lib cornerMOSlv.lib {model}",
            f".temp {temp}", ".option reltol=1e-3 klu"], vdd


def run(deck, lines):
    (HERE / deck).write_text("\n".join(lines + [".end"]) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT="/opt/pdk", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", deck], cwd=HERE, env=env, capture_output=True, text=True)
    (HERE / deck.replace(".sp", ".log")).write_text(p.stdout + p.stderr)
    if p.returncode or "rror" in p.stdout + p.stderr:
        bad = [l for l in (p.stdout + p.stderr).splitlines() if "rror" in l][:3]
        raise SystemExit(f"{deck}: {bad}")
    vals = {}
    for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", p.stdout, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def write_cand(name, wweak=None):
    desc, devs = CANDS[name]
    assert len(devs) == 8, name
    f = f"cand_{name}.sp"
    (HERE / f).write_text(f"* {desc}\n" + "\n".join(subckt(name, devs, wweak)) + "\n")
    return f


def levels(name, corner, drive, hold_us=1.0):
    """every vector of the tour held hold_us; Y read 1 ns, 10 ns and hold-1ns after each change;
    static current = current drawn from VDD and from every input source at the end of each hold"""
    cf = write_cand(name)
    hl, vdd = header(corner)
    tr = tour()
    T = hold_us * 1000.0  # ns
    L = hl + [f".include {cf}", f"VDD vdd 0 {vdd}"]
    for j, p in enumerate("ABC"):
        pts = [f"0 {vdd * tr[0][j]}"]
        for t, vec in enumerate(tr[1:], 1):
            prev = tr[t - 1][j]
            pts += [f"{t * T:.4f}n {vdd * prev}", f"{t * T + 0.1:.4f}n {vdd * vec[j]}"]
        src = p.lower() + ("0" if drive == "ideal" else "_n")
        # inv drive: the source makes the complement, a full-width inverter (library inv_x1 size) drives the pin
        if drive == "ideal":
            L.append(f"V{p} {p.lower()}0 0 PWL({' '.join(pts)})")
        else:
            pts = [re.sub(r" ([0-9.]+)$", lambda m: f" {vdd - float(m.group(1)):.4g}", q) for q in pts]
            L.append(f"V{p} {p.lower()}_n 0 PWL({' '.join(pts)})")
            wp, wn = (WP, WN) if drive == "inv" else (WW, WW)  # invmin: 0.15/0.15 um inverter
            L.append(f"XDP{p} {p.lower()}0 {p.lower()}_n vdd vdd sg13_lv_pmos w={wp}u l=0.13u")
            L.append(f"XDN{p} {p.lower()}0 {p.lower()}_n 0 0 sg13_lv_nmos w={wn}u l=0.13u")
    L += [f"XDUT a0 b0 c0 y vdd 0 x3_{name}", "CL y 0 10f"]
    for t in range(len(tr)):
        t0 = t * T
        for tag, dt in (("a", 1.0), ("b", 10.0), ("c", T - 1.0)):
            L.append(f".meas tran y{tag}_{t} find v(y) at={t0 + dt:.4f}n")
        L.append(f".meas tran iv_{t} find i(vdd) at={t0 + T - 1.0:.4f}n")
        for p in "ABC":
            L.append(f".meas tran i{p.lower()}_{t} find i(v{p.lower()}) at={t0 + T - 1.0:.4f}n")
    L.append(f".tran 20p {len(tr) * T:.4f}n")
    deck = f"lv_{name}_{corner}_{drive}.sp"
    m = run(deck, L)
    per = {}
    for t, vec in enumerate(tr):
        key = "".join(map(str, vec))
        want = vec[0] ^ vec[1] ^ vec[2]
        ya, yb, yc = (m.get(f"y{x}_{t}") for x in "abc")
        if drive == "ideal":  # current out of VDD and out of every input held high (ngspice: i<0 = sourcing)
            i_st = -m[f"iv_{t}"] - sum(m[f"i{p}_{t}"] for j, p in enumerate("abc") if vec[j])
        else:  # the drivers' inverters and the cell share VDD; the source current is gate only
            i_st = -m[f"iv_{t}"]
        e = per.setdefault(key, {"want": want, "y1n": [], "y10n": [], "yset": [], "istat_nA": []})
        e["y1n"].append(ya); e["y10n"].append(yb); e["yset"].append(yc); e["istat_nA"].append(i_st * 1e9)
    # worst over visits: lowest for a high, highest for a low
    out = {}
    for key, e in sorted(per.items()):
        f = min if e["want"] else max
        out[key] = {"want": e["want"], "y1n": f(e["y1n"]), "y10n": f(e["y10n"]), "yset": f(e["yset"]),
                    "istat_nA": max(e["istat_nA"])}
    return {"vdd": vdd, "vectors": out, "deck": deck}


def delay(name, pin="A"):
    """typ: pin rises then falls with the other two held, for each of the 4 side states; 0.1 ns edges
    (0-100 %), 10 fF"""
    cf = write_cand(name)
    hl, vdd = header("typ")
    L = hl + [f".include {cf}", f"VDD vdd 0 {vdd}"]
    res = {}
    for k, (b, c) in enumerate([(0, 0), (0, 1), (1, 0), (1, 1)]):
        others = [q for q in "ABC" if q != pin]
        L += [f"V{pin}{k} {pin.lower()}{k} 0 PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)",
              f"V{others[0]}{k} {others[0].lower()}{k} 0 {vdd * b}", f"V{others[1]}{k} {others[1].lower()}{k} 0 {vdd * c}",
              f"XD{k} a{k} b{k} c{k} y{k} vdd 0 x3_{name}", f"CL{k} y{k} 0 10f",
              f".meas tran dr{k} trig v({pin.lower()}{k}) val={vdd / 2} rise=1 targ v(y{k}) val={vdd / 2} cross=1",
              f".meas tran df{k} trig v({pin.lower()}{k}) val={vdd / 2} fall=1 targ v(y{k}) val={vdd / 2} cross=2"]
    L.append(".tran 2p 22n")
    m = run(f"dl_{name}{'' if pin == 'A' else '_' + pin}.sp", L)
    for k, (b, c) in enumerate([(0, 0), (0, 1), (1, 0), (1, 1)]):
        o = [q for q in "ABC" if q != pin]
        res[f"{o[0]}{b}{o[1]}{c}"] = {"A_rise_ps": (m.get(f"dr{k}") or float("nan")) * 1e12,
                                      "A_fall_ps": (m.get(f"df{k}") or float("nan")) * 1e12}
    return res


def main():
    what = sys.argv[1]
    (HERE / "res").mkdir(exist_ok=True)
    if what == "levels":
        name, corner, drive = sys.argv[2:5]
        r, key = levels(name, corner, drive), f"{name}_{corner}_{drive}"
    elif what == "delay":
        r, key = delay(sys.argv[2]), f"{sys.argv[2]}_delay"
    elif what == "delayc":
        r, key = delay(sys.argv[2], "C"), f"{sys.argv[2]}_delayC"
    (HERE / "res" / f"{key}.json").write_text(json.dumps(r, indent=1))
    print(json.dumps(r)[:3000])


if __name__ == "__main__":
    main()
