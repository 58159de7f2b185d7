"""Issue 13: every threshold of the view checks one step past its limit (must fail) and at it (must pass).

Each case damages a copy (under tmp_path) of what `make` built or what is committed, and hands it to the
checker that `make test` runs, through the same function:

* swing and logic after extraction: a func.json copy read by tests/test_views.py::test_function_after_extraction
  (its BUILD pointed at the copy); levels are stated in 4 decimals of a volt, one step is 0.0001 V;
* the Liberty against the spot runs: flow/libspot.py compare (TOL, off()) on a Liberty copy whose figure at a
  spot point sits at the last 6-significant-digit value (liberty.fmt) inside the tolerance, or one unit of that
  digit outside it, both sides, for every entry type;
* `char.py verify` (±10 %): char.main on a Liberty copy whose interpolated table puts the ratio at 1.100 /
  0.900 (3 decimals, as printed) and one step (0.001) past; the arc's simulation runs once (it is the same
  for every copy: only the tables differ); and char.main on a ratio that is exactly 1.1 / 0.9 / 1.101 / 0.899;
* max_capacitance: test_views.test_max_capacitance_from_own_tables on a copy with one figure moved by its
  last digit (0.1 fF);
* LEF: flow/lefcheck.py on LEF copies with a pin edge, a SIZE, an OBS Metal1 or an OBS Metal2 edge moved by
  one grid step (5 nm), a SIZE one site larger, an OBS Metal1 or Metal2 rectangle or a whole OBS dropped;
* antenna data: tests/test_antenna.py problems() with a figure moved by its last digit (0.0001 um2);
* pin access, the copy check, the rail check, the source/drain split of flow/lef.py: the real scripts on
  inputs one step on either side (tests/cases/views/*.geo, kit-cell copies moved, turned and mirrored, tap
  copies).

The registry of these thresholds is tests/thresholds/views.toml."""
import json
import re
from decimal import ROUND_CEILING, ROUND_FLOOR, Context, Decimal
from fractions import Fraction

import klayout.db as db
import pytest
import test_views as views
from conftest import BUILD, LABS, ROOT

CASES = ROOT / "tests" / "cases" / "views"
STEP_V = 0.0001   # V: func.json states levels in 4 decimals


# ------------------------------------------------------------------ swing and logic (func.json)

def _func(monkeypatch, tmp_path, lab, edit):
    """Run test_views.test_function_after_extraction on a copy of the lab's func.json changed by edit(d)."""
    d = json.loads((BUILD / "char" / lab / "func.json").read_text())
    edit(d)
    p = tmp_path / "char" / lab / "func.json"
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps(d))
    monkeypatch.setattr(views, "BUILD", tmp_path)
    views.test_function_after_extraction(lab)


# (lab, output, fraction of VDD promised): a static cell, a pass-gate cell's rail output, and the two
# outputs that promise 55 % in their check.spec
SWING = [("inv_x1", "Y", 0.9), ("xnorxor7t_x1", "X", 0.9), ("xor3pg_x1", "Y", 0.55), ("xnorxor7t_x1", "XN", 0.55)]


def _limits(lab, out, frac, corner):
    """The promise in volts as func.json states levels (4 decimals): the least high, the greatest low."""
    from char import swing_floor
    vdd = json.loads((BUILD / "char" / lab / "func.json").read_text())["corners"][corner]["vdd"]
    assert swing_floor(lab, out) == frac, (lab, out)     # the promise read from the lab, as the check reads it
    return round(frac * vdd, 4), round((1 - frac) * vdd, 4)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("lab,out,frac", SWING, ids=[f"{l}-{o}" for l, o, _ in SWING])
def test_swing_one_step_past_fails(lab, out, frac, side, corner, monkeypatch, tmp_path):
    """The worst high 0.0001 V under the promise, or the worst low 0.0001 V over its mirror, is named."""
    hi, lo = _limits(lab, out, frac, corner)
    v = round(hi - STEP_V, 4) if side == "high" else round(lo + STEP_V, 4)
    seen = {}

    def edit(d):
        seen.update(d["corners"][corner]["worst"][out], **{side: v})
        d["corners"][corner]["worst"][out] = dict(seen)
    with pytest.raises(AssertionError) as e:
        _func(monkeypatch, tmp_path, lab, edit)
    named = f"{corner}: {[f'{out}: {seen} misses {frac:.0%} of the rails']}"   # this output alone, at this corner
    assert str(e.value).splitlines()[0] == named, str(e.value)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("lab,out,frac", SWING, ids=[f"{l}-{o}" for l, o, _ in SWING])
def test_swing_at_the_promise_passes(lab, out, frac, side, corner, monkeypatch, tmp_path):
    """The worst high stated exactly at the promise (f x VDD in func.json's 4 decimals), or the worst low
    exactly at its mirror ((1 - f) x VDD), passes: at typ and slow, for the 0.9 outputs and the 55 % ones
    (char.swing_kept rounds its limits to the 0.1 mV the levels are stated in: 0.9 x 1.08 is
    0.9720000000000001 in binary)."""
    hi, lo = _limits(lab, out, frac, corner)
    _func(monkeypatch, tmp_path, lab, lambda d: d["corners"][corner]["worst"][out].update({side: hi if side == "high" else lo}))


def _set_check(d, corner, expect, volts):
    c = next(x for x in d["corners"][corner]["checks"] if x["expect"] == expect)
    c["volts"] = volts


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("expect", [1, 0], ids=["high", "low"])
def test_logic_on_the_wrong_side_of_half_vdd_fails(expect, corner, monkeypatch, tmp_path):
    """A high read exactly at VDD/2 (it must be above), a low 0.0001 V above VDD/2: the vector is named."""
    vdd = json.loads((BUILD / "char" / "inv_x1" / "func.json").read_text())["corners"][corner]["vdd"]
    v = vdd / 2 if expect else round(vdd / 2 + STEP_V, 4)
    with pytest.raises(AssertionError) as e:
        _func(monkeypatch, tmp_path, "inv_x1", lambda d: _set_check(d, corner, expect, v))
    assert f"'expect': {expect}" in str(e.value) and f"'volts': {v}" in str(e.value), str(e.value)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("expect", [1, 0], ids=["high", "low"])
