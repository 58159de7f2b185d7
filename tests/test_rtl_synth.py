"""Issue 15: real RTL blocks on Swarl alone, and on the kit's sg13g2_stdcell alone, side by side.

Every design of block/rtl (addsub12, cmp16, mul6, alu8) goes through block/synth.py on each library
(swarl, kit) with each script (plain: Yosys's synth + abc; arith: extract_fa's full and half adders
mapped onto swarl_mfa_x1 / swarl_ha_x1, gates on the kit), as a command with --json. At the limit: exit
0, every instance a cell of that library's Liberty (prefix swarl_ or sg13g2_), no assign left, and
block/equiv.py finds the netlist equal to the RTL (exhaustive up to 16 input bits, else all-0, all-1 and
2000 random vectors of seed 15; exit 0). The arith script on Swarl must put full or half adder cells
into mul6 and addsub12.

One step past: the same netlists with the first swarl_mfa_x1's S and CO outputs exchanged, or one gate
replaced by its complement, must make equiv.py exit 1; a kit cell in a Swarl netlist (and a Swarl cell in
a kit netlist) must fail the library check; an assign must be seen. The back end (tie cells, buffers
for pass-through outputs) is tried on a module written here with constant and pass-through outputs.
Bad input: a missing RTL file, an unknown library (the made-up `nokit`), script or corner, Yosys's
own error, and equiv.py without the netlist's cell models each give exit 2 and one line.
"""
import functools
import json
import re
import subprocess
import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "block"))
import synth as S  # noqa: E402  (block/synth.py)
from equiv import instances, modules  # noqa: E402

SYNTH = ROOT / "block" / "synth.py"
EQUIV = ROOT / "block" / "equiv.py"
DESIGNS = S.designs()
ADDER_DESIGNS = ("addsub12", "mul6")   # where the arith script must use Swarl's adder cells
ADDER_CELLS = {"swarl_mfa_x1", "swarl_ha_x1"}
SEED, VECTORS, EXHAUSTIVE_BITS = 15, 2000, 16
# A gate and its complement with the same inputs, and the output pin each names (the kit's and2/or2/
# buf/xor2 drive X, its nand2/nor2/inv/xnor2 Y).
COMPLEMENT = {
    "swarl": {"swarl_xor2_x1": ("swarl_xnor2_x1", "Y", "Y"), "swarl_nand2_x1": ("swarl_and2_x1", "Y", "Y"),
              "swarl_nor2_x1": ("swarl_or2_x1", "Y", "Y"), "swarl_inv_x1": ("swarl_buf_x1", "Y", "Y")},
    "kit": {"sg13g2_xor2_1": ("sg13g2_xnor2_1", "X", "Y"), "sg13g2_nand2_1": ("sg13g2_and2_1", "Y", "X"),
            "sg13g2_nor2_1": ("sg13g2_or2_1", "Y", "X"), "sg13g2_inv_1": ("sg13g2_buf_1", "Y", "X")},
}


def run(*cmd):
    return subprocess.run([str(c) for c in cmd], capture_output=True, text=True)


def synth_cli(top, lib, script, out, rtl=None, *extra):
    return run(sys.executable, SYNTH, "--lib", lib, "--script", script, *extra, top,
               rtl or S.RTL_DIR / f"{top}.v", out)


def equiv_cli(top, netlist, lib, work, rtl=None):
    return run(sys.executable, EQUIV, rtl or S.RTL_DIR / f"{top}.v", top, netlist, *S.library(lib).models,
               "--work", work, "--seed", SEED, "--vectors", VECTORS, "--exhaustive-bits", EXHAUSTIVE_BITS)


@functools.lru_cache(maxsize=None)
def liberty_cells(lib):
    return set(S.liberty_areas(S.library(lib).liberty))


def instance_span(text, typ, pick=0):
    """(start, end) of the pick-th instance of cell typ in a Yosys netlist: 'TYPE NAME ( ... );'."""
    spans = [m.span() for m in re.finditer(rf"^[ \t]*\\?{re.escape(typ)}[ \t]+\S+[ \t]*\(.*?\);", text, re.M | re.S)]
    assert len(spans) > pick, f"fewer than {pick + 1} instances of {typ}"
    return spans[pick]


