#!/usr/bin/env python3
"""equiv.py RTL.v TOP NETLIST.v MODELS.v... --work DIR [--seed 15] [--vectors 2000] [--exhaustive-bits 16]

Icarus Verilog finds a mapped netlist equal to its RTL, or not: both modules are driven by the same
input vectors and every output is compared bit for bit (`!==`, so an x or z in the netlist counts as a
difference). The vectors are every input combination where the inputs total at most EXHAUSTIVE bits,
else all-0, all-1 and VECTORS random ones drawn from a fixed seed (Python's random.Random(SEED)), so a
run repeats, and as many near-equal ones where two buses of one width agree above a random bit
(vectors()). The ports are read from the netlist (its input and output declarations); the netlist's
module is renamed TOP__mapped so that both can be elaborated side by side. MODELS are the cells'
Verilog models (lib/swarl.v, or the kit's sg13g2_stdcell.v). Only the testbench is elaborated as a root
(`-s`), so the models' cells that the netlist does not use are not built. The kit's models instantiate
the kit's UDPs (ihp_mux2 ...; sg13g2_udp.v beside them): when sg13g2_stdcell.v is one of MODELS, that
file is read too. Icarus reads the kit's specify blocks with a "sorry: ifnone with an edge-sensitive
path" note per arc; -gno-specify leaves the timing out (the check is functional).

Exit 0: equal on every vector; 1: some vector differs (the first few printed); 2: cannot run (one line:
no such file, no ports read, Icarus failed ...). Work files (testbench, vectors, simulation) go in DIR.

tests/test_synth.py and tests/test_rtl_synth.py import it (equivalence(), compare(), the netlist
reader vtokens/modules/instances/ports); block/run.py runs it on each RTL block's netlist.
"""
import argparse
import random
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

SEED = 15
VECTORS = 2000
EXHAUSTIVE_BITS = 16
KIT_MODELS = "sg13g2_stdcell.v"   # the kit's cell models: they need their UDPs,
KIT_UDPS = "sg13g2_udp.v"         # which lie beside them
SHOWN = 5                          # mismatching vectors printed


class EquivError(Exception):
    """The check cannot run (one line)."""


# ---------------------------------------------------------------- reading a mapped netlist
VTOKEN = re.compile(r"\s*(?:(/\*.*?\*/|//[^\n]*)|(\\\S+)|([A-Za-z_][\w$]*)|(\d*'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+)"
                    r"|(\d+)|(\S))", re.S)
DECL = {"input", "output", "inout", "wire"}
BEHAVIOUR = {"reg", "always", "always_ff", "always_comb", "initial", "function", "task", "generate",
             "parameter", "localparam", "defparam", "integer", "specify"}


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


def ports(text, top):
    """[(direction, name, width)] of the module top, in declaration order."""
    out = []
    for s in modules(text).get(top, []):
        if s[0] in ("input", "output", "inout"):
            w, names = 1, s[1:]
            if names[:1] in (["wire"], ["reg"]):
                names = names[1:]
            if names[:1] == ["["]:
                w = abs(int(names[1]) - int(names[3])) + 1
                names = names[5:]
            # "input [15:0] a, b;" declares both
            out += [(s[0], n, w) for n in names if n != ","]
    return out


# ---------------------------------------------------------------- the check
def vectors(nbits, seed=SEED, n=VECTORS, exhaustive_bits=EXHAUSTIVE_BITS, ins=None):
    """Every input vector where nbits <= exhaustive_bits, else all-0, all-1 and n random ones of a fixed seed;
    and, where the inputs (ins: [(name, width)], packed from bit 0 in that order) hold two or more buses of
    one width of 2 bits or more, n near-equal ones: those buses agree above a random bit and differ only
    below it (random vectors almost never make two 16-bit operands equal, so a comparator's equal and
    near-equal cases would go untried)."""
    if nbits <= exhaustive_bits:
        return list(range(1 << nbits))
    rnd = random.Random(seed)
    out = [0, (1 << nbits) - 1] + [rnd.getrandbits(nbits) for _ in range(n)]
    lo, at = 0, {}
    for _name, w in ins or []:
        at.setdefault(w, []).append(lo)
        lo += w
    groups = [(w, offs) for w, offs in sorted(at.items()) if w >= 2 and len(offs) >= 2]
    for _ in range(n if groups else 0):
        v = rnd.getrandbits(nbits)
        for w, offs in groups:
            base, k = rnd.getrandbits(w), rnd.randrange(w + 1)  # k = w: all bits free; k = 0: all equal
            for o in offs:
                mine = (base & ~((1 << k) - 1)) | (rnd.getrandbits(k) if k else 0)
                v = (v & ~(((1 << w) - 1) << o)) | (mine << o)
        out.append(v)
    return out