def test_logic_at_half_vdd_passes(expect, corner, monkeypatch, tmp_path):
    """A high 0.0001 V above VDD/2, a low exactly at VDD/2: both read right. (Only that check's volts
    change; the worst levels stay, so the swing check, which such a high would fail, is not what is tried.)"""
    vdd = json.loads((BUILD / "char" / "inv_x1" / "func.json").read_text())["corners"][corner]["vdd"]
    v = round(vdd / 2 + STEP_V, 4) if expect else vdd / 2
    _func(monkeypatch, tmp_path, "inv_x1", lambda d: _set_check(d, corner, expect, v))


def test_swing_spec_that_cannot_be_read_is_refused(monkeypatch, tmp_path):
    """check.spec `swing:` must be `rail`, `NN %` or `OUT rail|NN %`: a bare number is refused, not guessed."""
    import char
    (tmp_path / "labs" / "x").mkdir(parents=True)
    monkeypatch.setattr(char, "ROOT", tmp_path)
    (tmp_path / "labs" / "x" / "check.spec").write_text("kind: passgate\nswing: Y 55 %\n")
    assert char.swing_floor("x", "Y") == 0.55
    (tmp_path / "labs" / "x" / "check.spec").write_text("kind: passgate\nswing: Y 55\n")
    with pytest.raises(ValueError, match="neither"):
        char.swing_floor("x", "Y")


# ------------------------------------------------------------------ Liberty spot tolerances (flow/libspot.py)

SPOT_LAB = "xor2_x1"


def _group_end(text, i):
    """Index just past the group whose header starts at i (brace matching; the Liberty has no braces in comments)."""
    k, depth = text.index("{", i), 0
    for m in re.finditer(r"[{}]", text[k:]):
        depth += 1 if m.group(0) == "{" else -1
        if depth == 0:
            return k + m.end()
    raise ValueError("unbalanced group")


def _groups(text, lo, hi, head):
    """(start, end) of every group headed `head` inside text[lo:hi] (at any depth)."""
    out, i = [], text.find(head, lo, hi)
    while i >= 0:
        out.append((i, _group_end(text, i)))
        i = text.find(head, i + 1, hi)
    return out


def _one_cell(name):
    """The typ Liberty with its header and the cell `name` alone (each check here reads one cell; a copy of
    one cell of 24 parses in a few ms)."""
    text = (ROOT / "lib/swarl_typ.lib").read_text()
    i = text.index(f"  cell ({name}) {{")
    return text[:text.index("  cell (")] + text[i:_group_end(text, i)] + "\n}\n"


@pytest.fixture(scope="module")
def spot_lib():
    """(Liberty text holding only the spot lab's cell, the spot run)."""
    spot = json.loads((BUILD / "char" / SPOT_LAB / "spot_typ.json").read_text())
    return _one_cell(spot["cell"]), spot


def _attr_span(text, lo, hi, key):
    m = re.compile(rf"^\s+{key} : ([^;]+);", re.M).search(text, lo, hi)
    assert m, key
    return m.start(1), m.end(1)


def _span(text, spot, what):
    """(start, end) in the Liberty text of the figure `what` names: ("leakage", state), ("cap", pin, key)
    or ("table", arc index, point index, key), found as libspot.compare finds it."""
    from liberty import cond
    from char import LOADS, SLEWS
    c0 = text.index(f"cell ({spot['cell']})")
    c1 = _group_end(text, c0)
    if what[0] == "leakage":
        w = "&".join(p if b == "1" else "!" + p for p, b in zip(spot["inputs"], what[1]))
        g = next(g for g in _groups(text, c0, c1, "leakage_power ()") if f'when : "{w}";' in text[g[0]:g[1]])
        return _attr_span(text, g[0], g[1], "value")
    if what[0] == "cap":
        p = next(g for g in _groups(text, c0, c1, f"pin ({what[1]})"))
        return _attr_span(text, p[0], p[1], what[2])
    _, ai, pi, key = what
    a, pt = spot["arcs"][ai], spot["arcs"][ai]["points"][pi]
    pin = next(g for g in _groups(text, c0, c1, f"pin ({a['to']})"))
    kind = "internal_power ()" if key.endswith("power") else "timing ()"
    w = cond(a["when"])
    grp = [g for g in _groups(text, pin[0], pin[1], kind) if f'related_pin : "{a["from"]}";' in text[g[0]:g[1]]
           and (f'when : "{w}";' in text[g[0]:g[1]] or "when :" not in text[g[0]:g[1]])]
    assert len(grp) == 1, (what, grp)
    t0 = text.index(f"{key} (", grp[0][0], grp[0][1])
    v0 = text.index("values (", t0) + len("values (")
    v1 = text.index(");", v0)
    rows = list(re.finditer(r'"([^"]*)"', text[v0:v1]))
    row = rows[SLEWS.index(min(SLEWS, key=lambda s: abs(s - pt["slew"])))]
    cols = list(re.finditer(r"[^,\s]+", row.group(1)))
    col = cols[LOADS.index(min(LOADS, key=lambda c: abs(c - pt["load"])))]
    s = v0 + row.start(1) + col.start()
    return s, s + len(col.group(0))


