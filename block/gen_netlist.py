#!/usr/bin/env python3
"""gen_netlist.py OUT.v [BUILD] [--partial]: the block's structural netlist (module swarl_block), a small
adder-and-parity datapath, written from the library views.

Cells are chosen by role (recognised from the truth tables, see cells.py), never by name: each
role's cells are used in turn, so every cell of the library appears at least once; a role with no
cell is built from others (XOR3 from two XOR2, a full adder from XOR3 + MAJ, ...), and the
generator says so. Pin names come from the LEF. The function is fixed and is the one of
block/golden.v:

  {co, s}         = a + b + ci                        (8-bit ripple carry, full adders)
  {inc_co, inc}   = c[3:0] + 1                        (half adders, the 1 from a tie-high cell)
  par             = ^(a ^ b ^ c), parn = ~par         (XOR3 tree)
  m, mn           = maj(a, b, c)[3:0] and its inverse
  eqn             = ~(a[3:0] ^ b[3:0])                (XNOR2)
  bx, bxn         = (b ^ c)[7:4] and its inverse     (XOR/XNOR pairs)
  zero, one       = 0, 1                              (tie cells)
  nd, nr          = ~(a & c)[5:4], ~(a | c)[7:6]      (NAND2, NOR2)
  an, orr         = b[5] & c[4], b[6] | c[5]          (AND2, OR2)
  ao, oa          = ~((a[4] & b[7]) | c[6]), ~((a[5] | b[4]) & c[7])   (AOI21, OAI21)
  mx              = c[7:4] ? b[7:4] : a[7:4]          (MUX2, bit by bit)
  cs, cc, cco     = a 4:2 compressor of a[0], b[0], c[0], a[1] and ci (two full adders where the
                    library has no compressor cell)
A role that is not symmetric in its inputs (aoi21, oai21, mux2) is given its input nets by the role's
input names ({"a1": .., "a2": .., "b": ..}); cells.py found which pin of each cell plays which.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cells import ROLE_TABLES, ROOT, Library, default_views, liberty_dont_use, symmetric  # noqa: E402

N = 8


class Netlist:
    def __init__(self, lib):
        self.lib, self.insts, self.k, self.turn, self.notes = lib, [], 0, {}, []
        self.busy = set()

    def net(self, hint="n"):
        self.k += 1
        return f"{hint}_{self.k}"

    def cell(self, role):
        cells = self.lib.cells_of(role)
        if not cells:
            return None
        t = self.turn.get(role, 0)
        self.turn[role] = t + 1
        return cells[t % len(cells)]

    def place(self, c, ins, outs):
        """Instantiate cell c: ins {role input: net} (cells.ROLE_TABLES names them), or a list of
        nets in any order for a role symmetric in its inputs; outs {output role: net}. Each net goes
        to the pin that plays its role input in this cell (cells.Library.inputs)."""
        role, pins = self.lib.roles[c]
        names = ROLE_TABLES[role][0]
        if not isinstance(ins, dict):
            if not symmetric(role):
                raise SystemExit(f"gen_netlist: {role} is not symmetric: name its inputs {names}")
            ins = dict(zip(names, ins))
        if set(ins) != set(names):
            raise SystemExit(f"gen_netlist: {role} takes inputs {names}, given {sorted(ins)}")
        in_pins = self.lib.io[c][0]
        by_pin = {self.lib.inputs[c][r]: n for r, n in ins.items()}
        conn = [(p, by_pin[p]) for p in in_pins]
        conn += [(pins[r], n) for r, n in outs.items()]
        self.insts.append((c, f"u{len(self.insts)}", conn))

    def gate(self, role, ins, outs=None):
        """Build `role` on ins; returns {output role: net} (outs may name some output nets)."""
        outs = dict(outs or {})
        want = {"fa": ("S", "CO"), "ha": ("S", "C"), "xnorxor": ("X", "XN"), "cmp42": ("S", "C", "CO")}.get(role, ("Y",))
        for r in want:
            outs.setdefault(r, self.net(role))
        c = self.cell(role)
        if c:
            self.place(c, ins, outs)
            return outs
        if role in self.busy:
            raise SystemExit(f"gen_netlist: no cell and no way to build {role} from the library")
        self.busy.add(role)
        self.notes.append(f"{role} built from other cells (no {role} cell in the library)")
        fb = self._fallback(role, ins, outs)
        self.busy.discard(role)
        return fb

    def _fallback(self, role, ins, outs):
        has = lambda r: bool(self.lib.cells_of(r))  # noqa: E731
        if role == "xor2":
            if has("xnorxor"):
                return {"Y": self.gate("xnorxor", ins, {"X": outs["Y"]})["X"]}
            self.gate("inv", [self.gate("xnor2", ins)["Y"]], {"Y": outs["Y"]})
        elif role == "xnor2":
            if has("xnorxor"):
                self.gate("xnorxor", ins, {"XN": outs["Y"]})
            else:
                self.gate("inv", [self.gate("xor2", ins)["Y"]], {"Y": outs["Y"]})
        elif role == "xnorxor":
            self.gate("xor2", ins, {"Y": outs["X"]})
            self.gate("xnor2", ins, {"Y": outs["XN"]})
        elif role == "xor3":
            self.gate("xor2", [self.gate("xor2", ins[:2])["Y"], ins[2]], {"Y": outs["Y"]})
        elif role == "maj":
            self.gate("fa", ins, {"CO": outs["Y"]})
        elif role == "fa" and not has("maj") and has("ha"):
            h1 = self.gate("ha", ins[:2])           # two half adders; their carries never both 1
            h2 = self.gate("ha", [h1["S"], ins[2]], {"S": outs["S"]})
            self.gate("xor2", [h1["C"], h2["C"]], {"Y": outs["CO"]})
        elif role == "fa":
            self.gate("xor3", ins, {"Y": outs["S"]})
            self.gate("maj", ins, {"Y": outs["CO"]})
        elif role == "ha":
            self.gate("xor2", ins, {"Y": outs["S"]})
            self.gate("maj", ins + [self.gate("tielo", [])["Y"]], {"Y": outs["C"]})
        elif role == "cmp42":  # two full adders: the first's carry is CO (no ci in it), the second's C
            f1 = self.gate("fa", [ins["x1"], ins["x2"], ins["x3"]], {"CO": outs["CO"]})
            self.gate("fa", [f1["S"], ins["x4"], ins["ci"]], {"S": outs["S"], "CO": outs["C"]})
        elif role in ("and2", "nand2", "or2", "nor2"):  # the other polarity and an inverter
            other = {"and2": "nand2", "nand2": "and2", "or2": "nor2", "nor2": "or2"}[role]
            self.gate("inv", [self.gate(other, ins)["Y"]], {"Y": outs["Y"]})
        elif role == "buf":
            self.gate("inv", [self.gate("inv", ins)["Y"]], {"Y": outs["Y"]})
        elif role in ("tiehi", "tielo"):
            self.gate("inv", [self.gate("tielo" if role == "tiehi" else "tiehi", [])["Y"]], {"Y": outs["Y"]})
        else:
            raise SystemExit(f"gen_netlist: no cell for {role}")
        return outs


def build(lib, partial=False):
    """The datapath; with partial, sections the library cannot build yet are left out (their
    outputs undriven): for developing the physical flow only, the golden model will not match."""
    g = Netlist(lib)
    a, b, c = ([f"{v}[{i}]" for i in range(N)] for v in "abc")

    def adder():  # a + b + ci
        carry = "ci"
        for i in range(N):
            carry = g.gate("fa", [a[i], b[i], carry], {"S": f"s[{i}]"})["CO"]
        g.gate("buf", [carry], {"Y": "co"})

    def incrementer():  # c[3:0] + 1
        carry = g.gate("tiehi", [])["Y"]
        for i in range(4):
            carry = g.gate("ha", [c[i], carry], {"S": f"inc[{i}]"})["C"]
        g.gate("buf", [carry], {"Y": "inc_co"})

    def parity():  # ^(a ^ b ^ c)
        x = [g.gate("xor3", [a[i], b[i], c[i]])["Y"] for i in range(N)]
        p0 = g.gate("xor3", x[0:3])["Y"]
        p1 = g.gate("xor3", x[3:6])["Y"]
        p2 = g.gate("xor2", x[6:8])["Y"]
        par = g.gate("xor3", [p0, p1, p2])["Y"]
        g.gate("buf", [par], {"Y": "par"})
        g.gate("inv", [par], {"Y": "parn"})

    def majority():
        for i in range(4):
            m = g.gate("maj", [a[i], b[i], c[i]], {"Y": f"m[{i}]"})["Y"]
            g.gate("inv", [m], {"Y": f"mn[{i}]"})

    def compare():  # equality (low half), xor/xnor pairs (high half)
        for i in range(4):
            g.gate("xnor2", [a[i], b[i]], {"Y": f"eqn[{i}]"})
        for i in range(4, N):
            g.gate("xnorxor", [b[i], c[i]], {"X": f"bx[{i - 4}]", "XN": f"bxn[{i - 4}]"})

    def constants():
        g.gate("tielo", [], {"Y": "zero"})
        g.gate("tiehi", [], {"Y": "one"})

    def logic():  # simple and complex gates, the mux by bit; asymmetric roles by input name
        for i in range(2):
            g.gate("nand2", [a[4 + i], c[4 + i]], {"Y": f"nd[{i}]"})
            g.gate("nor2", [a[6 + i], c[6 + i]], {"Y": f"nr[{i}]"})
        g.gate("and2", [b[5], c[4]], {"Y": "an"})
        g.gate("or2", [b[6], c[5]], {"Y": "orr"})
        g.gate("aoi21", {"a1": a[4], "a2": b[7], "b": c[6]}, {"Y": "ao"})
        g.gate("oai21", {"a1": a[5], "a2": b[4], "b": c[7]}, {"Y": "oa"})
        for i in range(4):
            g.gate("mux2", {"a0": a[4 + i], "a1": b[4 + i], "s": c[4 + i]}, {"Y": f"mx[{i}]"})

    def compressor():  # a 4:2 compressor (role cmp42: inputs by name, outputs S, C, CO)
        g.gate("cmp42", {"x1": a[0], "x2": b[0], "x3": c[0], "x4": a[1], "ci": "ci"},
               {"S": "cs", "C": "cc", "CO": "cco"})

    for section in (adder, incrementer, parity, majority, compare, constants, logic, compressor):
        mark = (len(g.insts), g.k, dict(g.turn), len(g.notes))
        try:
            section()
        except SystemExit as exc:
            if not partial:
                raise
            g.insts, g.k, g.turn, g.notes = g.insts[:mark[0]], mark[1], mark[2], g.notes[:mark[3]]
            g.busy.clear()
            g.notes.append(f"PARTIAL: section {section.__name__} left out ({exc})")
    return g


PORTS = [("input", N, "a"), ("input", N, "b"), ("input", N, "c"), ("input", 1, "ci"),
         ("output", N, "s"), ("output", 1, "co"), ("output", 4, "inc"), ("output", 1, "inc_co"),
         ("output", 1, "par"), ("output", 1, "parn"), ("output", 4, "m"), ("output", 4, "mn"),
         ("output", 4, "eqn"), ("output", 4, "bx"), ("output", 4, "bxn"),
         ("output", 1, "zero"), ("output", 1, "one"),
         ("output", 2, "nd"), ("output", 2, "nr"), ("output", 1, "an"), ("output", 1, "orr"),
         ("output", 1, "ao"), ("output", 1, "oa"), ("output", 4, "mx"),
         ("output", 1, "cs"), ("output", 1, "cc"), ("output", 1, "cco")]


def verilog(g):
    lines = ["// swarl_block: adder-and-parity datapath and a few logic gates in Swarl cells.",
             "// GENERATED by block/gen_netlist.py from the library views; do not edit. Function: block/golden.v",
             f"module swarl_block ({', '.join(p for _, _, p in PORTS)});"]
    for d, w, p in PORTS:
        lines.append(f"  {d} {f'[{w - 1}:0] ' if w > 1 else ''}{p};")
    wires = sorted({n for _, _, conn in g.insts for _, n in conn if "[" not in n and n not in
                    {p for _, _, p in PORTS}}, key=lambda s: (s.split("_")[0], int(s.split("_")[1])))
    for w in wires:
        lines.append(f"  wire {w};")
    for c, name, conn in g.insts:
        lines.append(f"  {c} {name} ({', '.join(f'.{p}({n})' for p, n in conn)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv):
    partial = "--partial" in argv
    argv = [a for a in argv if a != "--partial"]
    out = Path(argv[1] if len(argv) > 1 else ROOT / "block/swarl_block.v")
    bdir = Path(argv[2] if len(argv) > 2 else ROOT / "build/block")
    lib = Library(*default_views(bdir))
    liberty = ROOT / "lib/swarl_typ.lib"
    if liberty.exists():  # cells the Liberty marks dont_use stay out of the block
        lib.dont_use = liberty_dont_use(liberty.read_text())
    g = build(lib, partial)
    out.write_text(verilog(g))
    used = {c for c, _, _ in g.insts}
    logic = sorted(c for c in lib.macros if lib.io[c][1] and c not in lib.dont_use)
    print(f"gen_netlist: {out}: {len(g.insts)} instances of {len(used)} cells")
    for n in sorted(set(g.notes)):
        print("gen_netlist: note: " + n)
    if lib.dont_use:
        print("gen_netlist: left out (dont_use in lib/swarl_typ.lib): " + ", ".join(sorted(lib.dont_use)))
    unused = [c for c in logic if c not in used]
    if unused:
        print("gen_netlist: WARNING cells not used: " + ", ".join(unused))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