def model_files(models):
    """The Verilog files Icarus reads for the cells: MODELS, and the kit's UDPs beside its models."""
    out = []
    for m in map(Path, models):
        if not m.is_file():
            raise EquivError(f"no models file {m}")
        out.append(m)
        udp = m.parent / KIT_UDPS
        if m.name == KIT_MODELS and udp not in out:
            if not udp.is_file():
                raise EquivError(f"the kit's models {m} need their UDPs {udp}, which are not there")
            out.append(udp)
    return out


@dataclass
class Result:
    checked: int                   # vectors simulated
    differing: int                 # vectors on which some output differs
    exhaustive: bool               # every input combination
    mismatches: list = field(default_factory=list)   # the first few MISMATCH lines

    @property
    def equal(self):
        return self.differing == 0

    def why(self):
        """'' when equal, else one line: how many vectors differ and the first of them."""
        if self.equal:
            return ""
        return f"{self.differing} of {self.checked} vectors differ: " + "; ".join(self.mismatches[:3])


def testbench(top, ins, outs, nvec, hexfile):
    nbits = sum(w for _, w in ins)
    lo, conn = 0, []
    for name, w in ins:
        conn.append(f".{name}(v[{lo + w - 1}:{lo}])")
        lo += w
    decl = "".join(f"  wire [{w - 1}:0] r_{n}, m_{n};\n" for n, w in outs)
    rc = ", ".join(conn + [f".{n}(r_{n})" for n, _ in outs])
    mc = ", ".join(conn + [f".{n}(m_{n})" for n, _ in outs])
    cmp = "".join(f'      if (r_{n} !== m_{n}) begin miss = 1; if (bad < {SHOWN}) $display("MISMATCH vector %h: {n} '
                  f'rtl %b mapped %b", v, r_{n}, m_{n}); end\n' for n, _ in outs)
    return f"""`timescale 1ns/1ps
module tb;
  reg [{nbits - 1}:0] v;
  reg [{nbits - 1}:0] mem [0:{nvec - 1}];
  integer i, bad, miss;
{decl}  {top} rtl ({rc});
  {top}__mapped net ({mc});
  initial begin
    $readmemh("{hexfile}", mem);
    bad = 0;
    for (i = 0; i < {nvec}; i = i + 1) begin
      v = mem[i];
      #1;
      miss = 0;
{cmp}      bad = bad + miss;
    end
    $display("CHECKED %0d vectors, %0d mismatching", i, bad);
    $finish;
  end
endmodule
"""