def _sim_and_tol(spot, what):
    """(simulated figure, rel, abs) for `what`, with libspot.TOL as compare applies it."""
    from libspot import TOL
    from liberty import pin_caps
    from spice import CORNERS
    if what[0] == "leakage":
        return (spot["leakage"][what[1]], *TOL["leakage"])
    if what[0] == "cap":
        i = ("capacitance", "rise_capacitance", "fall_capacitance").index(what[2])
        return (pin_caps(spot["cap"][what[1]])[i], *TOL["cap"])
    _, ai, pi, key = what
    pt = spot["arcs"][ai]["points"][pi]
    if key.endswith("power"):
        rel, ab = TOL["power"]
        return pt[key], rel, ab + TOL["load_share"] * pt["load"] * CORNERS["typ"][1] ** 2
    return (pt[key], *TOL["delay"])


SIX = Context(prec=6)


def _edges(sim, rel, ab):
    """Liberty figures written in 6 significant digits (liberty.fmt): (just inside above, one unit of the
    last digit past it, just inside below, one unit past it). off() fails when |sim - lib| > rel*|lib| + ab:
    above sim the largest lib that passes is (sim + ab) / (1 - rel), below the least is (sim - ab) / (1 + rel)
    (a positive lib). Computed exactly (Fraction) from the floats the check uses."""
    s, r, a = Fraction(sim), Fraction(rel), Fraction(ab)
    up, down = (s + a) / (1 - r), (s - a) / (1 + r)
    assert down > 0
    exact = Context(prec=40)

    def dec(q):
        return exact.divide(Decimal(q.numerator), Decimal(q.denominator))

    in_up = Context(prec=6, rounding=ROUND_FLOOR).plus(dec(up))
    in_down = Context(prec=6, rounding=ROUND_CEILING).plus(dec(down))
    past_up, past_down = SIX.next_plus(in_up), SIX.next_minus(in_down)
    # the edge must not fall on a 6-digit figure within float error: each figure is clearly on its side
    for v, lim in ((in_up, up), (past_up, up), (in_down, down), (past_down, down)):
        assert abs(Fraction(str(v)) - lim) > lim * Fraction(1, 10**12), (v, lim)
    return [format(v, "f") for v in (in_up, past_up, in_down, past_down)]


# one figure of each entry type: the delays at the smallest load (where the 0.5 ps floor counts as much as
# the 1 %), the energies at the largest spot load (where the 0.2 % C V^2 share counts)
SPOT = {"cell_rise": ("table", 0, 0, "cell_rise"), "cell_fall": ("table", 0, 0, "cell_fall"),
        "rise_transition": ("table", 0, 0, "rise_transition"), "fall_transition": ("table", 0, 0, "fall_transition"),
        "rise_power": ("table", 0, 2, "rise_power"), "fall_power": ("table", 0, 2, "fall_power"),
        "leakage": ("leakage", "00"), "capacitance": ("cap", "A", "capacitance"),
        "rise_capacitance": ("cap", "A", "rise_capacitance"), "fall_capacitance": ("cap", "A", "fall_capacitance")}


def _spot_case(spot_lib, entry):
    from libspot import compare
    text, spot = spot_lib
    what = SPOT[entry]
    s, e = _span(text, spot, what)
    edges = _edges(*_sim_and_tol(spot, what))
    return [compare(SPOT_LAB, "typ", lib_text=text[:s] + v + text[e:], spot=spot) for v in edges], edges


@pytest.mark.parametrize("side", ["up", "down"])
@pytest.mark.parametrize("entry", list(SPOT))
def test_spot_figure_one_digit_past_its_tolerance_fails(spot_lib, entry, side):
    """The Liberty figure one unit of its 6th significant digit outside |sim - lib| <= rel*|lib| + abs is
    named, and it alone."""
    (_, past_up, _, past_down), edges = _spot_case(spot_lib, entry)
    bad = past_up if side == "up" else past_down
    what = SPOT[entry]
    label = f" {entry}" if what[0] != "leakage" else " leakage when !A&!B"
    assert len(bad) == 1 and label in bad[0], (edges, bad)
    if what[0] == "table":
        pt = spot_lib[1]["arcs"][what[1]]["points"][what[2]]
        assert f"at slew {pt['slew']} ns, load {pt['load']} pF" in bad[0], bad


@pytest.mark.parametrize("entry", list(SPOT))
def test_spot_figure_just_inside_its_tolerance_passes(spot_lib, entry):
    """The last 6-digit Liberty figures inside the tolerance, above and below the simulation, pass."""
    (in_up, _, in_down, _), edges = _spot_case(spot_lib, entry)
    assert in_up == [] and in_down == [], (edges, in_up, in_down)


@pytest.mark.parametrize("cut,named", [
    (lambda t: re.sub(r'    leakage_power \(\) \{\n      value : [^;]+;\n      when : "!A&B";\n    \}\n', "", t, count=1),
     "no leakage_power when !A&B"),
    (lambda t: re.sub(r"      rise_capacitance : [^;]+;\n", "", t, count=1), "pin A rise_capacitance: simulated"),
    (lambda t: t.replace("cell_fall (", "cell_fall_gone (", 1), "no cell_fall table"),
    (lambda t: t.replace("cell (swarl_xor2_x1)", "cell (swarl_xor2_x9)"), "swarl_xor2_x1: not in the Liberty"),
], ids=["leakage_state_removed", "rise_capacitance_removed", "cell_fall_table_removed", "cell_renamed"])
def test_spot_structure_missing_piece_is_named(spot_lib, cut, named):
    from libspot import compare
    text, spot = spot_lib
    bad = compare(SPOT_LAB, "typ", lib_text=cut(text), spot=spot)
    assert bad and any(named in b for b in bad), bad


def test_spot_structure_duplicate_group_is_named(spot_lib):
    from libspot import compare
    text, spot = spot_lib
    p0 = text.index("pin (Y)")
    s = text.index("      timing () {", p0)
    dup = text[:s] + text[s:_group_end(text, s)] + "\n" + text[s:]
    bad = compare(SPOT_LAB, "typ", lib_text=dup, spot=spot)
    assert any("2 timing and 1 internal_power groups" in b for b in bad), bad


