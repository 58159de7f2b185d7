"""Issue 15: RTL blocks on Swarl alone, beside the kit's library. `make test` runs one design end to end
(`make blocks-test`: BLOCK_TEST_DESIGN of block/Makefile.inc, the arith script, Swarl and the kit) before
pytest; `make` runs every design with both scripts (`make blocks`) and writes reports/blocks.md and .json.
Here: the Swarl block passed every stage of its sign-off (Icarus against the RTL before and after
routing, tap policy, antennas, the kit's DRC, the kit's LVS in deep mode, STA at three corners), the
kit's block was placed, routed and timed with the same scripts, and both repeat the committed report's
figures; the report's comparison and the unmet rows fail one step past their limits."""
import copy
import json
import re
import sys

import pytest
from conftest import BUILD, ROOT

sys.path.insert(0, str(ROOT / "block"))
import blocks_report as R  # noqa: E402
import equiv as E  # noqa: E402

MK = (ROOT / "block/Makefile.inc").read_text()
DESIGN = re.search(r"^BLOCK_TEST_DESIGN\s*:=\s*(\w+)", MK, re.M).group(1)
SCRIPT = re.search(r"--designs \$\(BLOCK_TEST_DESIGN\) --scripts (\w+)", MK).group(1)
RUNS = BUILD / "blocks" / DESIGN
COMMITTED = json.loads((ROOT / "reports/blocks.json").read_text())["designs"]
SWARL_STAGES = {"spec", "prep", "sim", "liberty", "pnr", "antenna", "rows", "gds", "drc", "cdl", "lvs",
                "sim_routed", "sta_typ", "sta_slow", "sta_fast"}
KIT_STAGES = {"spec", "prep", "sim", "liberty", "pnr", "sim_routed", "sta_typ", "sta_slow", "sta_fast"}


def summary(lib):
    f = RUNS / f"{lib}_{SCRIPT}" / "summary.json"
    assert f.exists(), f"make blocks-test did not run: no {f}"
    return json.loads(f.read_text())


@pytest.mark.parametrize("lib, stages", [("swarl", SWARL_STAGES), ("kit", KIT_STAGES)])
def test_block_ran_every_stage_and_passed(lib, stages):
    s = summary(lib)
    got = {r["stage"]: r for r in s["results"]}
    assert set(got) == stages, f"{lib}: stages {sorted(got)}"
    bad = [(k, r["note"]) for k, r in got.items() if not r["ok"]]
    assert not bad, bad
    assert s["design"]["top"] == DESIGN and s["design"]["lib"] == lib


def test_swarl_block_signoff_is_the_kits_decks_in_deep_mode():
    folder = RUNS / f"swarl_{SCRIPT}"
    lvs = json.loads((folder / "lvs.json").read_text())
    drc = json.loads((folder / "drc.json").read_text())
    assert lvs["mode"] == "deep" and lvs["match"] is True and lvs["pin_binding_ok"] is True, lvs
    assert drc["clean"] is True and drc["violations"] == [], drc
    for stage in ("sim", "sim_routed"):  # Icarus: every input combination where 16 bits or fewer
        log = (folder / f"{stage}.log").read_text()
        assert re.search(rf"^EQUAL {DESIGN}: \d+ vectors", log, re.M), log


def test_blocks_repeat_the_committed_report():
    fresh = R.figures(BUILD / "blocks")[DESIGN][SCRIPT]
    assert DESIGN in COMMITTED and SCRIPT in COMMITTED[DESIGN], "reports/blocks.json lacks the tested design"
    for lib in ("swarl", "kit"):
        diff = R.differences(fresh[lib], COMMITTED[DESIGN][SCRIPT][lib])
        assert not diff, f"{DESIGN} {SCRIPT} {lib}: " + "; ".join(diff)


@pytest.mark.parametrize("field, change", [
    ("cells", lambda f: f.update(cells=f["cells"] + 1)),
    ("core_um2", lambda f: f.update(core_um2=f["core_um2"] + 0.001)),
    ("delay typ", lambda f: f["delay_ns"].update(typ=f["delay_ns"]["typ"] * 1.0201)),
    ("delay slow", lambda f: f["delay_ns"].update(slow=f["delay_ns"]["slow"] * 0.9799)),
    ("stages_ok", lambda f: f.update(stages_ok=False)),
])
def test_report_comparison_fails_one_step_past(field, change):
    """At the limit (2 % on a delay, equal counts and areas) it passes; one step past it names the field."""
    base = COMMITTED[DESIGN][SCRIPT]["swarl"]
    at = copy.deepcopy(base)
    at["delay_ns"] = {c: v * (1.02 if c == "typ" else 0.98) for c, v in base["delay_ns"].items()}
    assert R.differences(at, base) == []
    past = copy.deepcopy(base)
    change(past)
    diff = R.differences(past, base)
    assert len(diff) == 1 and diff[0].startswith(field.split()[0]), diff