def compare(rtl, top, netlist, models, work, seed=SEED, n=VECTORS, exhaustive_bits=EXHAUSTIVE_BITS):
    """Simulate RTL and netlist side by side (module top in both) on the vectors; a Result, or EquivError
    when the check cannot run."""
    rtl, netlist, work = Path(rtl), Path(netlist), Path(work).resolve()
    for f, what in ((rtl, "RTL"), (netlist, "netlist")):
        if not f.is_file():
            raise EquivError(f"no {what} file {f}")
    files = model_files(models)
    work.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    pp = ports(text, top)
    ins = [(name, w) for d, name, w in pp if d == "input"]
    outs = [(name, w) for d, name, w in pp if d == "output"]
    if not ins or not outs:
        raise EquivError(f"no inputs or outputs of module {top} read from {netlist} ({pp})")
    renamed, k = re.subn(rf"^(\s*module\s+)\\?{re.escape(top)}(?=[\s(])", rf"\g<1>{top}__mapped", text, flags=re.M)
    if k != 1:
        raise EquivError(f"cannot find module {top} in {netlist} to rename")
    mapped = work / "mapped.v"
    mapped.write_text(renamed)
    vec = vectors(sum(w for _, w in ins), seed, n, exhaustive_bits, ins)
    hexfile = work / "vectors.hex"
    hexfile.write_text("".join(f"{v:x}\n" for v in vec))
    tb = work / "tb.v"
    tb.write_text(testbench(top, ins, outs, len(vec), hexfile.resolve()))
    sim = work / "sim"
    p = subprocess.run(["iverilog", "-gno-specify", "-s", "tb", "-o", str(sim), str(tb), str(rtl), str(mapped),
                        *map(str, files)], capture_output=True, text=True)
    if p.returncode != 0:
        errs = [ln for ln in (p.stdout + p.stderr).splitlines() if "error" in ln.lower()]
        raise EquivError(f"iverilog exit {p.returncode}: {(errs or [(p.stdout + p.stderr).strip()])[0][:300]}")
    p = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, cwd=work)
    m = re.search(r"CHECKED (\d+) vectors, (\d+) mismatching", p.stdout)
    if p.returncode != 0 or not m:
        raise EquivError(f"vvp exit {p.returncode}: {(p.stdout + p.stderr).strip()[:300]}")
    if int(m.group(1)) != len(vec):
        raise EquivError(f"simulated {m.group(1)} of {len(vec)} vectors")
    return Result(int(m.group(1)), int(m.group(2)), len(vec) == 1 << sum(w for _, w in ins),
                  [ln for ln in p.stdout.splitlines() if ln.startswith("MISMATCH")])


def equivalence(rtl, top, netlist, models, work, seed=SEED, n=VECTORS, exhaustive_bits=EXHAUSTIVE_BITS):
    """'' when Icarus finds the netlist equal to the RTL on every output of every vector; else why not, one
    line ('K of N vectors differ: ...' when it ran, the reason it could not run otherwise)."""
    try:
        return compare(rtl, top, netlist, models, work, seed, n, exhaustive_bits).why()
    except EquivError as e:
        return str(e)


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, exit 2 (argparse's own prints the usage first)
        print(f"equiv.py: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    ap = _Parser(description="Icarus: is a mapped netlist equal to its RTL? (exit 0 equal, 1 differ, 2 cannot run)")
    ap.add_argument("rtl")
    ap.add_argument("top")
    ap.add_argument("netlist")
    ap.add_argument("models", nargs="+", help="the cells' Verilog models")
    ap.add_argument("--work", required=True, help="folder for the testbench, vectors and simulation")
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--vectors", type=int, default=VECTORS, help="random vectors when not exhaustive")
    ap.add_argument("--exhaustive-bits", type=int, default=EXHAUSTIVE_BITS,
                    help="every input combination when the inputs total at most this many bits")
    a = ap.parse_args(argv)
    if a.vectors < 0 or a.exhaustive_bits < 0:
        ap.error("--vectors and --exhaustive-bits must not be negative")
    try:
        r = compare(a.rtl, a.top, a.netlist, a.models, a.work, a.seed, a.vectors, a.exhaustive_bits)
    except EquivError as e:
        print(f"equiv.py: {e}", file=sys.stderr)
        return 2
    how = "every input combination" if r.exhaustive else f"all-0, all-1 and {r.checked - 2} random vectors " \
                                                          f"(seed {a.seed})"
    if r.equal:
        print(f"EQUAL {a.top}: {r.checked} vectors ({how}), every output")
        return 0
    for ln in r.mismatches:
        print(ln)
    print(f"DIFFER {a.top}: {r.differing} of {r.checked} vectors ({how})")
    return 1


if __name__ == "__main__":
    sys.exit(main())