@pytest.mark.parametrize("inside", [True, False], ids=["inside-ok", "past-fails"])
def test_spot_main_counts_ok_cells(spot_lib, tmp_path, capsys, inside):
    """libspot.py main, as test_views.test_liberty_repeats_the_spot_runs runs it: exit 0 and one ': ok' per
    cell when every figure is inside; exit 1 and no ': ok' for the cell with one figure one digit past."""
    import libspot
    text, spot = spot_lib
    s, e = _span(text, spot, SPOT["cell_rise"])
    in_up, past_up, _, _ = _edges(*_sim_and_tol(spot, SPOT["cell_rise"]))
    lib = tmp_path / "spot.lib"
    lib.write_text(text[:s] + (in_up if inside else past_up) + text[e:])
    rc = libspot.main(["libspot.py", "typ", str(lib), SPOT_LAB])
    out = capsys.readouterr().out
    assert (rc, out.count(": ok")) == ((0, 1) if inside else (1, 0)), out


# ------------------------------------------------------------------ char.py verify: ratio within ±10 %

VLAB = "inv_x1"


@pytest.fixture(scope="module")
def verify_sim(tmp_path_factory):
    """The arc's simulated delays (char.arc_delays), run once with the committed Liberty, and the table
    figures do_verify compares them with."""
    import char
    seen = {}
    real = char.arc_delays

    def record(*a, **k):
        seen["d"] = real(*a, **k)
        return seen["d"]
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(char, "arc_delays", record)
        rows = char.do_verify(VLAB, "typ", ROOT / "lib/swarl_typ.lib", work=tmp_path_factory.mktemp("verify"))
    return seen["d"], {w.split(" output ")[1].split()[0]: (sim, tab) for w, sim, tab, _ in rows}


def _verify(verify_sim, monkeypatch, capsys, tmp_path, ratios):
    """char.main verify on a Liberty copy whose cell_rise / cell_fall tables are scaled so the ratio comes out
    as ratios[edge]; returns (exit code, printed lines). The simulation is verify_sim's."""
    import char
    delays, figs = verify_sim
    text = _one_cell(f"swarl_{VLAB}")
    c0 = text.index(f"cell (swarl_{VLAB})")
    for edge, want in ratios.items():
        sim, tab = figs[edge]
        k = sim / tab / want
        i = text.index(f"cell_{edge} (", c0)
        j = text.index("values", i) + 6
        e = text.index(");", j)
        text = text[:j] + re.sub(r"-?[0-9.]+(e-?[0-9]+)?", lambda m: f"{float(m.group(0)) * k:.6g}", text[j:e]) + text[e:]
    lib = tmp_path / "verify.lib"
    lib.write_text(text)
    monkeypatch.setattr(char, "arc_delays", lambda *a, **kw: dict(delays))
    monkeypatch.setattr(char, "predriver_shape", lambda *a, **kw: None)
    rc = char.main(["char.py", "verify", VLAB, "typ", str(lib), str(tmp_path / "work")])
    return rc, capsys.readouterr().out.splitlines()


# the tables, scaled and written in 6 significant digits, put the ratio within 6e-6 of the aim: 1.100 and
# 0.900 are at the limit (char.py compares the ratio as printed, 3 decimals), 1.101 and 0.899 one step past
@pytest.mark.xdist_group("views-verify")
@pytest.mark.parametrize("edge,ratio", [("rise", 1.101), ("rise", 0.899), ("fall", 1.101), ("fall", 0.899)])
def test_verify_ratio_one_step_past_ten_percent_fails(verify_sim, monkeypatch, capsys, tmp_path, edge, ratio):
    rc, out = _verify(verify_sim, monkeypatch, capsys, tmp_path, {edge: ratio})
    line = next(x for x in out if f"output {edge}" in x)
    assert rc == 1 and line.endswith(f"ratio {ratio:.3f} OFF BY MORE THAN 10 %"), out
    assert sum("OFF BY" in x for x in out) == 1, out


@pytest.mark.xdist_group("views-verify")
@pytest.mark.parametrize("rise,fall", [(1.100, 0.900), (0.900, 1.100)], ids=["rise_hi-fall_lo", "rise_lo-fall_hi"])
def test_verify_ratio_at_ten_percent_passes(verify_sim, monkeypatch, capsys, tmp_path, rise, fall):
    rc, out = _verify(verify_sim, monkeypatch, capsys, tmp_path, {"rise": rise, "fall": fall})
    assert rc == 0 and len(out) == 2, out
    assert any(x.endswith("ratio 1.100 ok") for x in out) and any(x.endswith("ratio 0.900 ok") for x in out), out


@pytest.mark.parametrize("ratio,ok", [(1.1, True), (0.9, True), (1.101, False), (0.899, False)],
                         ids=["1.100-passes", "0.900-passes", "1.101-fails", "0.899-fails"])
def test_verify_ratio_stated_exactly(monkeypatch, capsys, ratio, ok):
    """char.main verify's own comparison on a ratio that is exactly the figure (the float 1.1, whose
    distance from 1 is 0.10000000000000009 in binary): 1.100 and 0.900 pass, 1.101 and 0.899 fail.
    do_verify is replaced by the row it would return; nothing is simulated."""
    import char
    row = ("A->Y output rise (any) at slew 0.25 ns, load 0.05 pF", 0.1 * ratio, 0.1, ratio)
    monkeypatch.setattr(char, "do_verify", lambda *a, **k: [row])
    rc = char.main(["char.py", "verify", VLAB, "typ", "unused.lib"])
    out = capsys.readouterr().out
    assert rc == (0 if ok else 1) and out.rstrip().endswith(f"ratio {ratio:.3f} {'ok' if ok else 'OFF BY MORE THAN 10 %'}"), out


# ------------------------------------------------------------------ max_capacitance (test_views' recomputation)