def outputs_exchanged(text, typ, a, b):
    """The netlist with the first instance of typ driving pin a's net from pin b and b's from a."""
    s, e = instance_span(text, typ)
    inst = text[s:e]
    assert f".{a}(" in inst and f".{b}(" in inst, inst
    inst = inst.replace(f".{a}(", ".__swap__(").replace(f".{b}(", f".{a}(").replace(".__swap__(", f".{b}(")
    return text[:s] + inst + text[e:]


def complemented(text, lib):
    """The netlist with its first gate that has a complement (XOR2 -> XNOR2, NAND2 -> AND2 ...) replaced by
    it, output pin renamed as the new cell names it; and the old and new cell."""
    for typ, (new, pin, new_pin) in COMPLEMENT[lib].items():
        if re.search(rf"^\s*{re.escape(typ)}\s", text, re.M):
            s, e = instance_span(text, typ)
            inst = re.sub(rf"^(\s*){re.escape(typ)}", rf"\g<1>{new}", text[s:e]).replace(f".{pin}(", f".{new_pin}(")
            return text[:s] + inst + text[e:], typ, new
    raise AssertionError(f"no gate with a complement in the {lib} netlist")


def one_line_error(p):
    lines = p.stderr.strip().splitlines()
    return p.returncode == 2 and len(lines) == 1 and not p.stdout.strip(), (p.returncode, p.stdout, p.stderr)


# ---------------------------------------------------------------- the RTL as written
def test_designs_are_there():
    assert set(DESIGNS) == {"addsub12", "cmp16", "mul6", "alu8"}, DESIGNS


@pytest.mark.parametrize("top", DESIGNS)
def test_rtl_file_is_one_module_of_its_name_with_a_heading(top):
    text = (S.RTL_DIR / f"{top}.v").read_text()
    assert text.startswith("//") or text.startswith("/*"), f"{top}.v does not start with a comment"
    assert re.findall(r"^\s*module\s+(\w+)", text, re.M) == [top]


def adder_cells(stats):
    """How many of Swarl's full and half adder cells a netlist's statistics count."""
    return sum(n for c, n in stats["cells"].items() if c in ADDER_CELLS)


# ---------------------------------------------------------------- at the limit: every design, library, script
@pytest.mark.parametrize("script", S.SCRIPTS)
@pytest.mark.parametrize("lib", S.LIBS)
@pytest.mark.parametrize("top", DESIGNS)
def test_block_maps_onto_one_library_and_equals_rtl(top, lib, script, tmp_path):
    net, stats_file = tmp_path / f"{top}.v", tmp_path / f"{top}.json"
    p = synth_cli(top, lib, script, net, None, "--json", stats_file)
    assert p.returncode == 0, p.stderr
    text = net.read_text()
    library = S.library(lib)
    assert S.netlist_problems(text, top, liberty_cells(lib), library.prefix) == []
    assert S.assigns(text, top) == []
    stats = json.loads(stats_file.read_text())
    assert (stats["top"], stats["lib"], stats["script"]) == (top, lib, script)
    assert stats["cells"] == S.cell_counts(text, top) and stats["n_cells"] == sum(stats["cells"].values())
    if lib == "swarl" and script == "arith" and top in ADDER_DESIGNS:
        assert adder_cells(stats) >= 1, f"{top}: the arith script put no adder cell: {stats['cells']}"
    p = equiv_cli(top, net, lib, tmp_path / "sim")
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.startswith(f"EQUAL {top}"), p.stdout


def test_adder_check_fails_on_the_plain_script(tmp_path):
    """One step past the arith script's limit (at least one adder cell): addsub12 from the plain script has
    none (abc builds its adders from majority and XOR3 cells), and the check counts 0."""
    stats = S.synthesize("addsub12", S.RTL_DIR / "addsub12.v", "swarl", "plain", tmp_path / "addsub12.v")
    assert adder_cells(stats) == 0, stats["cells"]


