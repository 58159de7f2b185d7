"""Issue 14: a standard flow on the library. Yosys's plain script, nothing custom,

    read_verilog FILE; synth -top T; abc -liberty lib/swarl_typ.lib; opt_clean; write_verilog -noexpr -noattr OUT

maps each small RTL module of tests/cases/synth/*.v onto Swarl cells only (every instance of OUT a cell of
lib/swarl_typ.lib named swarl_*: no Yosys gate $_*_, no other name, no logic left in an assign or an
always block), and Icarus finds the mapped netlist (with the models of lib/swarl.v) equal to the RTL on
every output: exhaustively where the inputs are at most 12 bits, else on 2000 random vectors of a fixed
seed plus all-0 and all-1. targets.toml's abc-maps row goes only through test_abc_maps_onto_swarl_and_equals_rtl.

The checker is tried on its own on a scratch Liberty written here (tmp_path): hand-made cells swarl_nand2_x1,
swarl_aoi21_x1 ... whose groups copy swarl_inv_x1's pins and tables under each input, with hand-written
models. It must pass there, and fail on a library without a two-input AND-class gate, on a netlist with a
foreign cell, and on a mapped netlist with one gate swapped.
"""
import os
import random
import re
import shutil
import tempfile
from pathlib import Path

import pytest
from conftest import ROOT, run

import libparse as L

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
    """Run the plain script; '' when Yosys exited 0 and wrote OUT, else why not (one line)."""
    # Yosys's abc is known to hang where TERM is unset and TMPDIR is long: a short TMPDIR of its own.
    tmp = tempfile.mkdtemp(prefix="abc", dir="/tmp")
    try:
        p = run(["yosys", "-q", "-p", SCRIPT.format(rtl=rtl, top=top, lib=lib, out=out)], cwd=tmp,
                env={**os.environ, "TMPDIR": tmp, "TERM": os.environ.get("TERM") or "xterm"})
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    if p.returncode != 0:
        lines = (p.stdout + p.stderr).splitlines()
        why = next((l.strip() for l in lines if re.search(r"Assertion|ERROR", l)), lines[-1] if lines else "")
        return f"yosys exit {p.returncode}: {why[:200]}"
    if not Path(out).exists():
        return "yosys exit 0 but wrote no netlist"
    return ""


def liberty_cells(lib):
    return set(L.cells(L.parse(Path(lib).read_text())))


VTOKEN = re.compile(r"\s*(?:(/\*.*?\*/|//[^\n]*)|(\\\S+)|([A-Za-z_][\w$]*)|(\d*'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+)"
                    r"|(\d+)|(\S))", re.S)
DECL = {"input", "output", "inout", "wire"}
BEHAVIOUR = {"reg", "always", "always_ff", "always_comb", "initial", "function", "task", "generate",
             "parameter", "localparam", "defparam", "integer", "specify"}
LOGIC_OPS = set("~&|^?+-!<>*/%")


def vtokens(text):
    """Tokens of a Verilog netlist: identifiers (escaped ones without their backslash), constants, numbers and
    single punctuation; comments dropped."""
    out, pos = [], 0
    while pos < len(text):
        m = VTOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            continue
        out.append(m.group(2)[1:] if m.group(2) else m.group(0).strip())
    return out


def modules(text):
    """{name: [statement tokens]} of a netlist written by Yosys; a statement ends at ';' or `endmodule`."""
    mods, name, stmt = {}, None, []
    for t in vtokens(text):
        if t == "endmodule":
            if stmt:
                mods.setdefault(name, []).append(stmt)
            name, stmt = None, []
        elif t == ";":
            if name is None and stmt[:1] == ["module"]:
                name = stmt[1]
                mods[name] = []
            elif stmt:
                mods.setdefault(name, []).append(stmt)
            stmt = []
        else:
            stmt.append(t)
    if stmt:
        mods.setdefault(name, []).append(stmt)
    return mods


def instances(stmts):
    """[(cell type, instance name, statement index)] of a module's cell instances: every statement that is
    neither a declaration, an assign nor behavioural code. A statement not of the shape
    TYPE [#(...)] NAME ( ... ) gets the name None."""
    out = []
    for k, s in enumerate(stmts):
        if s[0] in DECL | BEHAVIOUR | {"assign"}:
            continue
        j = 1
        if s[1:2] == ["#"]:  # a parameter list: skip its parentheses
            depth, j = 0, 2
            while j < len(s):
                depth += {"(": 1, ")": -1}.get(s[j], 0)
                j += 1
                if depth == 0:
                    break
        ok = j + 1 < len(s) and re.fullmatch(r"[^()\[\].,;]+", s[j]) and s[j + 1] == "(" and s[-1] == ")"
        out.append((s[0], s[j] if ok else None, k))
    return out