def _maxcap(monkeypatch, tmp_path, delta):
    """test_views.test_max_capacitance_from_own_tables on a typ Liberty copy (swarl_inv_x1 alone) with its
    output Y's max_capacitance moved by delta pF."""
    text = _one_cell("swarl_inv_x1")
    c0 = text.index("cell (swarl_inv_x1)")
    m = re.compile(r"max_capacitance : ([0-9.]+);").search(text, c0)
    v = Decimal(m.group(1)) + Decimal(delta)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "swarl_typ.lib").write_text(text[:m.start(1)] + format(v, "f") + text[m.end(1):])
    monkeypatch.setattr(views, "ROOT", tmp_path)
    views.test_max_capacitance_from_own_tables("typ")


@pytest.mark.parametrize("delta", ["0.0001", "-0.0001"], ids=["up", "down"])
def test_max_capacitance_moved_by_its_last_digit_fails(monkeypatch, tmp_path, delta):
    with pytest.raises(AssertionError) as e:
        _maxcap(monkeypatch, tmp_path, delta)
    assert "('swarl_inv_x1', 'Y')" in str(e.value), str(e.value)


def test_max_capacitance_unmoved_copy_passes(monkeypatch, tmp_path):
    _maxcap(monkeypatch, tmp_path, "0")


def test_liberty_row_one_value_short_is_caught(monkeypatch, tmp_path):
    """A table row one value short: OpenSTA warns, test_views.test_sta_reads_liberty_cleanly fails."""
    text = (ROOT / "lib/swarl_typ.lib").read_text()
    i = text.index("values ( \\\n", text.index("cell_rise (", text.index("cell (swarl_inv_x1)")))
    m = re.compile(r'"([^"]*), ([^",]+)"').search(text, i)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "swarl_typ.lib").write_text(text[:m.start()] + f'"{m.group(1)}"' + text[m.end():])
    monkeypatch.setattr(views, "ROOT", tmp_path)
    with pytest.raises(AssertionError) as e:
        views.test_sta_reads_liberty_cleanly("typ", tmp_path)
    assert "has 6 columns but axis has 7" in str(e.value), str(e.value)


# ------------------------------------------------------------------ LEF (flow/lefcheck.py)

def _lefcheck(capsys, tmp_path, lab, edit):
    import lefcheck
    lef = (ROOT / "lib/swarl.lef").read_text()
    bad = tmp_path / "damaged.lef"
    bad.write_text(edit(lef))
    rc = lefcheck.main(["lefcheck.py", str(bad), str(BUILD / "gds" / f"{lab}.gds")])
    return rc, capsys.readouterr().out


def _macro(lef, name):
    s = lef.index(f"MACRO {name}\n")
    return s, lef.index(f"END {name}\n", s)


def _move_rect(lef, name, after, k, dx0=0, dx1=0, drop=False):
    """The LEF with the k-th RECT after `after` in macro `name` edited (x0 += dx0, x1 += dx1 in um) or dropped."""
    s, e = _macro(lef, name)
    i = lef.index(after, s, e)
    m = list(re.compile(r"^ +RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;\n", re.M).finditer(lef, i, e))[k]
    if drop:
        return lef[:m.start()] + lef[m.end():]
    x0, y0, x1, y1 = (Decimal(v) for v in m.groups())
    line = m.group(0).split("RECT")[0] + f"RECT {x0 + Decimal(dx0)} {y0} {x1 + Decimal(dx1)} {y1} ;\n"
    return lef[:m.start()] + line + lef[m.end():]


def _size(lef, name, dw="0", dh="0"):
    s, e = _macro(lef, name)
    m = re.compile(r"SIZE ([0-9.]+) BY ([0-9.]+) ;").search(lef, s, e)
    return lef[:m.start()] + f"SIZE {Decimal(m.group(1)) + Decimal(dw)} BY {Decimal(m.group(2)) + Decimal(dh)} ;" + lef[m.end():]


OBS_M1 = "  OBS\n    LAYER Metal1 ;\n"


def _drop_obs(lef, name):
    """The LEF with macro `name`'s whole OBS section removed."""
    s, e = _macro(lef, name)
    i = lef.index("  OBS\n", s, e)
    return lef[:i] + lef[lef.index("  END\n", i) + len("  END\n"):]