def test_routed_netlist_with_one_cell_changed_differs_from_rtl(tmp_path):
    """The sim_routed gate one step past: the routed netlist with its first full adder's S and CO
    exchanged (or, without one, a NAND2 made a NOR2) is not equal to the RTL."""
    folder = RUNS / f"swarl_{SCRIPT}"
    text = (folder / f"{DESIGN}.v").read_text()
    m = re.search(r"swarl_mfa_x1\s+\S+\s*\((.*?)\);", text, re.S)
    if m:
        body = m.group(1)
        swapped = body.replace(".S(", ".TMP(").replace(".CO(", ".S(").replace(".TMP(", ".CO(")
        bad = text.replace(body, swapped, 1)
    else:
        bad = text.replace("swarl_nand2_x1 ", "swarl_nor2_x1 ", 1)
    assert bad != text
    (tmp_path / "bad.v").write_text(bad)
    models = [ROOT / "lib/swarl.v"]
    assert E.equivalence(ROOT / f"block/rtl/{DESIGN}.v", DESIGN, folder / f"{DESIGN}.v", models, tmp_path / "a") == ""
    why = E.equivalence(ROOT / f"block/rtl/{DESIGN}.v", DESIGN, tmp_path / "bad.v", models, tmp_path / "b")
    assert "vectors differ" in why, why


def report_problems(figs, md, designs):
    """What keeps reports/blocks.json (figs) and .md from stating every design of block/rtl/ with both
    scripts, both libraries and their ratio; [] when nothing does."""
    out = []
    if sorted(figs) != designs:
        out.append(f"designs {sorted(figs)}, block/rtl has {designs}")
    for d in designs:
        for s in ("arith", "plain"):
            r = figs.get(d, {}).get(s)
            if r is None:
                out.append(f"{d} {s}: missing")
                continue
            miss = {"swarl", "kit", "ratio"} - set(r)
            if miss:
                out.append(f"{d} {s}: no {', '.join(sorted(miss))}")
                continue
            q = r["ratio"]
            if abs(q["cell_area"] - r["swarl"]["cell_area_um2"] / r["kit"]["cell_area_um2"]) > 1e-4:
                out.append(f"{d} {s}: area ratio {q['cell_area']} is not Swarl / kit")
            if not re.search(rf"^\| {d} \| {s} \| {r['swarl']['cells']} / {r['kit']['cells']} \| .*\| {q['cell_area']:.2f} \|",
                             md, re.M):
                out.append(f"{d} {s}: no row in reports/blocks.md")
    return out


DESIGNS = sorted(p.stem for p in (ROOT / "block/rtl").glob("*.v") if not p.stem.endswith("_map"))
MD = (ROOT / "reports/blocks.md").read_text()


def test_report_states_every_design_with_both_libraries_and_scripts():
    """reports/blocks.json (what `make` wrote) holds every design of block/rtl/ with both scripts and
    both libraries; reports/blocks.md is written from the same figures."""
    assert report_problems(COMMITTED, MD, DESIGNS) == []


@pytest.mark.parametrize("damage", ["design", "script", "kit", "ratio", "md-row"])
def test_report_missing_a_part_is_named(damage):
    figs, md = copy.deepcopy(COMMITTED), MD
    d = DESIGNS[0]
    if damage == "design":
        del figs[d]
    elif damage == "script":
        del figs[d]["plain"]
    elif damage == "kit":
        del figs[d]["arith"]["kit"]
    elif damage == "ratio":
        figs[d]["arith"]["ratio"]["cell_area"] += 0.0002
    else:
        md = "\n".join(l for l in md.splitlines() if not l.startswith(f"| {d} | arith |"))
    got = report_problems(figs, md, DESIGNS)
    assert got and all(d in g for g in got) and (damage == "design" or len(got) == 1), got
