"""Issue 14: a standard flow on the library. Yosys's plain script, nothing custom,

    read_verilog FILE; synth -top T; abc -liberty lib/swarl_typ.lib; opt_clean; write_verilog -noexpr -noattr OUT

maps each small RTL module of tests/cases/synth/*.v onto Swarl cells only (every instance of OUT a cell of
lib/swarl_typ.lib named swarl_*: no Yosys gate $_*_, no other name, no logic left in an assign or an
always block), and Icarus finds the mapped netlist (with the models of lib/swarl.v) equal to the RTL on
every output: exhaustively where the inputs are at most 12 bits, else on 2000 random vectors of a fixed
seed plus all-0 and all-1 (block/equiv.py with these figures; its netlist reader and block/synth.py's
netlist_problems serve here too). targets.toml's abc-maps row goes only through
test_abc_maps_onto_swarl_and_equals_rtl.

The checker is tried on its own on a scratch Liberty written here (tmp_path): hand-made cells swarl_nand2_x1,
swarl_aoi21_x1 ... whose groups copy swarl_inv_x1's pins and tables under each input, with hand-written
models. It must pass there, and fail on a library without a two-input AND-class gate, on a netlist with a
foreign cell, and on a mapped netlist with one gate swapped.
"""
import re
import sys
from pathlib import Path

import pytest
from conftest import ROOT

import libparse as L

sys.path.insert(0, str(ROOT / "block"))
import equiv  # noqa: E402  (block/equiv.py: the Icarus check and the netlist reader)
from equiv import instances, modules  # noqa: E402
from synth import netlist_problems, yosys, yosys_failure  # noqa: E402  (block/synth.py)

CASES_DIR = ROOT / "tests" / "cases" / "synth"
CASES = sorted(p.stem for p in CASES_DIR.glob("*.v"))
LIB = ROOT / "lib" / "swarl_typ.lib"
MODELS = ROOT / "lib" / "swarl.v"
SCRIPT = ("read_verilog {rtl}; synth -top {top}; abc -liberty {lib}; opt_clean; "
          "write_verilog -noexpr -noattr {out}")
SEED = 14
RANDOM_VECTORS = 2000
EXHAUSTIVE_BITS = 12


# ---------------------------------------------------------------- the flow and its checks
def synth(rtl, top, lib, out):
    """Run the plain script; '' when Yosys exited 0 and wrote OUT, else why not (one line). Yosys runs as
    block/synth.py runs it (a short TMPDIR of its own and TERM set: its abc is known to hang without)."""
    rc, output, _ = yosys([SCRIPT.format(rtl=rtl, top=top, lib=lib, out=out)])
    if rc != 0:
        return yosys_failure(rc, output)
    if not Path(out).exists():
        return "yosys exit 0 but wrote no netlist"
    return ""


def liberty_cells(lib):
    return set(L.cells(L.parse(Path(lib).read_text())))


def equivalence(rtl, top, netlist, models, work):
    """'' when Icarus finds the mapped netlist equal to the RTL on every output of every vector, else why not:
    block/equiv.py with this test's figures (exhaustive up to 12 input bits, else 2000 random vectors of seed
    14 plus all-0 and all-1)."""
    return equiv.equivalence(rtl, top, netlist, models, work, seed=SEED, n=RANDOM_VECTORS,
                             exhaustive_bits=EXHAUSTIVE_BITS)


def check(top, lib, models, work, rtl=None):
    """The whole check of one module: [] when the plain script maps it onto Swarl cells only and Icarus finds
    the netlist equal to the RTL; else the problems. The netlist is left in work/<top>.mapped.v."""
    rtl = rtl or CASES_DIR / f"{top}.v"
    net = Path(work) / f"{top}.mapped.v"
    why = synth(rtl, top, lib, net)
    if why:
        return [why]
    bad = netlist_problems(net.read_text(), top, liberty_cells(lib))
    if bad:
        return bad
    why = equivalence(rtl, top, net, models, Path(work) / f"sim_{top}")
    return [why] if why else []


# ---------------------------------------------------------------- the row: the committed Liberty
def test_cases_exist():
    assert {"add4", "mux_and", "parity8"} <= set(CASES), CASES


@pytest.mark.parametrize("top", CASES)
def test_abc_maps_onto_swarl_and_equals_rtl(top, tmp_path):
    bad = check(top, LIB, [MODELS], tmp_path)
    assert not bad, f"{top}: " + "; ".join(bad)