LEF_DAMAGE = {
    "pin-moved-5nm": ("inv_x1", lambda t: _move_rect(t, "swarl_inv_x1", "  PIN A\n", 0, "0.005", "0.005"), ("LEF ports differ", "pin A:")),
    "pin-edge-out-5nm": ("inv_x1", lambda t: _move_rect(t, "swarl_inv_x1", "  PIN A\n", 0, "-0.005"), ("LEF ports differ", "pin A:")),
    "pin-edge-in-5nm": ("inv_x1", lambda t: _move_rect(t, "swarl_inv_x1", "  PIN A\n", 0, "0.005"), ("LEF ports differ", "pin A:")),
    "size-w+5nm": ("inv_x1", lambda t: _size(t, "swarl_inv_x1", dw="0.005"), "LEF SIZE"),
    "size-w-5nm": ("inv_x1", lambda t: _size(t, "swarl_inv_x1", dw="-0.005"), "LEF SIZE"),
    "size-w+site": ("inv_x1", lambda t: _size(t, "swarl_inv_x1", dw="0.48"), "LEF SIZE"),
    "size-h+5nm": ("inv_x1", lambda t: _size(t, "swarl_inv_x1", dh="0.005"), "LEF SIZE"),
    "size-h-5nm": ("inv_x1", lambda t: _size(t, "swarl_inv_x1", dh="-0.005"), "LEF SIZE"),
    "obs-m2-dropped": ("mfa_x1", lambda t: _move_rect(t, "swarl_mfa_x1", "    LAYER Metal2 ;\n      RECT", 0, drop=True),
                       "LEF OBS Metal2 differs"),
    "obs-m2-out-5nm": ("mfa_x1", lambda t: _move_rect(t, "swarl_mfa_x1", "    LAYER Metal2 ;\n      RECT", 0, dx1="0.005"),
                       "LEF OBS Metal2 differs"),
    "obs-m2-in-5nm": ("mfa_x1", lambda t: _move_rect(t, "swarl_mfa_x1", "    LAYER Metal2 ;\n      RECT", 0, dx1="-0.005"),
                      "LEF OBS Metal2 differs"),
    "macro-missing": ("inv_x1", lambda t: t.replace("MACRO swarl_inv_x1\n", "MACRO swarl_inv_x9\n"), "no MACRO"),
    # inv_x1's OBS Metal1 (the tap stubs beside VSS and VDD): the second rectangle (0.125 0.34 0.385 0.5) with
    # its left edge 5 nm out or in (5 nm x 0.16 um), the first (0.175 0.15 0.335 0.34) dropped, the whole OBS dropped
    "obs-m1-out-5nm": ("inv_x1", lambda t: _move_rect(t, "swarl_inv_x1", OBS_M1, 1, dx0="-0.005"),
                       ("LEF OBS Metal1 differs from the GDS Metal1 minus its pin shapes by 0.0008 um2", "1 problem(s)")),
    "obs-m1-in-5nm": ("inv_x1", lambda t: _move_rect(t, "swarl_inv_x1", OBS_M1, 1, dx0="0.005"),
                      ("LEF OBS Metal1 differs from the GDS Metal1 minus its pin shapes by 0.0008 um2", "1 problem(s)")),
    "obs-m1-dropped": ("inv_x1", lambda t: _move_rect(t, "swarl_inv_x1", OBS_M1, 0, drop=True),
                       ("LEF OBS Metal1 differs from the GDS Metal1 minus its pin shapes by 0.0304 um2", "1 problem(s)")),
    "obs-dropped": ("inv_x1", lambda t: _drop_obs(t, "swarl_inv_x1"),
                    ("LEF OBS Metal1 differs from the GDS Metal1 minus its pin shapes by 0.1440 um2", "1 problem(s)")),
}


@pytest.mark.parametrize("case", list(LEF_DAMAGE))
def test_lef_one_step_off_fails(capsys, tmp_path, case):
    lab, edit, named = LEF_DAMAGE[case]
    rc, out = _lefcheck(capsys, tmp_path, lab, edit)
    assert rc == 1 and all(n in out for n in ((named,) if isinstance(named, str) else named)), out


@pytest.mark.parametrize("lab", ["inv_x1", "mfa_x1"])
def test_lef_committed_copy_passes(capsys, tmp_path, lab):
    rc, out = _lefcheck(capsys, tmp_path, lab, lambda t: t)
    assert rc == 0 and "0 problem(s)" in out, out


def test_lef_committed_passes_every_macro(capsys):
    """The committed LEF against every lab's GDS (each macro's SIZE, ports, OBS Metal1 and Metal2): 0 problems."""
    import lefcheck
    gds = [str(BUILD / "gds" / f"{lab}.gds") for lab in LABS]
    rc = lefcheck.main(["lefcheck.py", str(ROOT / "lib/swarl.lef"), *gds])
    out = capsys.readouterr().out
    assert rc == 0 and out == f"lefcheck: {len(LABS)} macros, 0 problem(s)\n", out


# ------------------------------------------------------------------ antenna figures (tests/test_antenna.py)

@pytest.fixture(scope="module")
def antenna_gds():
    from test_antenna import gds_nets
    return dict(gds_nets(BUILD / "gds" / f"{lab}.gds") for lab in ("inv_x1", "mfa_x1", "xor2_x1"))


def _antenna(lef, cell, pin, word, layer, value=None):
    """(the LEF with the figure `word` of cell/pin set to value (a string; None: as it is), the figure as committed)."""
    from test_antenna import _figure_line
    m = _figure_line(lef, cell, pin, word, layer)
    return lef[:m.start(1)] + (m.group(1) if value is None else value) + lef[m.end(1):], float(m.group(1))


# (cell, pin, word, layer, key of the GDS figure): a figure of each kind whose LEF rounding error is under
# half a unit of the 4th decimal, so one unit more or less is past the tolerance on both sides
ANT = {"gate": ("swarl_inv_x1", "A", "ANTENNAGATEAREA", None, "gate"),
       "diff": ("swarl_mfa_x1", "S", "ANTENNADIFFAREA", None, "diff"),
       "metal1": ("swarl_inv_x1", "A", "ANTENNAPARTIALMETALAREA", "Metal1", "Metal1"),
       "metal2": ("swarl_mfa_x1", "CI", "ANTENNAPARTIALMETALAREA", "Metal2", "Metal2")}


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("kind", list(ANT))
def test_antenna_figure_one_digit_off_fails(antenna_gds, kind, sign):
    from test_antenna import TOL, problems
    cell, pin, word, layer, key = ANT[kind]
    lef = (ROOT / "lib/swarl.lef").read_text()
    _, have = _antenna(lef, cell, pin, word, layer)
    want = antenna_gds[cell][pin][key]
    assert abs(have - want) < TOL - 1e-9, (have, want)     # not a tie: both neighbours are past
    bad, _ = _antenna(lef, cell, pin, word, layer, f"{Decimal(str(have)) + sign * Decimal('0.0001'):.4f}")
    found = problems(bad, {cell: antenna_gds[cell]})
    assert len(found) == 1 and found[0].startswith(f"{cell} {pin}: {key}: LEF '{word}"), found


# xor2_x1 B's Metal1 is 0.38055 um2 in the GDS: a tie, written 0.3806 (half up). 0.3806 and 0.3805 are both
# exactly half a unit (TOL) away and pass; 0.3807 and 0.3804 are one unit of the last digit past and fail.
@pytest.mark.parametrize("value,ok", [("0.3806", True), ("0.3805", True), ("0.3807", False), ("0.3804", False)],
                         ids=["0.3806-passes", "0.3805-passes", "0.3807-fails", "0.3804-fails"])