@pytest.mark.parametrize("delta", [+1, -1], ids=["one-instance-more", "one-instance-less"])
def test_area_sum_one_instance_off_differs(delta, tmp_path):
    """The area check one step past: the netlist with one smallest instance more (or less) sums to an area
    that differs from the stats by that cell's area, far above the 0.001 um2 tolerance."""
    stats = S.synthesize("mul6", S.RTL_DIR / "mul6.v", "swarl", "arith", tmp_path / "mul6.v")
    areas = S.liberty_areas(S.library("swarl").liberty)
    inst = instances(modules((tmp_path / "mul6.v").read_text())["mul6"])
    types = [t for t, _, _ in inst] + ([min(areas, key=areas.get)] if delta > 0 else [])
    if delta < 0:
        types.remove(min(types, key=areas.get))
    total = sum(areas[t] for t in types)
    assert abs(stats["cell_area_um2"] - total) > 1e-3


def test_area_sums_every_instance(tmp_path):
    """cell_area_um2 is the Liberty area of every instance: a netlist's sum recomputed from its instances."""
    stats = S.synthesize("mul6", S.RTL_DIR / "mul6.v", "swarl", "arith", tmp_path / "mul6.v")
    areas = S.liberty_areas(S.library("swarl").liberty)
    text = (tmp_path / "mul6.v").read_text()
    total = sum(areas[t] for t, _, _ in instances(modules(text)["mul6"]))
    assert stats["cell_area_um2"] == pytest.approx(total, abs=1e-3)


# ---------------------------------------------------------------- the back end: ties and buffers
WIRES = """// constant and pass-through outputs, and one gate
module wires (a, b, c, y, k, q);
  input a, b;
  input [1:0] c;
  output y;
  output [2:0] k;
  output [3:0] q;
  assign y = a;
  assign k = 3'b101;
  assign q = {c[0], b & a, a, 1'b0};
endmodule
"""


@pytest.mark.parametrize("lib", S.LIBS)
def test_constants_get_tie_cells_and_pass_throughs_buffers(lib, tmp_path):
    rtl = tmp_path / "wires.v"
    rtl.write_text(WIRES)
    library = S.library(lib)
    stats = S.synthesize("wires", rtl, lib, "plain", tmp_path / "net.v")
    text = (tmp_path / "net.v").read_text()
    assert S.assigns(text, "wires") == [] and not S.netlist_problems(text, "wires", liberty_cells(lib), library.prefix)
    ones, zeros, passes = 2, 2, 3  # k[0], k[2]; k[1], q[0]; y, q[1], q[3]
    assert stats["cells"].get(library.tiehi[0]) == ones and stats["cells"].get(library.tielo[0]) == zeros
    assert stats["cells"].get(library.buf[0]) == passes, stats["cells"]
    p = equiv_cli("wires", tmp_path / "net.v", lib, tmp_path / "sim", rtl)
    assert p.returncode == 0, p.stdout + p.stderr


# ---------------------------------------------------------------- one step past
@pytest.mark.parametrize("top", ADDER_DESIGNS)
def test_equiv_fails_on_full_adder_outputs_exchanged(top, tmp_path):
    net = tmp_path / "net.v"
    S.synthesize(top, S.RTL_DIR / f"{top}.v", "swarl", "arith", net)
    bad = tmp_path / "swapped.v"
    bad.write_text(outputs_exchanged(net.read_text(), "swarl_mfa_x1", "S", "CO"))
    assert not S.netlist_problems(bad.read_text(), top, liberty_cells("swarl"))
    p = equiv_cli(top, bad, "swarl", tmp_path / "sim")
    assert p.returncode == 1 and "MISMATCH" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("lib", S.LIBS)
@pytest.mark.parametrize("top", ["addsub12", "alu8"])
def test_equiv_fails_on_one_gate_complemented(top, lib, tmp_path):
    net = tmp_path / "net.v"
    S.synthesize(top, S.RTL_DIR / f"{top}.v", lib, "plain", net)
    text, old, new = complemented(net.read_text(), lib)
    bad = tmp_path / "complemented.v"
    bad.write_text(text)
    assert S.cell_counts(text, top).get(old, 0) == S.cell_counts(net.read_text(), top)[old] - 1
    p = equiv_cli(top, bad, lib, tmp_path / "sim")
    assert p.returncode == 1, f"{old} -> {new} went unseen: " + p.stdout + p.stderr