# ---------------------------------------------------------------- the checker on a scratch Liberty
# Cells of the scratch library: name, inputs, Liberty function, Verilog expression of the model, area in
# inverters. Functions are those of tests/cases/synth; the tables are swarl_inv_x1's, copied under each input.
FAKE = [
    ("swarl_inv_x1", ["A"], "!A", "~A", 1),
    ("swarl_buf_x1", ["A"], "A", "A", 2),
    ("swarl_nand2_x1", ["A", "B"], "!(A&B)", "~(A&B)", 2),
    ("swarl_nor2_x1", ["A", "B"], "!(A|B)", "~(A|B)", 2),
    ("swarl_and2_x1", ["A", "B"], "(A&B)", "A&B", 3),
    ("swarl_or2_x1", ["A", "B"], "(A|B)", "A|B", 3),
    ("swarl_xor2_x1", ["A", "B"], "(A^B)", "A^B", 4),
    ("swarl_xnor2_x1", ["A", "B"], "!(A^B)", "~(A^B)", 4),
    ("swarl_aoi21_x1", ["A1", "A2", "B"], "!((A1&A2)|B)", "~((A1&A2)|B)", 3),
    ("swarl_oai21_x1", ["A1", "A2", "B"], "!((A1|A2)&B)", "~((A1|A2)&B)", 3),
    ("swarl_mux2_x1", ["A0", "A1", "S"], "((A0&!S)|(A1&S))", "S?A1:A0", 4),
]
COMPLEMENT = {"swarl_inv_x1": "swarl_buf_x1", "swarl_nand2_x1": "swarl_and2_x1", "swarl_nor2_x1": "swarl_or2_x1",
              "swarl_xor2_x1": "swarl_xnor2_x1"}
COMPLEMENT.update({v: k for k, v in COMPLEMENT.items()})
NO_AND_CLASS = {"swarl_inv_x1", "swarl_buf_x1", "swarl_xor2_x1", "swarl_xnor2_x1"}  # affine only: no AND


def braced(text, start):
    """text[start:end] of the group whose '{' is the first after start, through its matching '}'."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return text[start:j + 1]
    raise ValueError("unbalanced group")


def scratch_liberty(path, names=None):
    """A Liberty of the FAKE cells (those in names, default all) with lib/swarl_typ.lib's header and
    swarl_inv_x1's input pin and timing tables under every input; and their models beside it (.v)."""
    src = LIB.read_text()
    head = src[:src.index("  cell (")]
    inv = braced(src, src.index("  cell (swarl_inv_x1)"))
    pin_a = braced(inv, inv.index("    pin (A)"))
    pin_y = braced(inv, inv.index("    pin (Y)"))
    maxcap = re.search(r"max_capacitance : [^;]+;", pin_y).group(0)
    timing = braced(pin_y, pin_y.index("      timing ()"))
    tables = re.sub(r"^\s*(related_pin|timing_sense) : [^;]+;\n", "", timing[timing.index("{") + 1:timing.rindex("}")],
                    flags=re.M)
    area = float(re.search(r"area : ([\d.]+);", inv).group(1))
    cells, models = [], []
    for name, ins, fn, expr, k in FAKE:
        if names is not None and name not in names:
            continue
        body = [f"  cell ({name}) {{", f"    area : {area * k:.4f};"]
        body += [pin_a.replace("pin (A)", f"pin ({p})") for p in ins]
        body += ["    pin (Y) {", "      direction : output;", f'      function : "{fn}";', f"      {maxcap}"]
        for p in ins:
            body += ["      timing () {", f'        related_pin : "{p}";', tables.rstrip(), "      }"]
        body += ["    }", "  }"]
        cells.append("\n".join(body))
        models.append(f"module {name} ({', '.join(ins)}, Y);\n  input {', '.join(ins)};\n  output Y;\n"
                      f"  assign Y = {expr};\nendmodule\n")
    Path(path).write_text(head + "\n".join(cells) + "\n}\n")
    v = Path(path).with_suffix(".v")
    v.write_text("// hand-written models of the scratch cells\n" + "".join(models))
    return Path(path), v


@pytest.fixture
def scratch(tmp_path):
    return scratch_liberty(tmp_path / "scratch.lib")


@pytest.mark.parametrize("top", CASES)
def test_checker_passes_on_scratch_library(top, scratch, tmp_path):
    """At the limit: 0 foreign cells, at least one Swarl cell, 0 mismatching vectors."""
    lib, models = scratch
    bad = check(top, lib, [models], tmp_path)
    assert not bad, f"{top} on the scratch Liberty: " + "; ".join(bad)
    text = (tmp_path / f"{top}.mapped.v").read_text()
    assert {t for t, _, _ in instances(modules(text)[top])} <= {n for n, *_ in FAKE}