def test_antenna_tie_at_half_a_digit(antenna_gds, value, ok):
    from test_antenna import problems
    cell = "swarl_xor2_x1"
    assert round(antenna_gds[cell]["B"]["Metal1"] * 1e6) == 380550
    lef, have = _antenna((ROOT / "lib/swarl.lef").read_text(), cell, "B", "ANTENNAPARTIALMETALAREA", "Metal1", value)
    assert have == 0.3806
    found = problems(lef, {cell: antenna_gds[cell]})
    assert (found == []) if ok else (len(found) == 1 and found[0].startswith(f"{cell} B: Metal1: LEF")), found


def test_antenna_data_on_a_power_pin_fails(antenna_gds):
    from test_antenna import problems
    lef = (ROOT / "lib/swarl.lef").read_text()
    s, e = _macro(lef, "swarl_inv_x1")
    i = lef.index("    USE POWER ;\n", s, e) + len("    USE POWER ;\n")
    found = problems(lef[:i] + "    ANTENNADIFFAREA 0.1 LAYER Metal1 ;\n" + lef[i:], {"swarl_inv_x1": antenna_gds["swarl_inv_x1"]})
    assert found == ["swarl_inv_x1 VDD: antenna data on a POWER pin"], found


@pytest.mark.parametrize("pin,key,direction", [("A", "gate", "INPUT"), ("Y", "diff", "OUTPUT")], ids=["input-gate", "output-diff"])
def test_antenna_pin_without_its_need_fails(antenna_gds, pin, key, direction):
    """An input whose net reaches no gate, an output whose net reaches no diffusion (that figure 0 in the
    extracted GDS figures): named."""
    from test_antenna import problems
    nets = json.loads(json.dumps(antenna_gds["swarl_inv_x1"]))
    nets[pin][key] = 0.0
    found = problems((ROOT / "lib/swarl.lef").read_text(), {"swarl_inv_x1": nets})
    assert f"swarl_inv_x1 {pin}: the {direction} pin reaches no {key} in the GDS" in found, found


@pytest.mark.parametrize("case,split", [("sd_two_pieces", True), ("sd_one_piece", False)], ids=["sd_two_pieces", "sd_one_piece"])
def test_lef_source_drain_of_two_nets_is_refused(case, split):
    """flow/lef.py antenna: a gate flush with the Activ's edge splits it (X and Y each get their piece);
    5 nm short of the edge it leaves one piece under Cont of two nets, which lef.py refuses."""
    import lef
    from geo import read_geo
    g = read_geo(CASES / f"{case}.geo")
    if split:
        a = lef.antenna(g)
        assert a["X"]["diff"] == 420 * 300 and a["Y"]["diff"] == 450 * 300, a
    else:
        with pytest.raises(SystemExit, match=r"one source/drain piece .* under Cont of \['X', 'Y'\]"):
            lef.antenna(g)


# ------------------------------------------------------------------ pin access (flow/pinaccess.py)

PIN_CASES = [
    ("pin_m1_space_180", 2, 2),    # another net's Metal1 at M1.b from the via patch: the track stays; 2 of 2
    ("pin_m1_space_175", 2, 1),    # 5 nm closer: the track is lost, one short of --min 2 (make test's)
    ("pin_m2_space_210", 1, 1),    # the cell's Metal2 at M2.b from the via's Metal2 and the wire
    ("pin_m2_space_205", 1, 0),    # 5 nm closer
    ("pin_edge_1545", 1, 1),       # the via's Metal1 ends at the cell's right edge
    ("pin_edge_1540", 1, 0),       # the cell 5 nm narrower: the via sticks out
    ("pin_centre_0", 1, 1),        # the track runs along the pad's edge: the via's centre touches the pin
    ("pin_centre_5", 1, 0),        # the pad 5 nm off the track: no via centre on the pin
]


@pytest.mark.parametrize("case,need,tracks", PIN_CASES, ids=[c for c, _, _ in PIN_CASES])
def test_pin_access_at_and_one_step_past(capsys, case, need, tracks):
    import pinaccess
    rc = pinaccess.main(["pinaccess.py", str(CASES / f"{case}.geo"), "--min", str(need), "--tech", str(ROOT / "tech/swarl7t.tech")])
    out = capsys.readouterr().out
    assert f"{case} A: {tracks} Metal2 track(s)" in out, out
    assert (rc == 0 and out.rstrip().endswith("ok")) if tracks >= need else (rc == 1 and "TOO FEW" in out), out


# ------------------------------------------------------------------ copy check (flow/nocopy.py)

KIT_CELL = "sg13g2_inv_1"
# (name, placement of the kit cell, the orientation nocopy.py names): every one a copy, renamed
COPIES = [("swarl_copy_as_is", db.Trans(), "as is"),
          ("swarl_copy_moved_site", db.Trans(480, 0), "as is"),
          ("swarl_copy_moved_5nm_x", db.Trans(5, 0), "as is"),
          ("swarl_copy_moved_5nm_y", db.Trans(0, -5), "as is"),
          ("swarl_copy_rotated_90", db.Trans(db.Trans.R90, 4170, 35), "rotated 90"),
          ("swarl_copy_rotated_180", db.Trans(db.Trans.R180, 1440, 3780), "rotated 180"),
          ("swarl_copy_rotated_270", db.Trans(db.Trans.R270, -5, 1680), "rotated 270"),
          ("swarl_copy_mirrored_x", db.Trans(db.Trans.M90, 1440, 0), "mirrored x"),
          ("swarl_copy_mirrored_y", db.Trans(db.Trans.M0, 0, 3780), "mirrored y"),
          ("swarl_copy_mirrored_45", db.Trans(db.Trans.M45, 240, 480), "mirrored y, rotated 90"),
          ("swarl_copy_mirrored_135", db.Trans(db.Trans.M135, 3960, 1440), "mirrored y, rotated 270"),
          ("swarl_copy_own_boundary", db.Trans(480, 0), "as is")]    # moved one site inside a boundary one site wider


