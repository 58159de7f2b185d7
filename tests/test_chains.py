"""The chain bench (tests/benches/chains.py through figures.py): every cell the Liberty times as an
8-stage chain in its natural use, ngspice against OpenSTA, typ and slow. What is checked here is the
bench: it covers every cell, its figures are whole and consistent, and a broken spec, netlist or wave
stops it with one line. Swarl's ratios are not judged here: they are the unmet list's (targets.toml
chain-sta). The chains' figures are those `make benches` wrote (build/benches/figures.json), which
`make test` runs before pytest."""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "benches"))
import chains as C  # noqa: E402
import figures as F  # noqa: E402

DRIVER = ROOT / "tests" / "benches" / "figures.py"
FIGURES = ROOT / "build" / "benches" / "figures.json"
SPEC = ROOT / "tests" / "benches" / "chains.toml"
EDGES = ("c0_cn_fall", "c0_cn_rise")


def driver(tmp_path, *args):
    return subprocess.run([sys.executable, str(DRIVER), str(tmp_path / "f.json"), "--work", str(tmp_path / "w"),
                           *map(str, args)], capture_output=True, text=True)


def finite(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


@pytest.fixture(scope="module")
def figures():
    assert FIGURES.exists(), f"{FIGURES} missing: make benches"
    return json.loads(FIGURES.read_text())["figures"]


def test_every_timed_cell_has_both_corners(figures):
    n, chains, kits = C.load_spec()
    timed = C.timed_cells(F.CORNERS["typ"][3])
    assert len(timed) >= 20 and timed == sorted(c["cell"] for c in chains)
    stages = {c["cell"]: c["stages"] for c in chains + kits}
    want = {f"{C.lab_of(c)}_chain{stages[c]}_{k}" for c in timed for k in ("typ", "slow")}
    want |= {f"kit_{c['cell']}_chain{c['stages']}_{k}" for c in kits for k in ("typ", "slow")}
    assert {c["stages"] for c in chains + kits} <= {n, 4}
    assert sorted(set(figures)) == sorted(want)


def figure_problems(name, f):
    """What is wrong with one chain figure: missing parts, non-finite or non-positive delays, a ratio that
    is not STA / ngspice (rel 1e-3, abs 1e-4), stage delays that do not add up to the chain's."""
    out = []
    if not f.get("ratio_of", "").startswith("liberty"):
        out.append("ratio_of")
    if set(f.get("liberty", {})) != set(EDGES):
        out.append("liberty edges")
    m, faults = set(f.get("measured", {})), set(f.get("faults", {}))
    if m | faults != set(EDGES) or m & faults:
        out.append("measured edges")
    if set(f.get("ratio", {})) != m:
        out.append("ratio edges")
    for k, v in f.get("measured", {}).items():
        s = f["liberty"].get(k)
        if not (finite(v) and v > 0 and finite(s) and s > 0):
            out.append(f"{k} not finite and positive")
            continue
        r = f["ratio"].get(k)
        if r is None or abs(r - s / v) > 1e-3 * abs(s / v) + 1e-4:
            out.append(f"{k} ratio")
        edge = k.rsplit("_", 1)[1]
        stages = f["stage_ns"].get(edge, [])
        if len(stages) != f["point"]["stages"] or abs(sum(stages) - v) > 2e-5 * f["point"]["stages"]:
            out.append(f"{k} stages")
    tr = f.get("transitions", {"measured": {}, "liberty": {}})
    if not set(tr["measured"]) <= set(tr["liberty"]) or not all(
            finite(x) and x > 0 for part in ("measured", "liberty") for x in tr[part].values()):
        out.append("transitions")
    return out


def test_figures_are_whole_and_consistent(figures):
    bad = {name: p for name, f in figures.items() if (p := figure_problems(name, f))}
    assert not bad, bad


FIGURE_DAMAGE = {
    "ratio inverted": (lambda f: f["ratio"].update({k: round(1 / v, 4) for k, v in f["ratio"].items()}), "ratio"),
    "ratio 0.2 % off": (lambda f: f["ratio"].update({EDGES[0]: f["ratio"][EDGES[0]] * 1.002}), "ratio"),
    "a delay negative": (lambda f: f["measured"].update({EDGES[1]: -f["measured"][EDGES[1]]}), "positive"),
    "an edge gone": (lambda f: (f["measured"].pop(EDGES[0]), f["ratio"].pop(EDGES[0])), "measured edges"),
    "a stage dropped": (lambda f: f["stage_ns"]["fall"].pop(), "stages"),
    "a transition zero": (lambda f: f["transitions"]["measured"].update({"c0_transition_fall": 0.0}), "transitions"),
}


@pytest.mark.parametrize("damage", FIGURE_DAMAGE)
def test_a_damaged_figure_is_found(damage, figures):
    """One of the build's own figures (an inverter chain at typ), damaged in a copy: exactly the damage is
    named; the same figure undamaged has no problem (the check at its limit)."""
    import copy
    name = next(k for k in figures if k.startswith("inv_x1_chain") and k.endswith("_typ"))
    assert figure_problems(name, figures[name]) == []
    f = copy.deepcopy(figures[name])
    fn, words = FIGURE_DAMAGE[damage]
    fn(f)
    got = figure_problems(name, f)
    assert got and all(words in p for p in got), got


def test_slow_is_slower_than_typ_on_both_sides(figures):
    for name in (k for k in figures if k.endswith("_typ")):
        slow = figures[name[:-4] + "_slow"]
        for part in ("measured", "liberty"):
            for k, v in figures[name][part].items():
                if k in slow[part]:
                    assert slow[part][k] > v, (name, part, k)


def test_settled_levels_reach_the_right_side(figures):
    """cN ends low after the falling edge and high after the rising one (the edge named for c0)."""
    for name, f in figures.items():
        vdd = F.CORNERS[f["corner"]][1]
        lv = f["levels"]
        if "c0_cn_fall" in f["measured"]:
            assert lv["fall"]["settled_v"] < vdd / 2 and lv["fall"]["moved_v"] <= C.STILL * vdd, name
        if "c0_cn_rise" in f["measured"]:
            assert lv["rise"]["settled_v"] > vdd / 2 and lv["rise"]["moved_v"] <= C.STILL * vdd, name


# ---------------------------------------------------------------------------------------------
# the driver on small runs and on damaged specs

def test_driver_runs_a_chosen_chain(tmp_path):
    spec = tmp_path / "two.toml"
    spec.write_text(re.sub(r"^stages = \d+", "stages = 2", SPEC.read_text(), count=1, flags=re.M))
    p = driver(tmp_path, "--spec", spec, "--cells", "swarl_nand2_x1,sg13g2_nand2_1", "--jobs", "2",
               "--report", tmp_path / "r.md")
    assert p.returncode == 0, p.stdout[-1500:] + p.stderr[-1500:]
    figs = json.loads((tmp_path / "f.json").read_text())["figures"]
    assert sorted(figs) == ["kit_sg13g2_nand2_1_chain2_slow", "kit_sg13g2_nand2_1_chain2_typ",
                            "nand2_x1_chain2_slow", "nand2_x1_chain2_typ"]
    f = figs["nand2_x1_chain2_typ"]
    assert f["point"]["sense"] == "negative" and f["point"]["held"] == {"B": 1} and len(f["stage_ns"]["fall"]) == 2
    deck = (tmp_path / "w" / "chain_nand2_x1_typ" / "chain.sp").read_text()
    # each held input from its own inverter, whose input sits at the opposite rail
    assert re.search(r"^Xhold0_B zero h0_B vdd 0 swarl_inv_x1$", deck, re.M), deck
    assert re.search(r"^Xst0 c0 h0_B c1 vdd 0 swarl_nand2_x1$", deck, re.M), deck
    assert "| swarl_nand2_x1 |" in (tmp_path / "r.md").read_text()


DAMAGE = {
    "a cell left out": (lambda s: s.replace('cell = "swarl_xor3tg_x1"', 'cell = "swarl_xor3tg_x1_gone"'),
                        "no chain for swarl_xor3tg_x1"),
    "odd stages": (lambda s: re.sub(r"^stages = \d+", "stages = 7", s, count=1, flags=re.M), "stages must be an even"),
    "a chain's own stages odd": (lambda s: s.replace("stages = 4", "stages = 3"), "stages must be an even"),
    "a held value of 2": (lambda s: s.replace("side = { B = 1 }", "side = { B = 2 }", 1), "side values must be 0 or 1"),
    "not TOML": (lambda s: s + "\n[[chain]\n", "chains.toml"),
    "a chain twice": (lambda s: s + '\n[[chain]]\ncell = "swarl_inv_x1"\ninput = "A"\noutput = "Y"\nuse = "x"\n',
                      "swarl_inv_x1 has two chains"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_spec_stops_the_bench(damage, tmp_path):
    fn, words = DAMAGE[damage]
    spec = tmp_path / "chains.toml"
    spec.write_text(fn(SPEC.read_text()))
    p = driver(tmp_path, "--spec", spec, "--cells", "swarl_inv_x1")
    assert p.returncode == 1 and words in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert not (tmp_path / "f.json").exists()


@pytest.mark.parametrize("cell, side, words", [
    ("swarl_nand2_x1", "{ B = 0 }", "does not follow A"),            # B = 0 holds Y high: no chain
    ("swarl_aoi21_x1", "{ A2 = 1 }", "are not the cell's inputs"),   # B1 neither chained nor held
])
def test_a_chain_that_cannot_carry_stops_the_bench(cell, side, words, tmp_path):
    text = SPEC.read_text()
    i = text.index(f'cell = "{cell}"')
    j = text.index("side = ", i)
    k = text.index("\n", j)
    spec = tmp_path / "chains.toml"
    spec.write_text(text[:j] + f"side = {side}" + text[k:])
    p = driver(tmp_path, "--spec", spec, "--cells", cell)
    assert p.returncode == 1 and words in p.stderr, p.stderr
    assert not list((tmp_path / "w").glob("*/chain.sp")), "simulated before the check"


def test_missing_extracted_netlist_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(F, "PEX", tmp_path / "nopex")
    with pytest.raises(F.BenchError, match="missing netlist"):
        C.run_spice(tmp_path, {"cell": "swarl_inv_x1", "input": "A", "output": "Y", "side": {}, "use": "x"},
                    2, "typ", 0.1, "negative", C.LIBRARIES["swarl"], 1.0)


def test_wrong_port_in_the_netlist_stops_the_bench(tmp_path):
    net = tmp_path / "inv.spice"
    net.write_text(".SUBCKT swarl_inv_x1 A Y VDD VNB\n.ENDS\n")
    with pytest.raises(F.BenchError, match="ports"):
        C.connect(net, "swarl_inv_x1", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"})


def test_garbled_wave_stops_the_bench(tmp_path):
    w = tmp_path / "chain.txt"
    w.write_text("time v(c0) v(c1) v(c2)\n" + "".join(f"{k}e-12 0 1.2 0\n" for k in range(20)) + "1e-11 0 1.2\n")
    with pytest.raises(F.BenchError, match="columns"):
        C.read_wave(w, 2)
    w.write_text("time v(c0) v(c1) v(c2)\n")
    with pytest.raises(F.BenchError, match="time points"):
        C.read_wave(w, 2)


# ---------------------------------------------------------------------------------------------
# measure() on drawn waves

def ramp(ts, t0, dur, up, vdd=1.2, lo=0.0, hi=None):
    hi = vdd if hi is None else hi
    out = []
    for t in ts:
        x = min(1.0, max(0.0, (t - t0) / dur))
        out.append(lo + (hi - lo) * (x if up else 1 - x))
    return out


TS = [k * 0.001 for k in range(3001)]  # ns


def test_measure_takes_the_last_crossing_of_a_glitching_stage():
    c0 = ramp(TS, 0.1, 0.05, False)
    c1 = [1.2 if t < 0.3 else (0.4 if t < 0.5 else (1.0 if t < 0.7 else 0.0)) for t in TS]  # falls, bounces, falls
    m = C.measure(TS, [c0, c1], 1.2, 0.0, 3.0, "fall", "positive")
    assert m["crossings"] == 3 and m["delay"] == pytest.approx(0.7 - 0.125, abs=2e-3)


def test_measure_follows_the_sense_of_an_inverting_stage():
    c0 = ramp(TS, 0.1, 0.05, False)
    c1 = ramp(TS, 0.2, 0.05, True)
    c2 = ramp(TS, 0.4, 0.05, False)
    m = C.measure(TS, [c0, c1, c2], 1.2, 0.0, 3.0, "fall", "negative")
    assert m["stage_ns"] == [pytest.approx(0.1, abs=2e-3), pytest.approx(0.2, abs=2e-3)]
    # the same waves read as a positive chain: c1 never falls, a fault (not a figure)
    bad = C.measure(TS, [c0, c1, c2], 1.2, 0.0, 3.0, "fall", "positive")
    assert "c1 does not fall" in bad["fault"]


def test_measure_reports_a_stage_that_stops_short_of_half_vdd():
    c0 = ramp(TS, 0.1, 0.05, True)
    c1 = ramp(TS, 0.2, 0.5, True, hi=0.55)  # a weak high that stays under VDD / 2
    m = C.measure(TS, [c0, c1], 1.2, 0.0, 3.0, "rise", "positive")
    assert "c1 does not rise" in m["fault"] and m["settled_v"] == pytest.approx(0.55, abs=1e-3)


def test_measure_transitions_are_of_the_settled_swing():
    c0 = ramp(TS, 0.1, 0.1, True)
    c1 = ramp(TS, 0.5, 1.0, True, hi=0.9)   # 20-80 % of 0..0.9 V: 0.6 of 1.0 ns
    m = C.measure(TS, [c0, c1], 1.2, 0.0, 3.0, "rise", "positive")
    assert m["cn_transition"] == pytest.approx(0.6, abs=3e-3) and m["c0_transition"] == pytest.approx(0.06, abs=3e-3)
    assert m["settled_v"] == pytest.approx(0.9) and m["moved_v"] == pytest.approx(0.0, abs=1e-9)


# the window's verdict: cN moved at most STILL x VDD over the window's last tenth
SETTLE_VDD = 1.2


def edge(moved):
    return {"delay": 1.0, "moved_v": moved}


@pytest.mark.parametrize("which", ["fall", "rise"])
def test_one_edge_moving_just_past_the_limit_asks_for_a_longer_window(which):
    past = edge(C.STILL * SETTLE_VDD + 1e-4)
    still = edge(0.0)
    args = (past, still) if which == "fall" else (still, past)
    assert C.settled(*args, SETTLE_VDD) == "moving"


@pytest.mark.parametrize("which", ["fall", "rise"])
def test_one_edge_moving_at_the_limit_is_settled(which):
    at = edge(C.STILL * SETTLE_VDD)
    still = edge(0.0)
    args = (at, still) if which == "fall" else (still, at)
    assert C.settled(*args, SETTLE_VDD) == "settled"


def test_an_edge_that_did_not_carry_is_a_fault_not_settled():
    assert C.settled({"fault": "c3 does not rise"}, edge(0.0), SETTLE_VDD) == "fault"
    assert C.settled({"fault": "c3 does not rise"}, edge(1.0), SETTLE_VDD) == "moving"