def netlist_problems(text, top, cells):
    """What makes a mapped netlist not 'Swarl cells only': [] when every instance is a cell of the Liberty
    (cells) named swarl_*, there is at least one, and nothing is left as logic outside cells."""
    mods = modules(text)
    if list(mods) != [top]:
        return [f"netlist holds modules {sorted(map(str, mods))}, not just {top}"]
    stmts = mods[top]
    bad = []
    for s in stmts:
        if s[0] in BEHAVIOUR:
            bad.append(f"behavioural code left: {' '.join(s[:6])} ...")
        elif s[0] == "assign" and LOGIC_OPS & set(s):
            bad.append(f"logic left in an assign: {' '.join(s)}")
    inst = instances(stmts)
    for typ, name, k in inst:
        if name is None:
            bad.append(f"cannot read as a cell instance: {' '.join(stmts[k][:6])} ...")
        elif typ not in cells:
            bad.append(f"{name}: cell {typ} is not in the Liberty")
        elif not typ.startswith("swarl_"):
            bad.append(f"{name}: cell {typ} is not a Swarl cell")
    if not inst:
        bad.append("no cell instance at all")
    return bad


def ports(text, top):
    """[(direction, name, width)] of the mapped module, in declaration order."""
    out = []
    for s in modules(text).get(top, []):
        if s[0] in ("input", "output", "inout"):
            w = 1
            if s[1] == "[":
                w = abs(int(s[2]) - int(s[4])) + 1
            out.append((s[0], s[-1], w))
    return out


def vectors(nbits, seed=SEED):
    """Every input vector where nbits <= 12, else all-0, all-1 and 2000 random ones of a fixed seed."""
    if nbits <= EXHAUSTIVE_BITS:
        return list(range(1 << nbits))
    rnd = random.Random(seed)
    return [0, (1 << nbits) - 1] + [rnd.getrandbits(nbits) for _ in range(RANDOM_VECTORS)]


def equivalence(rtl, top, netlist, models, work):
    """'' when Icarus finds the mapped netlist equal to the RTL on every output of every vector, else why not."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    pp = ports(text, top)
    ins = [(n, w) for d, n, w in pp if d == "input"]
    outs = [(n, w) for d, n, w in pp if d == "output"]
    if not ins or not outs:
        return f"no inputs or outputs read from the netlist ({pp})"
    mapped = work / "mapped.v"
    renamed, n = re.subn(rf"^(\s*module\s+)\\?{re.escape(top)}(?=[\s(])", rf"\g<1>{top}__mapped", text, flags=re.M)
    if n != 1:
        return "cannot find the mapped module to rename"
    mapped.write_text(renamed)
    nbits = sum(w for _, w in ins)
    vec = vectors(nbits)
    (work / "vectors.hex").write_text("".join(f"{v:x}\n" for v in vec))
    lo, conn = 0, []
    for name, w in ins:
        conn.append(f".{name}(v[{lo + w - 1}:{lo}])")
        lo += w
    decl = "".join(f"  wire [{w - 1}:0] r_{n}, m_{n};\n" for n, w in outs)
    rc = ", ".join(conn + [f".{n}(r_{n})" for n, _ in outs])
    mc = ", ".join(conn + [f".{n}(m_{n})" for n, _ in outs])
    cmp = "".join(f'      if (r_{n} !== m_{n}) begin miss = 1; if (bad < 5) $display("MISMATCH vector %h: {n} '
                  f'rtl %b mapped %b", v, r_{n}, m_{n}); end\n' for n, _ in outs)
    tb = work / "tb.v"
    tb.write_text(f"""`timescale 1ns/1ps
module tb;
  reg [{nbits - 1}:0] v;
  reg [{nbits - 1}:0] mem [0:{len(vec) - 1}];
  integer i, bad, miss;
{decl}  {top} rtl ({rc});
  {top}__mapped net ({mc});
  initial begin
    $readmemh("{work / 'vectors.hex'}", mem);
    bad = 0;
    for (i = 0; i < {len(vec)}; i = i + 1) begin
      v = mem[i];
      #1;
      miss = 0;
{cmp}      bad = bad + miss;
    end
    $display("CHECKED %0d vectors, %0d mismatching", i, bad);
    $finish;
  end
endmodule
""")
    p = run(["iverilog", "-o", work / "sim", tb, rtl, mapped, *models])
    if p.returncode != 0:
        return f"iverilog: {(p.stdout + p.stderr).strip()[:300]}"
    p = run(["vvp", "-n", work / "sim"], cwd=work)
    m = re.search(r"CHECKED (\d+) vectors, (\d+) mismatching", p.stdout)
    if p.returncode != 0 or not m:
        return f"vvp exit {p.returncode}: {(p.stdout + p.stderr).strip()[:300]}"
    if int(m.group(1)) != len(vec):
        return f"simulated {m.group(1)} of {len(vec)} vectors"
    if m.group(2) != "0":
        first = [l for l in p.stdout.splitlines() if l.startswith("MISMATCH")][:3]
        return f"{m.group(2)} of {len(vec)} vectors differ: " + "; ".join(first)
    return ""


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
# inverters. Functions are the issue's; the tables are swarl_inv_x1's, copied under each input.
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