def _kit_copies(path, cells):
    """A GDS at `path` holding, as top cells, the kit cell placed as cells[name] = (trans, edit) says; edit(cell,
    layout) changes the flattened copy (None: left as placed)."""
    import nocopy
    kit = db.Layout()
    kit.read(nocopy.KIT)
    ly = db.Layout()
    ly.dbu = kit.dbu
    lib = ly.create_cell("kit_source")
    lib.copy_tree(kit.cell(KIT_CELL))
    for name, (trans, edit) in cells.items():
        c = ly.create_cell(name)
        c.insert(db.CellInstArray(lib.cell_index(), trans))
        if edit:
            c.flatten(True)     # (the kit cell's copy goes when no other copy holds it)
            edit(c, ly)
    ly.write(str(path))     # the kit cell's copy is a child of the copies: the copies are the top cells


def _nocopy(path):
    import contextlib
    import io

    import nocopy
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        rc = nocopy.main(["nocopy.py", str(path)])
    return rc, out.getvalue()


def _own_boundary(c, ly):
    pr = c.shapes(ly.layer(189, 4))
    pr.clear()
    pr.insert(db.Box(0, 0, 1440 + 480, 3780))


def _activ_edge(d):
    """The tie's Activ (0,-150;1440,150), the first Activ box, with its right edge moved d nm."""
    def edit(c, ly):
        act = c.shapes(ly.layer(1, 0))
        box = sorted((s for s in act.each() if s.is_box()), key=lambda s: (s.box.left, s.box.bottom))[0]
        b = box.box
        assert (b.left, b.bottom, b.right, b.top) == (0, -150, 1440, 150), b
        act.replace(box, db.Box(b.left, b.bottom, b.right + d, b.top))
    return edit


@pytest.fixture(scope="module")
def nocopy_runs(tmp_path_factory):
    """nocopy.py runs: one over a GDS holding every copy of COPIES (each must be caught), and one over each
    closest non-copy: the kit cell as is with one Activ edge moved 5 nm out or in (XOR 5 nm x 0.3 um). Returns
    {"copies": (exit code, output), "swarl_edge_out_5nm": ..., "swarl_edge_in_5nm": ...}."""
    d = tmp_path_factory.mktemp("nocopy")
    _kit_copies(d / "copies.gds", {n: (t, _own_boundary if n == "swarl_copy_own_boundary" else None) for n, t, _ in COPIES})
    runs = {"copies": _nocopy(d / "copies.gds")}
    for name, dx in (("swarl_edge_out_5nm", 5), ("swarl_edge_in_5nm", -5)):
        _kit_copies(d / f"{name}.gds", {name: (db.Trans(), _activ_edge(dx))})
        runs[name] = _nocopy(d / f"{name}.gds")
    return runs


@pytest.mark.xdist_group("views-nocopy")
@pytest.mark.parametrize("name,how", [(n, h) for n, _, h in COPIES], ids=[n.removeprefix("swarl_copy_") for n, _, _ in COPIES])
def test_nocopy_catches_each_orientation(nocopy_runs, name, how):
    """The kit cell renamed, moved by a site or by 5 nm (in x, in y), rotated 90, 180, 270, mirrored in x, in y
    and on both diagonals, or moved inside a boundary of its own: a copy, named with the orientation."""
    rc, out = nocopy_runs["copies"]
    assert rc == 1 and f"COPY: {name} equals {KIT_CELL} ({how})" in out.splitlines(), out


@pytest.mark.xdist_group("views-nocopy")
@pytest.mark.parametrize("name", ["swarl_edge_out_5nm", "swarl_edge_in_5nm"])
def test_nocopy_passes_a_cell_one_step_from_a_copy(nocopy_runs, name):
    """One Activ edge 5 nm out or in: not a copy (the check is equality), and the closest pair, 1500 nm2 away."""
    rc, out = nocopy_runs[name]
    assert rc == 0 and out == f"nocopy: closest pair {name} ~ {KIT_CELL} (as is): XOR area 0.001500 um2\n", out


# ------------------------------------------------------------------ rails apart (flow/railcheck.py)

@pytest.mark.parametrize("layer,y0,y1,shorted", [
    ((8, 0), 505, 2330, True),     # Metal1 touching the VSS stub's top and the VDD stub's bottom
    ((8, 0), 510, 2330, False),    # 5 nm short of the VSS stub
    ((1, 0), 565, 2290, True),     # Activ touching both ties' Activ
    ((1, 0), 565, 2285, False),    # 5 nm short of the VDD tie
], ids=["metal1-touching", "metal1-5nm-gap", "activ-touching", "activ-5nm-gap"])
def test_rails_apart_at_and_one_step_past(capsys, tmp_path, layer, y0, y1, shorted):
    """The tap's VSS (Metal1 to y 0.505, tie Activ to 0.565) and VDD (from 2.33, tie Activ from 2.29): a
    conductor from one to the other joins them when it touches both, not when it stops 5 nm short."""
    import railcheck
    ly = db.Layout()
    ly.read(str(BUILD / "gds" / "tap.gds"))
    top = ly.top_cell()
    x0, x1 = (300, 460) if layer == (8, 0) else (240, 720)
    top.shapes(ly.layer(*layer)).insert(db.Box(x0, y0, x1, y1))
    ly.write(str(tmp_path / "tap.gds"))
    rc = railcheck.main(["railcheck.py", str(tmp_path / "tap.gds")])
    out = capsys.readouterr().out
    assert (rc == 1 and "VDD SHORTED TO VSS" in out) if shorted else (rc == 0 and "VDD and VSS apart" in out), out