def test_checker_fails_without_and_class_gates(tmp_path):
    """A Liberty copy without NAND2/NOR2/AND2/OR2/AOI/OAI/MUX (inverter, buffer, XOR and XNOR only, as today's
    lib/swarl_typ.lib offers no two-input AND-class gate): no mapping is possible and the check fails."""
    lib, models = scratch_liberty(tmp_path / "affine.lib", NO_AND_CLASS)
    bad = check("add4", lib, [models], tmp_path)
    assert bad, "the check passed on a library that cannot express AND"


def one_instance_replaced(text, top, new_type, pick=0):
    """The netlist text with the pick-th cell instance's type replaced by new_type (written escaped when
    it is not a plain identifier)."""
    stmts = modules(text)[top]
    typ, name, _ = instances(stmts)[pick]
    word = new_type if re.fullmatch(r"[A-Za-z_]\w*", new_type) else f"\\{new_type} "
    pat = re.compile(rf"^(\s*)\\?{re.escape(typ)}(?=\s)", re.M)
    starts = [m for m in pat.finditer(text) if re.match(rf"\s+\\?{re.escape(name)}[\s(]", text[m.end():])]
    assert len(starts) == 1, (typ, name)
    m = starts[0]
    return text[:m.start()] + m.group(1) + word + text[m.end():]


@pytest.mark.parametrize("foreign", ["sg13g2_nand2_1", "$_NAND_", "swarl_nand3_x1", "kit_nand2"])
def test_checker_fails_on_one_foreign_cell(foreign, scratch, tmp_path):
    """One step past the limit: a scratch-mapped netlist (0 foreign cells: passes) with one instance replaced
    by a kit cell, a Yosys gate, a swarl_ name absent from the Liberty, or a Liberty cell not named swarl_."""
    lib, models = scratch
    assert not check("mux_and", lib, [models], tmp_path)
    text = (tmp_path / "mux_and.mapped.v").read_text()
    cells = liberty_cells(lib) | {"kit_nand2"}
    assert not netlist_problems(text, "mux_and", cells)
    bad = netlist_problems(one_instance_replaced(text, "mux_and", foreign), "mux_and", cells)
    assert len(bad) == 1 and foreign in bad[0], bad


@pytest.mark.parametrize("snippet", ["  assign y = a & b;\n", "  always @* z = a;\n", "  reg q;\n"],
                         ids=["assign-logic", "always", "reg"])
def test_checker_fails_on_logic_outside_cells(snippet, scratch, tmp_path):
    lib, models = scratch
    assert not check("mux_and", lib, [models], tmp_path)
    text = (tmp_path / "mux_and.mapped.v").read_text()
    bad = netlist_problems(text.replace("endmodule", snippet + "endmodule"), "mux_and", liberty_cells(lib))
    assert len(bad) == 1, bad


def test_checker_fails_on_a_netlist_without_cells(tmp_path):
    text = "module buf1(a, y);\n  input a;\n  wire a;\n  output y;\n  wire y;\n  assign y = a;\nendmodule\n"
    assert netlist_problems(text, "buf1", {"swarl_inv_x1"}) == ["no cell instance at all"]


def output_driver(text, top):
    """Index (among instances) of a cell that drives an output port, preferring one with a complement."""
    stmts = modules(text)[top]
    outs = {s[-1] for s in stmts if s[0] == "output"}
    alias = {}
    for s in stmts:
        if s[0] == "assign":
            alias[s[s.index("=") + 1]] = s[1]
    found = []
    for k, (typ, name, i) in enumerate(instances(stmts)):
        s = stmts[i]
        y = s[s.index("Y") + 2] if "Y" in s else None
        if y in outs or alias.get(y) in outs:
            found.append((typ not in COMPLEMENT, k, typ))
    return min(found) if found else None


@pytest.mark.parametrize("top", CASES)
def test_checker_fails_on_one_gate_swapped(top, scratch, tmp_path):
    """A scratch-mapped netlist with one gate that drives an output replaced by its complement (NAND2 by AND2
    ...; where the output's gate has none, by another cell with the same pins): the equivalence fails."""
    lib, models = scratch
    assert not check(top, lib, [models], tmp_path)
    net = tmp_path / f"{top}.mapped.v"
    text = net.read_text()
    got = output_driver(text, top)
    assert got, f"{top}: no cell drives an output"
    _, k, typ = got
    pins = {n: ins for n, ins, *_ in FAKE}
    new = COMPLEMENT.get(typ) or next(n for n, ins in pins.items() if ins == pins[typ] and n != typ)
    swapped = tmp_path / "swapped.v"
    swapped.write_text(one_instance_replaced(text, top, new, k))
    assert not netlist_problems(swapped.read_text(), top, liberty_cells(lib))
    why = equivalence(CASES_DIR / f"{top}.v", top, swapped, [models], tmp_path / "sim_swapped")
    assert "vectors differ" in why, f"{top}: {typ} -> {new} went unseen ({why!r})"