@pytest.mark.parametrize("lib, foreign", [("swarl", "sg13g2_xor2_1"), ("kit", "swarl_xor2_x1")])
def test_library_check_fails_on_one_cell_of_the_other_library(lib, foreign, tmp_path):
    net = tmp_path / "net.v"
    S.synthesize("addsub12", S.RTL_DIR / "addsub12.v", lib, "plain", net)
    text = net.read_text()
    cells, prefix = liberty_cells(lib), S.library(lib).prefix
    own = next(t for t in S.cell_counts(text, "addsub12") if t.endswith(("xor2_x1", "xor2_1")))
    s, e = instance_span(text, own)
    swapped = text[:s] + text[s:e].replace(own, foreign, 1) + text[e:]
    bad = S.netlist_problems(swapped, "addsub12", cells, prefix)
    assert len(bad) == 1 and foreign in bad[0], bad


def test_assign_left_is_seen(tmp_path):
    net = tmp_path / "net.v"
    S.synthesize("cmp16", S.RTL_DIR / "cmp16.v", "swarl", "plain", net)
    text = net.read_text().replace("endmodule", "  assign eq = lt;\nendmodule")
    assert S.assigns(text, "cmp16") == ["assign eq = lt"]


# ---------------------------------------------------------------- bad input: exit 2, one line
@pytest.mark.parametrize("case", ["no-rtl", "nokit", "script", "corner", "yosys"])
def test_synth_refuses_bad_input_in_one_line(case, tmp_path):
    rtl = S.RTL_DIR / "mul6.v"
    lib, script, extra, top = "swarl", "plain", [], "mul6"
    if case == "no-rtl":
        rtl = tmp_path / "absent.v"
    elif case == "nokit":
        lib = "nokit"
    elif case == "script":
        script = "fast"
    elif case == "corner":
        extra = ["--corner", "hot"]
    else:
        rtl = tmp_path / "broken.v"
        rtl.write_text("module broken (a, y);\n  input a;\n  output y;\n  assign y = a +;\nendmodule\n")
        top = "broken"
    p = synth_cli(top, lib, script, tmp_path / "out.v", rtl, *extra)
    ok, why = one_line_error(p)
    assert ok, why
    expect = {"no-rtl": "no RTL file", "nokit": "unknown library 'nokit'", "script": "unknown script 'fast'",
              "corner": "unknown corner 'hot'", "yosys": "ERROR"}[case]
    assert expect in p.stderr, p.stderr
    assert not (tmp_path / "out.v").exists()


def test_equiv_cannot_run_without_the_netlists_models(tmp_path):
    net = tmp_path / "net.v"
    S.synthesize("mul6", S.RTL_DIR / "mul6.v", "swarl", "plain", net)
    p = run(sys.executable, EQUIV, S.RTL_DIR / "mul6.v", "mul6", net, *S.library("kit").models, "--work", tmp_path)
    ok, why = one_line_error(p)
    assert ok and "Unknown module type: swarl_" in p.stderr, why


# A comparator whose eq is wrong only when a == b and a's low nibble is 5: random 32-bit vectors never
# make a == b, so only the near-equal vectors (equiv.vectors with the ports) can show it.
CMP_FAULT = """module cmp16 (a, b, lt, eq);
  input [15:0] a, b;
  output lt, eq;
  assign lt = a < b;
  assign eq = (a == b) && (a[3:0] != 4'h5);
endmodule
"""


def test_near_equal_vectors_find_an_equal_only_fault(tmp_path):
    import equiv as E
    ins = [("a", 16), ("b", 16)]
    hit = lambda v: (v & 0xFFFF) == (v >> 16) and (v & 0xF) == 5
    assert not any(hit(v) for v in E.vectors(32, seed=15)), "random vectors alone would find it"
    assert any(hit(v) for v in E.vectors(32, seed=15, ins=ins))
    bad = tmp_path / "cmp16_fault.v"
    bad.write_text(CMP_FAULT)
    why = E.equivalence(ROOT / "block/rtl/cmp16.v", "cmp16", bad, [], tmp_path / "sim")
    assert "vectors differ" in why, why
    good = tmp_path / "cmp16_good.v"
    good.write_text(CMP_FAULT.replace(" && (a[3:0] != 4'h5)", ""))
    assert E.equivalence(ROOT / "block/rtl/cmp16.v", "cmp16", good, [], tmp_path / "sim2") == ""
