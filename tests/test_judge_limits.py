"""Issue 13: every limit of the independent benches' judge (tests/benches/judge.py), of the unmet list's
aims (flow/unmet.py on targets.toml) and of the characterizer's calibration (flow/charcal.py) fails one
step past it, on each side it has, and passes at it (register: tests/thresholds/benches.toml,
unmet.toml, char.toml).

No simulation: the judge runs on a synthetic cell whose measured figures (a liberty.json-shaped doc)
and Liberty text are written here, so that each figure can be put exactly where a limit is; the unmet
list's measure functions run on a fake build folder holding only the files they read.

At the limit: the judge compares binary floats, so a decimal figure exactly on a decimal limit (a ratio
of 1.05 against 5 %) lands a rounding (1e-16) on either side of it. The at-limit cases put the figure
AT = 1e-9 of the allowance inside the limit, far below the last digit any figure is stated in; one step
past is a thousandth of a ratio (as tests/test_charcal.py), 0.1 % of an absolute floor, 0.001 of the
unit of an absolute report tolerance, or the last digit the unmet list's source states its figure in.

The judge's and the calibration's limits are written here as the register states them (not read from
the code), so that a tolerance changed in the code fails its cases until the register says so too; the
unmet list's aims are read from targets.toml, where they are stated.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import types

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "benches"))
import judge as J  # noqa: E402

import charcal  # noqa: E402
import unmet  # noqa: E402

AT = 1e-9
CORNER = "typ"
VDD = J.VDD[CORNER]
SLEWS, LOADS = [0.1, 0.2], [0.01, 0.1]
POINT = (SLEWS[0], LOADS[0])  # a grid point: the Liberty's constant tables give their value exactly
CAP = 4 * LOADS[-1]  # the characterizer's cap of max_capacitance (judge.maxcap_row)
MT = 2.0  # default_max_transition of the synthetic Liberty, ns

# the judge's limits as tests/thresholds/benches.toml states them
TOL = {"cell_rise": 0.05, "cell_fall": 0.05, "rise_transition": 0.05, "fall_transition": 0.05,
       "rise_capacitance": 0.10, "fall_capacitance": 0.10, "capacitance": 0.10}
POWER_REL, POWER_CV2 = 0.15, 0.002  # of the Liberty's energy; of C_load VDD^2 at the point
LEAK_REL, LEAK_PW = 0.15, 0.5  # of the Liberty's leakage; pW
MAXCAP_HI, MAXCAP_LO, AT_CAP = 1.05, 0.25, 0.01  # x default_max_transition; of the cap (strict)
REPORT_TOL = {"area": 0.006, "w": 0.006, "h": 0.006, "ratio": 0.006, "delay_rel": 0.03, "delay_abs_ps": 2.0,
              "delay_ratio": 0.03, "energy_rel": 0.04, "energy_abs_fj": 0.3, "energy_ratio": 0.04,
              "kit_sim_lib": 0.02, "level_v": 0.015}
# flow/charcal.py's, as tests/thresholds/char.toml states them
CHARCAL_TOL = {"cell_rise": 0.03, "cell_fall": 0.03, "rise_transition": 0.03, "fall_transition": 0.03,
               "rise_power": 0.20, "fall_power": 0.20, "rise_capacitance": 0.10, "fall_capacitance": 0.10,
               "capacitance": 0.10, "leakage": 0.15}
CHARCAL_FLOOR = 0.002  # of C V^2

# one figure per entry type, the bench's and the Liberty's alike (the judge's units: ns, fJ, fF, pW)
BASE = {"cell_rise": 0.2, "cell_fall": 0.25, "rise_transition": 0.3, "fall_transition": 0.35,
        "rise_power": 4.0, "fall_power": 5.0, "rise_capacitance": 2.0, "fall_capacitance": 2.5}
LEAK = 10.0  # pW, every state


# ---------------------------------------------------------------------------------------------
# a synthetic cell: measured figures (liberty.json's shape) and its Liberty text

INV = (("A",), lambda e: 1 - e["A"], "!A")
NAND2 = (("A", "B"), lambda e: 1 - (e["A"] & e["B"]), "!(A&B)")


def states(inputs):
    n = len(inputs)
    return [tuple((i >> (n - 1 - k)) & 1 for k in range(n)) for i in range(2 ** n)]


def when_of(inputs, bits):
    return "&".join(p if b else "!" + p for p, b in zip(inputs, bits))


def table(kind, value, template="T2"):
    v = repr(float(value))
    return (f"        {kind} ({template}) {{\n"
            f"          index_1 (\"{', '.join(map(repr, SLEWS))}\");\n"
            f"          index_2 (\"{', '.join(map(repr, LOADS))}\");\n"
            f"          values (\"{v}, {v}\", \"{v}, {v}\");\n        }}\n")


def synthetic(cell=INV, meas=None, lib=None, name="syn_x1"):
    """(doc, Liberty text) of one cell at CORNER.
    meas: the bench's figures, BASE overridden: entry -> value; 'leak' {state bits: pW}; 'maxcap_t' ns.
    lib: the Liberty's, BASE overridden: entry -> value; 'capacitance'; 'leak' {state bits: pW} or None
    (no leakage_power groups); 'cell_leakage_power' (None: absent); 'max_capacitance'; 'function';
    'timing_sense' {rel: sense}; 'when' {rel: when}; 'drop' (related pins without a timing group);
    'omit' (pin attributes left out)."""
    inputs, fn, func = cell
    meas, lib = {**BASE, **(meas or {})}, {**BASE, **(lib or {})}
    truth = {"".join(map(str, b)): {"Y": fn(dict(zip(inputs, b)))} for b in states(inputs)}
    cellm = {"lab": None, "kind": "lab", "inputs": list(inputs), "outputs": ["Y"], "truth": truth, "corners": {}}
    sens = J.sensitized(cellm)
    res = {k: meas[k] for k in BASE}
    inst = [{"role": "timing", "out": o, "rel": rel, "side": dict(side), "sense": s, "point": "interior",
             "wave": "driver", "slew": POINT[0], "load": POINT[1], "others": {}, "res": dict(res)}
            for (o, rel, side), s in sens.items()]
    for p in inputs:
        inst.append({"role": J.cap_role(name), "out": "Y", "rel": p, "side": {}, "sense": None, "point": "cap",
                     "wave": "driver", "slew": 0.03, "load": POINT[1], "others": {},
                     "res": {k: meas[k] for k in J.CAPS}})
    t = meas.get("maxcap_t", 0.5 * MT)
    for load in (LOADS[0], CAP):
        inst.append({"role": "maxcap", "out": "Y", "rel": inputs[0], "side": {}, "sense": None,
                     "point": "maxcap", "wave": "driver", "slew": SLEWS[-1], "load": load, "others": {},
                     "res": {"rise_transition": t, "fall_transition": t}})
    cellm["corners"][CORNER] = {"grid": {"slews": SLEWS, "loads": LOADS}, "points": {"interior": list(POINT)},
                                "instances": inst}
    mleak = {b: LEAK for b in states(inputs)}
    mleak.update(meas.get("leak", {}))
    doc = {"cells": {name: cellm},
           "leakage": {CORNER: [{"cell": name, "state": dict(zip(inputs, b)), "i_vdd": pw * 1e-12, "vdd": 1.0}
                                for b, pw in mleak.items()]}}
    # the Liberty
    lleak = lib.get("leak", {}) if "leak" in lib else {}
    lleak = None if lleak is None else {**{b: LEAK for b in states(inputs)}, **lleak}
    omit = set(lib.get("omit", ()))
    cl = lib.get("cell_leakage_power", LEAK)
    idx = [f"    index_1 (\"{', '.join(map(repr, SLEWS))}\");", f"    index_2 (\"{', '.join(map(repr, LOADS))}\");"]
    L = ["library (syn) {", "  delay_model : table_lookup;", "  time_unit : \"1ns\";", "  capacitive_load_unit (1,pf);",
         "  leakage_power_unit : \"1pW\";", f"  default_max_transition : {MT!r};",
         "  lu_table_template (T2) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", *idx, "  }",
         "  power_lut_template (P2) {", "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;", *idx, "  }",
         f"  cell ({name}) {{", "    area : 4.0;"]
    if cl is not None:
        L.append(f"    cell_leakage_power : {cl!r};")
    for b, pw in (lleak or {}).items():
        L += ["    leakage_power () {", f"      value : {pw!r};", f"      when : \"{when_of(inputs, b)}\";", "    }"]
    caps = {"capacitance": lib.get("capacitance", (lib["rise_capacitance"] + lib["fall_capacitance"]) / 2),
            "rise_capacitance": lib["rise_capacitance"], "fall_capacitance": lib["fall_capacitance"]}
    for p in inputs:
        L += [f"    pin ({p}) {{", "      direction : input;"]
        L += [f"      {k} : {v / 1e3!r};" for k, v in caps.items() if k not in omit]
        L.append("    }")
    L += ["    pin (Y) {", "      direction : output;", f"      function : \"{lib.get('function', func)}\";",
          f"      max_capacitance : {lib.get('max_capacitance', 0.2)!r};"]
    for rel in inputs:
        if rel in lib.get("drop", ()):
            continue
        ss = {s for (o, r, _), s in sens.items() if r == rel}
        sense = lib.get("timing_sense", {}).get(rel, "positive_unate" if ss == {1} else
                                                 "negative_unate" if ss == {-1} else "non_unate")
        when = lib.get("when", {}).get(rel)
        L += ["      timing () {", f"        related_pin : \"{rel}\";", f"        timing_sense : {sense};"]
        if when:
            L.append(f"        when : \"{when}\";")
        L += [table(k, lib[k]) for k in J.TIMING]
        L += ["      }", "      internal_power () {", f"        related_pin : \"{rel}\";"]
        if when:
            L.append(f"        when : \"{when}\";")
        L += [table(k, lib[k] / 1e3, "P2") for k in J.POWER]  # fJ -> pJ
        L.append("      }")
    L += ["    }", "  }", "}", ""]
    return doc, "\n".join(L)


def judged(doc, text, name="syn_x1"):
    return J.judge_liberty(doc, CORNER, text, [name])


def verdict(rows, entry, what=None):
    """The verdicts of one entry type's rows (those whose 'what' starts with `what`); every other row
    passes (the synthetic pair is clean but for the figure a case moves)."""
    mine = [r for r in rows if r["entry"] == entry and (what is None or r["what"].startswith(what))]
    others = [r for r in rows if r not in mine and not r["ok"]]
    assert mine, f"no {entry} row"
    assert not others, f"rows other than {entry} fail: {others}"
    return {r["ok"] for r in mine}


def test_synthetic_pair_passes_on_every_entry_type():
    for cell in (INV, NAND2):
        rows = judged(*synthetic(cell))
        assert {r["entry"] for r in rows} == set(J.ENTRY_TYPES)
        assert all(r["ok"] for r in rows), [r for r in rows if not r["ok"]]


# ---------------------------------------------------------------------------------------------
# ratio tolerances: delays and transitions (TOL_TIMING), pin capacitances (TOL_CAP)

RATIO = list(J.TIMING) + list(J.CAPS) + ["capacitance"]
SIDES = {"upper": 1, "lower": -1}


def ratio_pair(entry, k):
    """The synthetic pair with the bench's `entry` at (1 + k) of the Liberty's."""
    if entry == "capacitance":  # the mean of the measured edges; the edges' own rows left out
        lv = (BASE["rise_capacitance"] + BASE["fall_capacitance"]) / 2
        m = lv * (1 + k)
        return synthetic(meas={"rise_capacitance": m, "fall_capacitance": m},
                         lib={"omit": ("rise_capacitance", "fall_capacitance")})
    return synthetic(meas={entry: BASE[entry] * (1 + k)})


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("entry", RATIO)
def test_ratio_one_step_past_fails(entry, side):
    k = SIDES[side] * (TOL[entry] + 0.001)
    assert verdict(judged(*ratio_pair(entry, k)), entry) == {False}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("entry", RATIO)
def test_ratio_at_the_limit_passes(entry, side):
    k = SIDES[side] * TOL[entry] * (1 - AT)
    assert verdict(judged(*ratio_pair(entry, k)), entry) == {True}


# ---------------------------------------------------------------------------------------------
# internal energy: 15 % of the Liberty's figure + 0.2 % of C_load VDD^2 (TOL_POWER_REL, TOL_POWER_CV2)

FLOOR_FJ = POWER_CV2 * POINT[1] * VDD ** 2 * 1e3  # pF V^2 = pJ -> fJ


def power_pair(entry, side, part, past):
    """part 'rel': a fair-sized energy, past by a thousandth of it; 'floor': an energy a tenth of the
    floor (the relative part alone would allow 1.5 % of the floor), past by 0.1 % of the floor."""
    lv = BASE[entry] if part == "rel" else 0.1 * FLOOR_FJ
    allow = POWER_REL * lv + FLOOR_FJ
    d = allow + (0.001 * lv if part == "rel" else 0.001 * FLOOR_FJ) if past else allow * (1 - AT)
    return synthetic(meas={entry: lv + SIDES[side] * d}, lib={entry: lv})


@pytest.mark.parametrize("part", ["rel", "floor"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("entry", J.POWER)
def test_power_one_step_past_fails(entry, side, part):
    assert verdict(judged(*power_pair(entry, side, part, True)), entry) == {False}


@pytest.mark.parametrize("part", ["rel", "floor"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("entry", J.POWER)
def test_power_at_the_limit_passes(entry, side, part):
    assert verdict(judged(*power_pair(entry, side, part, False)), entry) == {True}


# ---------------------------------------------------------------------------------------------
# leakage per state: 15 % + 0.5 pW (TOL_LEAK, TOL_LEAK_ABS_PW); cell_leakage_power: 15 % (ratio)

def leak_pair(side, part, past):
    """The state A=1 ('when A') at lv + d; part 'rel': lv 10 nW, past by a thousandth of it; 'floor':
    lv 2 pW (the floor is 0.5 of the 0.8 pW allowed), past by 0.1 % of the floor."""
    lv = 10000.0 if part == "rel" else 2.0
    allow = LEAK_REL * lv + LEAK_PW
    d = allow + (0.001 * lv if part == "rel" else 0.001 * LEAK_PW) if past else allow * (1 - AT)
    return synthetic(meas={"leak": {(1,): lv + SIDES[side] * d}},
                     lib={"leak": {(1,): lv}, "cell_leakage_power": None})


@pytest.mark.parametrize("part", ["rel", "floor"])
@pytest.mark.parametrize("side", SIDES)
def test_leakage_one_step_past_fails(side, part):
    assert verdict(judged(*leak_pair(side, part, True)), "leakage", "when A ") == {False}


@pytest.mark.parametrize("part", ["rel", "floor"])
@pytest.mark.parametrize("side", SIDES)
def test_leakage_at_the_limit_passes(side, part):
    assert verdict(judged(*leak_pair(side, part, False)), "leakage", "when A ") == {True}


def cell_leak_pair(side, k):
    """Every state at lv (1 + k) against cell_leakage_power lv, 10 nW: a thousandth of it (10 pW) is
    far beyond the 0.5 pW floor the per-state rows have, so these cases hold with or without it."""
    lv = 10000.0
    return synthetic(meas={"leak": {(0,): lv * (1 + k), (1,): lv * (1 + k)}},
                     lib={"leak": None, "cell_leakage_power": lv})


@pytest.mark.parametrize("side", SIDES)
def test_cell_leakage_one_step_past_fails(side):
    k = SIDES[side] * (LEAK_REL + 0.001)
    assert verdict(judged(*cell_leak_pair(side, k)), "leakage", "cell_leakage_power") == {False}


@pytest.mark.parametrize("side", SIDES)
def test_cell_leakage_at_the_limit_passes(side):
    k = SIDES[side] * LEAK_REL * (1 - AT)
    assert verdict(judged(*cell_leak_pair(side, k)), "leakage", "cell_leakage_power") == {True}


# ---------------------------------------------------------------------------------------------
# max_capacitance: the transition there within [MAXCAP_FLOOR, 1 + TOL_TIMING] x default_max_transition,
# the floor waived within 1 % (strict) of the characterizer's cap

MAXCAP = {  # case: (transition at max_capacitance / MT, max_capacitance pF)
    "upper-past": (MAXCAP_HI + 0.001, 0.2), "upper-at": (MAXCAP_HI * (1 - AT), 0.2),
    "lower-past": (MAXCAP_LO - 0.001, 0.2), "lower-at": (MAXCAP_LO * (1 + AT), 0.2),
    # below the floor, max_capacitance at the cap: waived within 1 % of it, not at 1 % (strict) or past
    "cap-above-past": (MAXCAP_LO - 0.001, CAP * (1 + AT_CAP + 0.001)),
    "cap-below-past": (MAXCAP_LO - 0.001, CAP * (1 - AT_CAP - 0.001)),
    "cap-above-at": (MAXCAP_LO - 0.001, CAP * (1 + AT_CAP)), "cap-below-at": (MAXCAP_LO - 0.001, CAP * (1 - AT_CAP)),
    "cap-above-inside": (MAXCAP_LO - 0.001, CAP * (1 + AT_CAP - 0.001)),
    "cap-below-inside": (MAXCAP_LO - 0.001, CAP * (1 - AT_CAP + 0.001)),
}


def maxcap_verdict(case):
    frac, mc = MAXCAP[case]
    rows = judged(*synthetic(meas={"maxcap_t": frac * MT}, lib={"max_capacitance": mc}))
    return verdict(rows, "max_capacitance")


MAXCAP_PAST = [c for c in MAXCAP if c.endswith("-past") or c.startswith("cap-") and c.endswith("-at")]
MAXCAP_AT = [c for c in MAXCAP if not c.startswith("cap-") and c.endswith("-at") or c.endswith("-inside")]


@pytest.mark.parametrize("case", MAXCAP_PAST)
def test_maxcap_one_step_past_fails(case):
    assert maxcap_verdict(case) == {False}


@pytest.mark.parametrize("case", MAXCAP_AT)
def test_maxcap_at_the_limit_passes(case):
    assert maxcap_verdict(case) == {True}


# ---------------------------------------------------------------------------------------------
# exact entries: timing_sense (and its when), arcs, function against the Verilog model

EXACT_FAIL = {
    "sense-flipped": (INV, {"timing_sense": {"A": "positive_unate"}}, "timing_sense"),
    "sense-non-unate": (INV, {"timing_sense": {"A": "non_unate"}}, "timing_sense"),
    "when-not-sensitized": (NAND2, {"when": {"A": "!B"}}, "timing_sense"),  # A->Y does not move at B=0
    "one-arc-missing": (NAND2, {"drop": ("B",)}, "arcs"),
    "function-one-vector": (NAND2, {"function": "!(A&B)&(A|B)"}, "function"),  # differs at A=B=0 only
}
EXACT_PASS = {
    "sense": (INV, {}, "timing_sense"), "when-sensitized": (NAND2, {"when": {"A": "B"}}, "timing_sense"),
    "every-arc": (NAND2, {}, "arcs"), "function": (NAND2, {"function": "!A|!B"}, "function"),
}


@pytest.mark.parametrize("case", EXACT_FAIL)
def test_exact_entry_one_off_fails(case):
    cell, lib, entry = EXACT_FAIL[case]
    rows = [r for r in judged(*synthetic(cell, lib=lib)) if r["entry"] == entry]
    assert rows and not all(r["ok"] for r in rows)
    if entry == "function":
        assert rows[0]["measured"] == 1  # one vector of four


@pytest.mark.parametrize("case", EXACT_PASS)
def test_exact_entry_matching_passes(case):
    cell, lib, entry = EXACT_PASS[case]
    assert verdict(judged(*synthetic(cell, lib=lib)), entry) == {True}


# ---------------------------------------------------------------------------------------------
# the reports' figures against the bench (TOL_REPORT; judge_area, judge_swing, judge_compare)

CELL, VARIANT = "swarl_syn_x1", J.COMPARE_VARIANT


def report_doc(rise_ns=1.0, energy_fj=100.0):
    """Bench figures for one compared cell (its kit cell sg13g2_inv_1, so 'kit sim / Liberty' is judged
    against the kit's typ Liberty): delays rise_ns (kit 0.8 of them), energies energy_fj per cycle."""
    res = lambda f: {"cell_rise": rise_ns * f, "cell_fall": rise_ns * f * 0.9,
                     "cycle_vdd_energy": energy_fj * f * 0.75, "cycle_input_energy": energy_fj * f * 0.25}
    return {"area": {CELL: {"lab": "syn_x1", "w_um": 1.44, "h_um": 2.94, "area_um2": 1.44 * 2.94, "t": 4,
                            "kit": ["sg13g2_inv_1"], "kit_area_um2": 5.4432, "kit_t": 2}},
            "swing": {CELL: {"cell": CELL, "corner": "slow", "vdd": 1.08,
                             "outputs": {"Y": {"worst_high": 1.05, "worst_low": 0.02, "logic": True,
                                               "settled_high": 1.07, "settled_low": 0.01}}}},
            "compare": {CELL: {"lab": "syn_x1", "rel": "A", "out": "Y", "side": {}, "kit": ["sg13g2_inv_1"],
                               "kit_wiring": "sg13g2_inv_1 A=A Y=Y", "slew_ns": 0.1, "load_pf": 0.01,
                               "swarl": {VARIANT: {"res": res(1.0)}}, "kit_bench": {VARIANT: {"res": res(0.8)}}}}}


def report_rows(doc):
    """{report: [cells of the row]} stating exactly what the bench measured."""
    a = doc["area"][CELL]
    f = J.compare_figures(doc, VARIANT)[CELL]
    ks = J.kit_sim_vs_liberty(doc, CELL, VARIANT)
    r = repr
    return {"area.md": [CELL, r(a["w_um"]), r(a["h_um"]), r(a["area_um2"]), str(a["t"]), "A:2 Y:2", "sg13g2_inv_1",
                        r(a["kit_area_um2"]), str(a["kit_t"]), r(a["area_um2"] / a["kit_area_um2"])],
            "swing.md": [CELL, "Y", r(1.05), r(0.02), r(1.07), r(0.01), "yes", "rail to rail"],
            "compare.md": [CELL, "A→Y", r(a["area_um2"]), "sg13g2_inv_1", r(a["kit_area_um2"]),
                           r(a["area_um2"] / a["kit_area_um2"]), f"{f['ours_rise_ps']!r} / {f['ours_fall_ps']!r}",
                           f"{f['kit_rise_ps']!r} / {f['kit_fall_ps']!r}", r(f["delay_ratio"]),
                           r(f["ours_energy_fj"]), r(f["kit_energy_fj"]), r(f["energy_ratio"]),
                           f"{ks[0]!r} / {ks[1]!r}"]}


HEADERS = {"area.md": "| cell | W µm | H µm | area µm² | T | M2 tracks per pin | kit | kit area µm² | kit T | "
                      "ratio |",
           "swing.md": "| cell | output | worst high V | worst low V | settled high V | settled low V | logic | verdict |",
           "compare.md": "| cell | arc | area µm² | kit | kit area µm² | area ratio | delay ps | kit delay ps | "
                         "delay ratio | energy fJ | kit energy fJ | energy ratio | kit sim / Liberty |"}


def report_texts(rows):
    out = {}
    for rep, cells in rows.items():
        h = HEADERS[rep]
        out[rep] = "\n".join(["# x", "", h, "|" + "---|" * (h.count("|") - 1), "| " + " | ".join(cells) + " |", ""])
    return out


# key: (report, column index, column label, abs tolerance, rel tolerance, bench figures)
REPORT = {
    "w": ("area.md", 1, "W µm", REPORT_TOL["w"], 0, {}),
    "h": ("area.md", 2, "H µm", REPORT_TOL["h"], 0, {}),
    "area": ("area.md", 3, "area µm²", REPORT_TOL["area"], 0, {}),
    "kit-area": ("area.md", 7, "kit area µm²", REPORT_TOL["area"], 0, {}),
    "ratio": ("area.md", 9, "ratio", REPORT_TOL["ratio"], 0, {}),
    "compare-area": ("compare.md", 2, "area µm²", REPORT_TOL["area"], 0, {}),
    "compare-area-ratio": ("compare.md", 5, "area ratio", REPORT_TOL["ratio"], 0, {}),
    "delay-abs": ("compare.md", 6, "delay ps", REPORT_TOL["delay_abs_ps"], 0, {"rise_ns": 0.01}),
    "delay-rel": ("compare.md", 6, "delay ps", 0, REPORT_TOL["delay_rel"], {"rise_ns": 1.0}),
    "kit-delay-abs": ("compare.md", 7, "kit delay ps", REPORT_TOL["delay_abs_ps"], 0, {"rise_ns": 0.01}),
    "kit-delay-rel": ("compare.md", 7, "kit delay ps", 0, REPORT_TOL["delay_rel"], {"rise_ns": 1.0}),
    "delay-ratio": ("compare.md", 8, "delay ratio", REPORT_TOL["delay_ratio"], 0, {}),
    "energy-abs": ("compare.md", 9, "energy fJ", REPORT_TOL["energy_abs_fj"], 0, {"energy_fj": 1.0}),
    "energy-rel": ("compare.md", 9, "energy fJ", 0, REPORT_TOL["energy_rel"], {"energy_fj": 100.0}),
    "kit-energy-abs": ("compare.md", 10, "kit energy fJ", REPORT_TOL["energy_abs_fj"], 0, {"energy_fj": 1.0}),
    "kit-energy-rel": ("compare.md", 10, "kit energy fJ", 0, REPORT_TOL["energy_rel"], {"energy_fj": 100.0}),
    "energy-ratio": ("compare.md", 11, "energy ratio", REPORT_TOL["energy_ratio"], 0, {}),
    "kit-sim": ("compare.md", 12, "kit sim / Liberty", REPORT_TOL["kit_sim_lib"], 0, {}),
    "level-high": ("swing.md", 2, "Y worst high V", REPORT_TOL["level_v"], 0, {}),
    "level-low": ("swing.md", 3, "Y worst low V", REPORT_TOL["level_v"], 0, {}),
    "settled-high": ("swing.md", 4, "Y settled high V", REPORT_TOL["level_v"], 0, {}),
    "settled-low": ("swing.md", 5, "Y settled low V", REPORT_TOL["level_v"], 0, {}),
}


def moved(m, tol_abs, tol_rel, sign, past):
    """The reported figure at (or one step past) the limit from the bench's m: an absolute tolerance
    |m - r| <= a, or a relative one |m - r| <= rel |r| (of the reported figure r)."""
    if tol_rel:
        k = tol_rel + 0.001 if past else tol_rel * (1 - AT)
        return m / (1 - sign * k)
    return m + sign * (tol_abs + 0.001 if past else tol_abs * (1 - AT))


def report_verdict(key, side, past):
    rep, col, label, ta, tr, figs = REPORT[key]
    doc = report_doc(**figs)
    rows = report_rows(doc)
    base = J.judge_reports(doc, report_texts(rows))
    assert base and all(r["ok"] for r in base), [r for r in base if not r["ok"]]
    cells = rows[rep]
    parts = cells[col].split(" / ")
    parts[0] = repr(moved(float(parts[0]), ta, tr, SIDES[side], past))
    cells[col] = " / ".join(parts)
    got = [r for r in J.judge_reports(doc, report_texts(rows))]
    mine = [r for r in got if r["report"] == rep and r["column"] == label]
    assert mine and all(r["ok"] for r in got if r not in mine)
    return {r["ok"] for r in mine}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("key", REPORT)
def test_report_figure_one_step_past_fails(key, side):
    assert report_verdict(key, side, True) == {False}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("key", REPORT)
def test_report_figure_at_the_limit_passes(key, side):
    assert report_verdict(key, side, False) == {True}


# exact report columns: transistor counts and the logic verdict; one off fails, the same passes
REPORT_EXACT = {"T": ("area.md", 4, "T", "5"), "kit-T": ("area.md", 8, "kit T", "3"),
                "logic": ("swing.md", 6, "Y logic", "no")}


@pytest.mark.parametrize("key", REPORT_EXACT)
def test_report_exact_column_one_off_fails(key):
    rep, col, label, wrong = REPORT_EXACT[key]
    doc = report_doc()
    rows = report_rows(doc)
    rows[rep][col] = wrong
    got = [r for r in J.judge_reports(doc, report_texts(rows)) if r["report"] == rep and r["column"] == label]
    assert got and not any(r["ok"] for r in got)


@pytest.mark.parametrize("key", REPORT_EXACT)
def test_report_exact_column_matching_passes(key):
    rep, col, label, _ = REPORT_EXACT[key]
    doc = report_doc()
    got = [r for r in J.judge_reports(doc, report_texts(report_rows(doc))) if r["report"] == rep
           and r["column"] == label]
    assert got and all(r["ok"] for r in got)


# ---------------------------------------------------------------------------------------------
# the benches' settling rule (tests/benches/libbench.settled: a window whose output did not settle is
# run again, and after RETRIES a BenchError stops `make liberty-benches`): strict bounds, so the case
# at the limit is one step (0.1 % of it) inside, and one step past is 0.1 % beyond

RAIL_SETTLE, WEAK_SETTLE, LOAD_SETTLE = 5e-4, 1e-2, 0.01  # x VDD, as the register states them
SETTLE = {  # case: f -> (v_end, v_before, role) with the figure the rule bounds at f x its limit
    "rail-distance": lambda f: (VDD - RAIL_SETTLE * VDD * f, VDD - 0.05, "timing"),
    "rail-motion": lambda f: (VDD - 0.01, VDD - 0.01 - RAIL_SETTLE * VDD * f, "timing"),
    "weak-motion": lambda f: (0.75 * VDD, 0.75 * VDD - WEAK_SETTLE * VDD * f, "timing"),
    "maxcap-motion": lambda f: (0.5 * VDD, 0.5 * VDD + LOAD_SETTLE * VDD * f, "maxcap"),
    "cap-motion": lambda f: (0.02 * VDD, 0.02 * VDD + LOAD_SETTLE * VDD * f, "cap"),
}


@pytest.mark.parametrize("case", SETTLE)
def test_settle_one_step_past_not_settled(case):
    import libbench
    v_end, v_before, role = SETTLE[case](1.001)
    assert libbench.settled(v_end, v_before, VDD, role) is False


@pytest.mark.parametrize("case", SETTLE)
def test_settle_one_step_inside_settled(case):
    import libbench
    v_end, v_before, role = SETTLE[case](0.999)
    assert libbench.settled(v_end, v_before, VDD, role) is True


# ---------------------------------------------------------------------------------------------
# flow/charcal.py: the at-limit half of tests/test_charcal.py's edges (the one-step-past half is there)

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("entry", sorted(CHARCAL_TOL))
def test_charcal_tolerance_at_the_limit_passes(entry, side):
    want = 2.0
    got = want * (1 + SIDES[side] * CHARCAL_TOL[entry] * (1 - AT))
    assert charcal.off(entry, got, want, None) <= 1


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("entry", ["rise_power", "fall_power"])
def test_charcal_energy_floor_at_the_limit_passes(entry, side):
    cv2 = 0.3 * 1.2 ** 2
    floor = CHARCAL_FLOOR * cv2
    want = 0.1 * floor
    assert charcal.off(entry, want + SIDES[side] * floor * (1 - AT), want, cv2) <= 1


# ---------------------------------------------------------------------------------------------
# the unmet list's aims (flow/unmet.py's measure functions on a fake build folder)

TARGETS = unmet.load_targets(ROOT / "targets.toml")


def target(tid):
    return next(t for t in TARGETS["target"] if t["id"] == tid)


def measured(root, tid):
    """{subject: met} of one target measured on a root."""
    sub = {"classes": TARGETS["classes"], "target": [target(tid)]}
    return {r["subject"]: r["met"] for _t, r in unmet.measure(sub, unmet.Ctx(root))}


def write(root, rel, text):
    f = root / rel
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(text)
    return f


# -- compare: area/delay/energy ratios at most `max` (the figure stated in hundredths)
COMPARE = {"area-arith": "fa_x1", "delay-arith": "fa_x1", "energy-arith": "fa_x1", "area-row": "buf_x1"}


def compare_met(tmp_path, tid, step):
    t = target(tid)
    lab = COMPARE[tid]
    v = round(t["max"] + step, 2)
    write(tmp_path, "build/compare/figures.json", json.dumps(
        {"cells": {lab: {"cell": f"swarl_{lab}", "kit": "sg13g2_x", t["field"]: v}}}))
    return measured(tmp_path, tid)[f"swarl_{lab}"]


@pytest.mark.parametrize("tid", COMPARE)
def test_compare_aim_one_step_past_is_unmet(tid, tmp_path):
    assert compare_met(tmp_path, tid, 0.01) is False


@pytest.mark.parametrize("tid", COMPARE)
def test_compare_aim_at_the_limit_is_met(tid, tmp_path):
    assert compare_met(tmp_path, tid, 0.0) is True


# -- char-time: at most 10.0 min on two cores (reports/char.md states whole CPU seconds, summed over jobs)
def char_time_met(tmp_path, seconds, cpu=True):
    tail = " s of CPU summed over jobs.\n" if cpu else " s summed over jobs, no CPU figure: 1 of 75 corner jobs recorded wall time only.\n"
    write(tmp_path, "reports/char.md", f"# x\n\nLibrary: 663 ngspice decks, 4 retried points, {seconds}{tail}")
    return measured(tmp_path, "char-time")["characterization"]


def test_char_time_of_wall_time_is_no_figure(tmp_path):
    """A corner job that recorded only its wall time (its decks ran at once): the sum is no CPU figure
    and never met, even far under the limit."""
    assert char_time_met(tmp_path, 60, cpu=False) is False


def test_char_time_one_step_past_is_unmet(tmp_path):
    assert char_time_met(tmp_path, int(target("char-time")["max"] * 60 * 2) + 1) is False


def test_char_time_at_the_limit_is_met(tmp_path):
    assert char_time_met(tmp_path, int(target("char-time")["max"] * 60 * 2)) is True


# -- test-time: at most 30.0 min on two cores, exit 0 (reports/ci_time.md in whole seconds) and this
# run's own clock on a machine of two cores (both made here: the cores and the clock are faked)
def ci_time(tmp_path, minutes, seconds, cores=2, code=0):
    write(tmp_path, "reports/ci_time.md", f"# CI time\n\nA clean clone of commit 1234abc, `.ci/run` pinned to {cores} "
                                          f"cores.\n\nTotal: {minutes} min {seconds} s, exit code {code}.\n")
    got = measured(tmp_path, "test-time")
    return next(v for k, v in got.items() if k != "make test (this run)")  # 'make test' when not of 2 cores


def run_clock(tmp_path, monkeypatch, seconds):
    t0 = 1_700_000_000.0
    write(tmp_path, "build/test/started", f"{t0 - seconds!r}\n")
    ci_time_ok = ci_time(tmp_path, 1, 0)
    monkeypatch.setattr(unmet, "os", types.SimpleNamespace(sched_getaffinity=lambda pid: {0, 1}, environ=os.environ))
    monkeypatch.setattr(unmet, "time", types.SimpleNamespace(time=lambda: t0))
    assert ci_time_ok
    return measured(tmp_path, "test-time")["make test (this run)"]


TEST_TIME_PAST = {"report": lambda p, m: ci_time(p, 30, 1), "clock": lambda p, m: run_clock(p, m, 30 * 60 + 1),
                  "exit-code": lambda p, m: ci_time(p, 1, 0, code=2), "cores": lambda p, m: ci_time(p, 1, 0, cores=3)}
TEST_TIME_AT = {"report": lambda p, m: ci_time(p, 30, 0), "clock": lambda p, m: run_clock(p, m, 30 * 60)}


@pytest.mark.parametrize("case", TEST_TIME_PAST)
def test_test_time_one_step_past_is_unmet(case, tmp_path, monkeypatch):
    assert TEST_TIME_PAST[case](tmp_path, monkeypatch) is False


@pytest.mark.parametrize("case", TEST_TIME_AT)
def test_test_time_at_the_limit_is_met(case, tmp_path, monkeypatch):
    assert TEST_TIME_AT[case](tmp_path, monkeypatch) is True


# -- block-slack: slack at least 0.0 ns (sta logs state ps), no limit violation, at every corner
def block(tmp_path, slack=None, limits=None):
    """A summary.json and STA logs for the target's corners: slack {corner: ns}, limits {corner: (tr, cap, fo)}."""
    corners = target("block-slack")["corners"]
    res = []
    for c in corners:
        s = (slack or {}).get(c, 0.5)
        tr, cap, fo = (limits or {}).get(c, (0, 0, 0))
        write(tmp_path, f"build/block/sta_{c}.log",
              f"WORST {c}: longest path {1.6 - s:.3f} ns (slack {s:.3f} ns against the 2.000 ns clock vclk)\n"
              f"LIMITS {c}: max_transition {tr} violations, max_capacitance {cap} violations, max_fanout {fo} "
              "violations (fanout limit 10)\n")
        res.append({"stage": f"sta_{c}", "ok": True, "log": f"build/block/sta_{c}.log"})
    write(tmp_path, "build/block/summary.json", json.dumps({"results": res}))
    return measured(tmp_path, "block-slack")


BLOCK_CORNERS = target("block-slack")["corners"]


@pytest.mark.parametrize("corner", BLOCK_CORNERS)
def test_block_slack_one_step_past_is_unmet(corner, tmp_path):
    got = block(tmp_path, slack={c: 0.0 for c in BLOCK_CORNERS} | {corner: -0.001})
    assert got[f"block {corner}"] is False
    assert all(v for k, v in got.items() if k != f"block {corner}")


@pytest.mark.parametrize("corner", BLOCK_CORNERS)
def test_block_slack_at_the_limit_is_met(corner, tmp_path):
    got = block(tmp_path, slack={corner: 0.0})
    assert got[f"block {corner}"] is True and all(got.values())


LIMIT_KINDS = {"max_transition": (1, 0, 0), "max_capacitance": (0, 1, 0), "max_fanout": (0, 0, 1)}


@pytest.mark.parametrize("kind", LIMIT_KINDS)
@pytest.mark.parametrize("corner", BLOCK_CORNERS)
def test_block_limits_one_violation_is_unmet(corner, kind, tmp_path):
    got = block(tmp_path, limits={corner: LIMIT_KINDS[kind]})
    assert got[f"block {corner} limits"] is False


def test_block_limits_none_is_met(tmp_path):
    got = block(tmp_path)
    assert all(got[f"block {c} limits"] for c in BLOCK_CORNERS)


# -- swing-restored: high at least 0.90 VDD, low at most 0.10 VDD at slow (the list states mV), both
# after 2 ns (worst) and settled (DC): each term one step past alone fails, the other at the rail
def swing(tmp_path, high, low, term="worst"):
    vdd = 1.08
    moved = {"Y": {"high": high(vdd), "low": low(vdd)}}
    rail = {"Y": {"high": vdd, "low": 0.0}}
    corner = {"vdd": vdd, "worst": moved if term == "worst" else rail,
              "settled": moved if term == "settled" else rail}
    write(tmp_path, "build/char/xor3pg_x1/func.json", json.dumps(
        {"cell": "swarl_xor3pg_x1", "corners": {"slow": corner}}))
    return measured(tmp_path, "swing-restored")["swarl_xor3pg_x1 Y"]


BAND = target("swing-restored")["band"]
SWING_PAST = {"high": (lambda v: (1 - BAND) * v - 0.001, lambda v: 0.0),
              "low": (lambda v: v, lambda v: BAND * v + 0.001)}
SWING_AT = {"high": (lambda v: (1 - BAND) * v, lambda v: 0.0), "low": (lambda v: v, lambda v: BAND * v)}
TERMS = ["worst", "settled"]


@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("side", SWING_PAST)
def test_swing_one_step_past_is_unmet(side, term, tmp_path):
    assert swing(tmp_path, *SWING_PAST[side], term) is False


@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("side", SWING_AT)
def test_swing_at_the_limit_is_met(side, term, tmp_path):
    assert swing(tmp_path, *SWING_AT[side], term) is True


def test_swing_without_settled_levels_is_unmet(tmp_path):
    write(tmp_path, "build/char/xor3pg_x1/func.json", json.dumps(
        {"cell": "swarl_xor3pg_x1", "corners": {"slow": {"vdd": 1.08, "worst": {"Y": {"high": 1.08, "low": 0.0}}}}}))
    assert list(measured(tmp_path, "swing-restored").values()) == [False]


# -- chain-sta: STA / ngspice within lo..hi per cell, corner and edge (figures.json; the list states
# thousandths). Two cells of a fake Liberty, both corners and edges at 1.0 but one item: that item
# alone decides.
CHAIN_LIB = """library (fake) {
  cell (swarl_aa_x1) { pin (A) { direction : input; } pin (Y) { direction : output; function : "A";
    timing () { related_pin : "A"; } } }
  cell (swarl_bb_x1) { pin (A) { direction : input; } pin (Y) { direction : output; function : "!A";
    timing () { related_pin : "A"; } } }
  cell (swarl_tie) { pin (Y) { direction : output; function : "1"; } }
}
"""


def chain_rows(tmp_path, cell="swarl_bb_x1", corner="slow", edge=None, r=1.0, drop=None):
    t = target("chain-sta")
    edge = edge or t["ratios"][-1]
    write(tmp_path, t["liberty"], CHAIN_LIB)
    figs = {}
    for c in ("aa_x1", "bb_x1"):
        for k in t["corners"]:
            figs[f"{c}_chain8_{k}"] = {"ratio": {e: 1.0 for e in t["ratios"]}, "faults": {}}
    figs[f"{cell[6:]}_chain8_{corner}"]["ratio"][edge] = r
    if drop:
        figs.pop(drop)
    write(tmp_path, "build/benches/figures.json", json.dumps({"figures": figs}))
    return measured(tmp_path, "chain-sta")


def chain(tmp_path, r, corner="slow", edge=None):
    edge = edge or target("chain-sta")["ratios"][-1]
    got = chain_rows(tmp_path, corner=corner, edge=edge, r=r)
    others = {k: v for k, v in got.items() if k != f"swarl_bb_x1 {corner} {edge}"}
    assert len(got) == 8 and all(others.values()), got      # every other item met, the tie cell not judged
    return got[f"swarl_bb_x1 {corner} {edge}"]


CHAIN = {"hi": (target("chain-sta")["hi"], 0.001), "lo": (target("chain-sta")["lo"], -0.001)}
CHAIN_ITEMS = [(side, corner, edge) for side in CHAIN for corner in target("chain-sta")["corners"]
               for edge in target("chain-sta")["ratios"]]


@pytest.mark.parametrize("side, corner, edge", CHAIN_ITEMS, ids=["-".join(x) for x in CHAIN_ITEMS])
def test_chain_ratio_one_step_past_is_unmet(side, corner, edge, tmp_path):
    limit, step = CHAIN[side]
    assert chain(tmp_path, round(limit + step, 3), corner, edge) is False


@pytest.mark.parametrize("side, corner, edge", CHAIN_ITEMS, ids=["-".join(x) for x in CHAIN_ITEMS])
def test_chain_ratio_at_the_limit_is_met(side, corner, edge, tmp_path):
    assert chain(tmp_path, CHAIN[side][0], corner, edge) is True


def test_chain_without_a_figure_or_with_a_fault_is_unmet(tmp_path):
    got = chain_rows(tmp_path, drop="aa_x1_chain8_typ")
    assert got.pop("swarl_aa_x1 typ") is False and all(got.values()), got
    t = target("chain-sta")
    write(tmp_path, t["liberty"], CHAIN_LIB)
    figs = json.loads((tmp_path / "build/benches/figures.json").read_text())["figures"]
    figs["aa_x1_chain8_typ"] = {"ratio": {t["ratios"][0]: 1.0}, "faults": {t["ratios"][1]: "c3 does not rise"}}
    write(tmp_path, "build/benches/figures.json", json.dumps({"figures": figs}))
    got = measured(tmp_path, "chain-sta")
    assert got.pop(f"swarl_aa_x1 typ {t['ratios'][1]}") is False and all(got.values()), got
    (tmp_path / "build/benches/figures.json").unlink()
    assert list(measured(tmp_path, "chain-sta").values()) == [False]
    write(tmp_path, "build/benches/figures.json", json.dumps({"figures": figs}))
    (tmp_path / t["liberty"]).unlink()
    assert list(measured(tmp_path, "chain-sta").values()) == [False]


# -- lib-maxcap: the transition at max_capacitance and the largest slew at most max_transition (the
# Liberty states transitions to 0.1 ps)
def lib_maxcap(tmp_path, t, max_cap=True):
    for c in target("lib-maxcap")["corners"]:
        _doc, text = synthetic(lib={"rise_transition": t, "fall_transition": 1.0})
        if not max_cap:
            text = "\n".join(l for l in text.splitlines() if "max_capacitance" not in l)
        write(tmp_path, f"lib/swarl_{c}.lib", text)
    return measured(tmp_path, "lib-maxcap")


def test_lib_maxcap_one_step_past_is_unmet(tmp_path):
    got = lib_maxcap(tmp_path, MT + 0.0001)
    assert got and not any(got.values())


def test_lib_maxcap_without_max_capacitance_is_unmet(tmp_path):
    got = lib_maxcap(tmp_path, 1.0, max_cap=False)
    assert got and not any(got.values())


def test_lib_maxcap_at_the_limit_is_met(tmp_path):
    got = lib_maxcap(tmp_path, MT)
    assert got and all(got.values())


# -- lib-benches and report-benches: no comparison off (the judge's verdicts, above, on the fake build)
def bench_root(tmp_path, doc, text=None, reports=None):
    write(tmp_path, "build/benches/liberty.json", json.dumps(doc))
    (tmp_path / "tests").mkdir(exist_ok=True)
    (tmp_path / "tests/benches").symlink_to(ROOT / "tests/benches")
    if text is not None:
        write(tmp_path, "lib/swarl_typ.lib", text)
    for name, t in (reports or {}).items():
        write(tmp_path, f"reports/{name}", t)


def lib_bench_met(tmp_path, k):
    doc, text = synthetic(meas={"cell_rise": BASE["cell_rise"] * (1 + k)})
    bench_root(tmp_path, doc, text)
    return measured(tmp_path, "lib-benches")["typ cell_rise"]


def test_lib_benches_one_comparison_one_step_past_is_unmet(tmp_path):
    assert lib_bench_met(tmp_path, TOL["cell_rise"] + 0.001) is False


def test_lib_benches_at_the_limit_is_met(tmp_path):
    assert lib_bench_met(tmp_path, TOL["cell_rise"] * (1 - AT)) is True


def report_bench_met(tmp_path, past):
    doc = report_doc()
    rows = report_rows(doc)
    rows["area.md"][3] = repr(moved(float(rows["area.md"][3]), REPORT_TOL["area"], 0, 1, past))
    bench_root(tmp_path, doc, reports=report_texts(rows))
    return measured(tmp_path, "report-benches")


def test_report_benches_one_figure_one_step_past_is_unmet(tmp_path):
    got = report_bench_met(tmp_path, True)
    assert got["reports/area.md"] is False and got["reports/compare.md"] and got["reports/swing.md"]


def test_report_benches_at_the_limit_is_met(tmp_path):
    got = report_bench_met(tmp_path, False)
    assert got == {"reports/area.md": True, "reports/compare.md": True, "reports/swing.md": True}


# -- yes/no aims: one defect makes the row, none takes it off
def lvs(tmp_path, **kw):
    write(tmp_path, "build/block/lvs.json", json.dumps({"mode": "deep", "match": True, "pin_binding_ok": True,
                                                        "problems": [], **kw}))
    return measured(tmp_path, "lvs-deep")["block LVS"]


def taps(tmp_path, n=15, markers=()):
    write(tmp_path, "build/block/pnr.log", f"[INFO TAP-0005] Inserted {n} tapcells.\n")
    write(tmp_path, "build/block/drc.json", json.dumps({"clean": not markers,
                                                        "violations": [{"rule": m, "count": 1} for m in markers]}))
    return measured(tmp_path, "tapcell")["block taps"]


LEF = """MACRO swarl_a
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
{gate}  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
{diff}  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
END swarl_a
"""


def lef(tmp_path, gate=True, diff=True):
    write(tmp_path, "lib/swarl.lef", LEF.format(gate="    ANTENNAGATEAREA 0.1 ;\n" if gate else "",
                                                diff="    ANTENNADIFFAREA 0.2 ;\n" if diff else ""))
    return measured(tmp_path, "antenna")["lib/swarl.lef"]


def cdl(tmp_path, have=("swarl_a", "swarl_b")):
    write(tmp_path, "labs/a/cell.cdl", ".SUBCKT swarl_a A Y VDD VSS\n.ENDS\n")
    write(tmp_path, "labs/b/cell.cdl", ".SUBCKT swarl_b A Y VDD VSS\n.ENDS\n")
    write(tmp_path, "lib/swarl.cdl", "".join(f".SUBCKT {s} A Y VDD VSS\n.ENDS\n" for s in have))
    return measured(tmp_path, "view-cdl")["lib/swarl.cdl"]


def junit(tmp_path, cases):
    """build/test/junit.xml with these (classname, name, failed)."""
    body = "".join(f'<testcase classname="{c}" name="{n}">{"<failure/>" if bad else ""}</testcase>'
                   for c, n, bad in cases)
    write(tmp_path, "build/test/junit.xml", f'<testsuites><testsuite name="pytest">{body}</testsuite></testsuites>')


TESTS_TARGETS = [t["id"] for t in TARGETS["target"] if t["measure"] == "tests"]


def junit_met(tmp_path, tid, failed):
    path = target(tid)["tests"][0]
    mod = path[:-3].replace("/", ".")
    junit(tmp_path, [(mod, "test_one", False), (mod, "test_two", failed)])
    return measured(tmp_path, tid)[path]


LABS_TARGETS = [t["id"] for t in TARGETS["target"] if t["measure"] == "lab_built"]


def lab_met(tmp_path, tid, failed=False, stick=False, in_lib=True):
    lab = target(tid)["glob"].replace("*", "") + ("x1" if target(tid)["glob"].endswith("_*") else "_x1")
    write(tmp_path, f"labs/{lab}/check.spec", "name x\n")
    if stick:
        write(tmp_path, f"labs/{lab}/cell.stick", "x\n")
    write(tmp_path, "lib/swarl_typ.lib", f"library (x) {{\n  cell (swarl_{lab}) {{\n  }}\n}}\n" if in_lib else
          "library (x) {\n}\n")
    junit(tmp_path, [("tests.test_cells", f"test_drc[{lab}]", False), ("tests.test_cells", f"test_lvs[{lab}]", failed)])
    return measured(tmp_path, tid)[f"swarl_{lab}"]


RULE_PAST = {
    "lvs-deep-flat": lambda p: lvs(p, mode="flat"),
    "lvs-deep-nomatch": lambda p: lvs(p, match=False, problems=["nets differ"]),
    "lvs-deep-pins": lambda p: lvs(p, pin_binding_ok=False),
    "tapcell-none": lambda p: taps(p, n=0),
    "tapcell-marker": lambda p: taps(p, markers=("pSD.j",)),
    "antenna-gate": lambda p: lef(p, gate=False),
    "antenna-diff": lambda p: lef(p, diff=False),
    "view-cdl-one-missing": lambda p: cdl(p, have=("swarl_a",)),
    **{f"{tid}-one-failed": (lambda p, tid=tid: junit_met(p, tid, True)) for tid in TESTS_TARGETS},
    **{f"{tid}-one-failed": (lambda p, tid=tid: lab_met(p, tid, failed=True)) for tid in LABS_TARGETS},
    **{f"{tid}-not-in-liberty": (lambda p, tid=tid: lab_met(p, tid, stick=True, in_lib=False)) for tid in LABS_TARGETS},
}
RULE_AT = {
    "lvs-deep": lvs, "tapcell": taps, "antenna": lef, "view-cdl": cdl,
    **{f"{tid}-all-passed": (lambda p, tid=tid: junit_met(p, tid, False)) for tid in TESTS_TARGETS},
    **{f"{tid}-all-passed": (lambda p, tid=tid: lab_met(p, tid, stick=True)) for tid in LABS_TARGETS},
}


@pytest.mark.parametrize("case", RULE_PAST)
def test_rule_aim_one_defect_is_unmet(case, tmp_path):
    assert RULE_PAST[case](tmp_path) is False


@pytest.mark.parametrize("case", RULE_AT)
def test_rule_aim_without_defect_is_met(case, tmp_path):
    assert RULE_AT[case](tmp_path) is True


# -- the list's own rules: a figure that cannot be read is a row; --release refuses while a row is left
def test_missing_figure_is_unmet(tmp_path):
    got = measured(tmp_path, "char-time")
    assert got == {"characterization": False}


def test_release_goes_ahead_when_every_row_is_met(tmp_path, capsys):
    cdl(tmp_path)
    only = write(tmp_path, "met.toml", '[classes]\nrow = []\n\n[[target]]\nid = "view-cdl"\nwhat = "w"\n'
                                       'measure = "cdl_view"\naim = "a"\nsource = "s"\nissue = 10\n')
    assert unmet.main(["--root", str(tmp_path), "--targets", str(only), "--release"]) == 0
    assert "== Unmet: 0 rows" in capsys.readouterr().out


# ---------------------------------------------------------------------------------------------
# the characterizer's machinery: speed classes (flow/char.py: one deck when the spans are within 1.6x)
# and the extracted netlist's ports against the schematic's (flow/pex.py canonical)

def test_speed_classes_one_step_past_split():
    from char import speed_classes
    assert speed_classes([(1.0, 0.1), (1.601, 0.1)]) == [[0], [1]]


def test_speed_classes_at_the_limit_joined():
    from char import speed_classes
    assert speed_classes([(1.0, 0.1), (1.6, 0.1)]) == [[0, 1]]


PEX = ".SUBCKT swarl_syn_x1 A Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n" \
      "X2 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u\nC1 Y VSS 0.1f\n.ENDS swarl_syn_x1\n"


def test_pex_ports_one_missing_refused():
    from pex import canonical
    from spice import SimError
    with pytest.raises(SimError, match="ports"):
        canonical(PEX, "swarl_syn_x1", ["A", "Y", "VDD", "VSS", "B"])


def test_pex_ports_equal_accepted():
    from pex import canonical
    out = canonical(PEX, "swarl_syn_x1", ["VDD", "VSS", "A", "Y"])
    assert out.startswith(".SUBCKT swarl_syn_x1 VDD VSS A Y")


# the canonical text of an extracted netlist: klayout-pex's numbering and orders do not change it, one
# parasitic's last digit does
CANON = [".SUBCKT swarl_syn_x1 A Y VDD VSS", "X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
         "X2 Y A \\$3 VDD sg13_lv_pmos w=0.8u l=0.13u", "R1 \\$3 VDD 12.5", "C1 Y \\$5 0.105f", "C2 \\$5 VSS 0.21f",
         ".ENDS swarl_syn_x1"]


def renumbered(lines):
    """The same circuit as klayout-pex might write it another time: other numbers for the unnamed nets,
    the ports, devices and parasitics in another order, a parasitic's nodes swapped."""
    text = "\n".join(lines).replace("\\$3", "\\$9").replace("\\$5", "\\$2")
    head, *body, end = text.splitlines()
    body = body[::-1]
    body[0] = " ".join([body[0].split()[0], body[0].split()[2], body[0].split()[1], body[0].split()[3]])
    return "\n".join([".SUBCKT swarl_syn_x1 VSS VDD Y A"] + body + [end]) + "\n"


def test_canonical_one_parasitic_digit_differs():
    from pex import canonical
    ports = ["A", "Y", "VDD", "VSS"]
    changed = [l.replace("0.105f", "0.106f") for l in CANON]
    assert canonical(renumbered(changed), "swarl_syn_x1", ports) != canonical("\n".join(CANON), "swarl_syn_x1", ports)


def test_canonical_renumbered_is_the_same():
    from pex import canonical
    ports = ["A", "Y", "VDD", "VSS"]
    a, b = "\n".join(CANON) + "\n", renumbered(CANON)
    assert a != b and canonical(b, "swarl_syn_x1", ports) == canonical(a, "swarl_syn_x1", ports)


# ---------------------------------------------------------------------------------------------
# CI: flow/deps.sh check stops at the first tool missing from PATH

def deps_check(tmp_path, leave_out):
    tools = re.search(r"for t in ([^;]+); do", (ROOT / "flow/deps.sh").read_text()).group(1).split()
    assert leave_out is None or leave_out in tools
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in tools + ["dirname"]:  # the tools deps.sh looks for, and what the script itself runs
        w = shutil.which(t)
        if t != leave_out and w:
            (bin_ / t).symlink_to(w)
    return subprocess.run(["/bin/bash", str(ROOT / "flow/deps.sh"), "check"], capture_output=True, text=True,
                          env={**os.environ, "PATH": str(bin_)})


def test_deps_check_one_tool_missing_fails(tmp_path):
    p = deps_check(tmp_path, "yosys")
    assert p.returncode == 1 and "swarl: missing yosys" in p.stderr, p.stderr


def test_deps_check_every_tool_present_passes(tmp_path):
    p = deps_check(tmp_path, None)
    assert p.returncode == 0, p.stderr


def test_inputs_out_of_sorted_order_are_judged_on_their_figures():
    """A cell whose inputs are not in sorted order (the 4:2 compressor's X1 X2 X3 X4 CI) is judged on
    its measured figures: with side states keyed as tuples in two different orders, every arc of such a
    cell came out 'not measured'. The same cell with its inputs in sorted order judges alike."""
    xor3 = lambda e: e["A"] ^ e["B"] ^ e["C"]
    for inputs in (("C", "A", "B"), ("A", "B", "C")):  # A's side state: (C, B) in input order, (B, C) sorted
        doc, text = synthetic((inputs, xor3, "A^B^C"))
        rows = J.judge_liberty(doc, CORNER, text, ["syn_x1"])
        timing = [r for r in rows if r["entry"] in J.TIMING]
        assert timing and all(r["ok"] for r in rows), (inputs, [r for r in rows if not r["ok"]][:3])


# -- spot-every-cell: each cell of the typ Liberty with a schematic re-simulated by this run's spot
def spot_rows(tmp_path, spot_age=None, started=True, skip=""):
    """Two cells in a fake build; a_x1's spot file `spot_age` seconds after the run's start (None:
    absent), b_x1's written after it. Returns {subject: met}."""
    import os
    import time as _t
    write(tmp_path, "lib/swarl_typ.lib", "library (x) {\n  cell (swarl_a_x1) {\n  }\n  cell (swarl_b_x1) {\n  }\n"
                                         "  cell (swarl_tap) {\n  }\n}\n")
    write(tmp_path, "Makefile", f"SPOT_NOT_IN_TEST := {skip}\n")
    for lab in ("a_x1", "b_x1"):
        write(tmp_path, f"labs/{lab}/cell.cdl", ".subckt x\n.ends\n")
    t0 = int(_t.time()) - 100
    if started:
        write(tmp_path, "build/test/started", f"{t0:.0f}\n")
    write(tmp_path, "build/char/b_x1/spot_typ.json", "{}\n")
    if spot_age is not None:
        f = write(tmp_path, "build/char/a_x1/spot_typ.json", "{}\n")
        os.utime(f, (t0 + spot_age, t0 + spot_age))
    return measured(tmp_path, "spot-every-cell")


def test_spot_every_cell_met_when_this_run_simulated_each(tmp_path):
    assert spot_rows(tmp_path, spot_age=1) == {"swarl_a_x1": True, "swarl_b_x1": True}


def test_spot_of_a_cell_left_out_is_unmet(tmp_path):
    """One cell without a spot run of its own (SPOT_NOT_IN_TEST), the other met: one row unmet."""
    assert spot_rows(tmp_path, spot_age=None, skip="a_x1") == {"swarl_a_x1": False, "swarl_b_x1": True}


def test_spot_older_than_the_run_is_unmet(tmp_path):
    """A spot file left by an earlier run (two seconds before this run's start) counts for nothing."""
    assert spot_rows(tmp_path, spot_age=-2) == {"swarl_a_x1": False, "swarl_b_x1": True}


def test_spot_without_a_run_start_is_no_figure(tmp_path):
    assert spot_rows(tmp_path, spot_age=1, started=False) == {"spot": False}


def test_spot_written_at_the_run_start_is_met(tmp_path):
    assert spot_rows(tmp_path, spot_age=0) == {"swarl_a_x1": True, "swarl_b_x1": True}
