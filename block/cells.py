"""The Swarl library as the block flow sees it: macros and pins from the LEF, each output's
truth table from the cells' Verilog models (simulated with Icarus) or, for a cell without a
model, from its hand-written schematic (labs/*/cell.cdl, switch-level evaluation).

Nothing here knows a cell by name: roles (inverter, XOR3, full adder, AOI21, MUX2, ...) are
recognised from the truth tables, which pin plays which input of the role as well, so new cells and
renamed or reordered pins are picked up from the views themselves."""
import itertools
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------- tech
def tap_pitch(tech=ROOT / "tech/swarl7t.tech"):
    """tap.pitch of the tech file in um: the largest centre-to-centre distance of two taps in a row
    (half of it plus the tap width stays below LU.a/LU.b = 20 um)."""
    for line in Path(tech).read_text().splitlines():
        w = line.split("#")[0].split()
        if len(w) >= 2 and w[0] == "tap.pitch":
            return int(w[1]) / 1000.0
    raise SystemExit(f"{tech}: no tap.pitch")


# ---------------------------------------------------------------- LEF
def read_lef(path):
    """{macro: {"class": str, "size": (w, h), "pins": {name: (direction, use)}}} and the site name."""
    macros, site, cur, pin = {}, None, None, None
    for raw in Path(path).read_text().splitlines():
        w = raw.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "SITE" and cur is None and site is None and len(w) == 2:
            site = w[1]
        elif w[0] == "MACRO":
            cur = {"class": "", "size": (0.0, 0.0), "pins": {}}
            macros[w[1]] = cur
        elif cur is not None and pin is None:
            if w[0] == "CLASS":
                cur["class"] = " ".join(w[1:])
            elif w[0] == "SIZE":
                cur["size"] = (float(w[1]), float(w[3]))
            elif w[0] == "PIN":
                pin = w[1]
                cur["pins"][pin] = ["INPUT", "SIGNAL"]
            elif w[0] == "END" and len(w) > 1 and w[1] in macros:
                cur = None
        elif pin is not None:
            if w[0] == "DIRECTION":
                cur["pins"][pin][0] = w[1]
            elif w[0] == "USE":
                cur["pins"][pin][1] = w[1]
            elif w[0] == "END" and len(w) > 1 and w[1] == pin:
                pin = None
    return macros, site


def signal_pins(macro):
    ins = [p for p, (d, u) in macro["pins"].items() if u == "SIGNAL" and d == "INPUT"]
    outs = [p for p, (d, u) in macro["pins"].items() if u == "SIGNAL" and d != "INPUT"]
    return ins, outs


# ---------------------------------------------------------------- truth tables
def tables_from_models(models, cells):
    """{cell: {out: int truth table}} for cells (name -> (ins, outs)) found in the model file.
    Bit k of a table is the output for input vector k (input i = bit i of k)."""
    text = Path(models).read_text()
    have = {c for c in cells if re.search(rf"^\s*module\s+{c}\b", text, re.M)}
    todo = {c: io for c, io in cells.items() if c in have and io[1]}
    if not todo:
        return {}
    tb = ["`timescale 1ns/1ps", "module tt;"]
    for c, (ins, outs) in todo.items():
        tb.append(f"  reg [{max(len(ins), 1) - 1}:0] i_{c};")
        for o in outs:
            tb.append(f"  wire o_{c}_{o};")
        conns = [f".{p}(i_{c}[{k}])" for k, p in enumerate(ins)] + [f".{o}(o_{c}_{o})" for o in outs]
        tb.append(f"  {c} u_{c} ({', '.join(conns)});")
    tb.append("  integer k; initial begin")
    for c, (ins, outs) in todo.items():
        tb.append(f"    for (k = 0; k < {1 << len(ins)}; k = k + 1) begin i_{c} = k; #1;")
        tb.append(f'      $display("%s %0d' + " %b" * len(outs) + f'", "{c}", k, '
                  + ", ".join(f"o_{c}_{o}" for o in outs) + "); end")
    tb += ["  end", "endmodule"]
    with tempfile.TemporaryDirectory() as d:
        src = Path(d) / "tt.v"
        src.write_text("\n".join(tb) + "\n")
        subprocess.run(["iverilog", "-g2012", "-o", f"{d}/tt", str(src), str(models)], check=True)
        out = subprocess.run(["vvp", "-n", f"{d}/tt"], check=True, capture_output=True, text=True).stdout
    tables = {c: {o: 0 for o in todo[c][1]} for c in todo}
    for line in out.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0] in todo:
            k = int(w[1])
            for o, v in zip(todo[w[0]][1], w[2:]):
                if v == "1":
                    tables[w[0]][o] |= 1 << k
                elif v != "0":
                    raise ValueError(f"model {w[0]}.{o} gives {v} for input vector {k}")
    return tables


def read_cdl(paths):
    """{subckt: (pins, [(type, d, g, s)])} from CDL files."""
    out = {}
    for p in paths:
        cur = None
        for line in Path(p).read_text().splitlines():
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0].upper() == ".SUBCKT":
                cur = (w[2:], [])
                out[w[1]] = cur
            elif w[0].upper() == ".ENDS":
                cur = None
            elif cur is not None and w[0][0] in "Mm":
                kind = "p" if "pmos" in line.lower() else "n"
                cur[1].append((kind, w[1], w[2], w[3]))
    return out


def switch_eval(devices, values):
    """Switch-level steady state of a transistor netlist: values maps the driven nets (VDD, VSS,
    inputs) to 0/1; returns the value of every net (None where floating or fighting)."""
    val = dict(values)
    for _ in range(len(devices) + 2):
        parent = {}

        def find(a):
            while parent.get(a, a) != a:
                a = parent[a]
            return a
        for kind, d, g, s in devices:
            # a diode-connected device (gate on drain or source) pulls its node toward the other side
            on = val.get(g) == (1 if kind == "n" else 0) or (g in (d, s) and g not in values)
            if on:
                parent[find(d)] = find(s)
        groups = {}
        nets = {n for dev in devices for n in (dev[1], dev[3])} | set(values)
        for n in nets:
            groups.setdefault(find(n), set()).add(n)
        new = dict(values)
        for members in groups.values():
            driven = {values[m] for m in members if m in values}
            if len(driven) == 1:
                v = driven.pop()
                for m in members:
                    new.setdefault(m, v)
        if new == val:
            break
        val = new
    return val


def tables_from_cdl(cdl, cells, problems=None):
    tables = {}
    for c, (ins, outs) in cells.items():
        if c not in cdl or not outs:
            continue
        try:
            tables[c] = _cdl_table(cdl[c][1], ins, outs, c)
        except ValueError as exc:
            if problems is None:
                raise
            problems.append(str(exc))
    return tables


def _cdl_table(devs, ins, outs, c):
    t = {o: 0 for o in outs}
    for k in range(1 << len(ins)):
        v = switch_eval(devs, {"VDD": 1, "VSS": 0, **{p: (k >> i) & 1 for i, p in enumerate(ins)}})
        for o in outs:
            if v.get(o) is None:
                raise ValueError(f"schematic {c}: output {o} undefined for input vector {k}")
            t[o] |= v[o] << k
    return t


# ---------------------------------------------------------------- roles
def _table(n, f):
    return sum(int(bool(f(*[(k >> i) & 1 for i in range(n)]))) << k for k in range(1 << n))


# role -> (its input names, {output role: function of the inputs, in that order}). A cell plays a role
# when its outputs' tables equal the role's under some assignment of the cell's input pins to the
# role's inputs (classify tries them all), so a role need not be symmetric in its inputs: aoi21 says
# which input is the OR's (b), mux2 which is the select (s).
ROLE_TABLES = {
    "tiehi": ((), {"Y": lambda: 1}),
    "tielo": ((), {"Y": lambda: 0}),
    "buf": (("a",), {"Y": lambda a: a}),
    "inv": (("a",), {"Y": lambda a: 1 - a}),
    "nand2": (("a", "b"), {"Y": lambda a, b: 1 - (a & b)}),
    "nor2": (("a", "b"), {"Y": lambda a, b: 1 - (a | b)}),
    "and2": (("a", "b"), {"Y": lambda a, b: a & b}),
    "or2": (("a", "b"), {"Y": lambda a, b: a | b}),
    "xor2": (("a", "b"), {"Y": lambda a, b: a ^ b}),
    "xnor2": (("a", "b"), {"Y": lambda a, b: 1 - (a ^ b)}),
    "xnorxor": (("a", "b"), {"X": lambda a, b: a ^ b, "XN": lambda a, b: 1 - (a ^ b)}),
    "ha": (("a", "b"), {"S": lambda a, b: a ^ b, "C": lambda a, b: a & b}),
    "xor3": (("a", "b", "c"), {"Y": lambda a, b, c: a ^ b ^ c}),
    "maj": (("a", "b", "c"), {"Y": lambda a, b, c: (a & b) | (b & c) | (a & c)}),
    "fa": (("a", "b", "c"), {"S": lambda a, b, c: a ^ b ^ c, "CO": lambda a, b, c: (a & b) | (b & c) | (a & c)}),
    "aoi21": (("a1", "a2", "b"), {"Y": lambda a1, a2, b: 1 - ((a1 & a2) | b)}),
    "oai21": (("a1", "a2", "b"), {"Y": lambda a1, a2, b: 1 - ((a1 | a2) & b)}),
    "mux2": (("a0", "a1", "s"), {"Y": lambda a0, a1, s: a1 if s else a0}),
    # the 4:2 compressor: x1 + x2 + x3 + x4 + ci = S + 2 (C + CO), CO = maj(x1, x2, x3) independent of ci,
    # C = ci where x1 ^ x2 ^ x3 ^ x4, else x4
    "cmp42": (("x1", "x2", "x3", "x4", "ci"), {
        "S": lambda x1, x2, x3, x4, ci: x1 ^ x2 ^ x3 ^ x4 ^ ci,
        "C": lambda x1, x2, x3, x4, ci: ci if x1 ^ x2 ^ x3 ^ x4 else x4,
        "CO": lambda x1, x2, x3, x4, ci: (x1 & x2) | (x2 & x3) | (x1 & x3)}),
}
ROLE_TABLES = {r: (ins, {o: _table(len(ins), f) for o, f in outs.items()}) for r, (ins, outs) in ROLE_TABLES.items()}


def _permuted(table, n, perm):
    """The role's table read on the cell's pins: role input j is cell pin perm[j] (bit perm[j] of
    the cell's input vector)."""
    out = 0
    for k in range(1 << n):
        kr = sum(((k >> perm[j]) & 1) << j for j in range(n))
        out |= ((table >> kr) & 1) << k
    return out


def symmetric(role):
    """The role's outputs do not change under any permutation of its inputs."""
    ins, want = ROLE_TABLES[role]
    n = len(ins)
    return all(_permuted(t, n, perm) == t for t in want.values() for perm in itertools.permutations(range(n)))


def classify(ins, table):
    """(role, {output role: pin}, {role input: pin}) for a cell with input pins ins whose outputs'
    tables are given, or (None, {}, {}). Every assignment of the pins to the role's inputs is tried
    (the first that fits wins: for a symmetric role, the pins in their order)."""
    for role, (names, want) in ROLE_TABLES.items():
        n = len(names)
        if n != len(ins) or len(want) != len(table):
            continue
        for perm in itertools.permutations(range(n)):
            pins, free = {}, dict(table)
            for orole, t in want.items():
                hit = [p for p, pt in free.items() if pt == _permuted(t, n, perm)]
                if not hit:
                    break
                pins[orole] = hit[0]
                del free[hit[0]]
            else:
                return role, pins, {names[j]: ins[perm[j]] for j in range(n)}
    return None, {}, {}


class Library:
    def __init__(self, lef, models, cdl_files):
        self.macros, self.site = read_lef(lef)
        self.io = {c: signal_pins(m) for c, m in self.macros.items()}
        self.cdl = read_cdl(cdl_files)
        logic = {c: io for c, io in self.io.items() if io[1]}
        self.tables = tables_from_models(models, logic) if models and Path(models).exists() else {}
        self.source = {c: "model" for c in self.tables}
        self.problems = []
        cdl_tables = tables_from_cdl(self.cdl, logic, self.problems)
        self.disagree = [c for c in self.tables if c in cdl_tables and cdl_tables[c] != self.tables[c]]
        for c, t in cdl_tables.items():
            if c not in self.tables:
                self.tables[c], self.source[c] = t, "schematic"
        self.dont_use = set()  # cells the Liberty marks dont_use (set by the caller: liberty_dont_use)
        self.roles, self.inputs = {}, {}  # {cell: (role, {output role: pin})}, {cell: {role input: pin}}
        for c, t in self.tables.items():
            role, pins, inputs = classify(self.io[c][0], t)
            if role:
                self.roles[c], self.inputs[c] = (role, pins), inputs
        self.taps = [c for c, m in self.macros.items() if "WELLTAP" in m["class"]]
        self.fills = sorted((c for c, m in self.macros.items() if "SPACER" in m["class"] and not self.io[c][1]),
                            key=lambda c: -self.macros[c]["size"][0])

    def cells_of(self, role):
        return sorted(c for c, (r, _) in self.roles.items() if r == role and c not in self.dont_use)


def liberty_dont_use(text):
    """Names of the cells a Liberty's text marks `dont_use : true` (flow/libparse.py reads it)."""
    import sys
    sys.path.insert(0, str(ROOT / "flow"))
    import libparse
    return {name for name, cell in libparse.cells(libparse.parse(text)).items()
            if str(cell["attrs"].get("dont_use", "")).strip('"').lower() == "true"}


def default_views(build):
    """Paths of the library views: SWARL_LEF / SWARL_MODELS (/ SWARL_CDL, extra schematics) when
    set, else lib/* when `make views` made them, else the copies block/prep.py made under
    build/block/lib."""
    if os.environ.get("SWARL_LEF"):  # a library elsewhere (e.g. a scratch build of new cells)
        return (Path(os.environ["SWARL_LEF"]), Path(os.environ["SWARL_MODELS"]),
                sorted(ROOT.glob("labs/*/cell.cdl")) + [Path(p) for p in os.environ.get("SWARL_CDL", "").split()])
    lef = ROOT / "lib/swarl.lef"
    models = ROOT / "lib/swarl.v"
    return (lef if lef.exists() else Path(build) / "lib/swarl.lef",
            models if models.exists() else Path(build) / "lib/swarl.v",
            sorted(ROOT.glob("labs/*/cell.cdl")))


if __name__ == "__main__":
    import sys
    b = Path(os.environ.get("BLOCK_BUILD", ROOT / "build/block"))
    lef, models, cdl = default_views(b)
    lib = Library(lef, models, cdl)
    for c in sorted(lib.macros):
        r = lib.roles.get(c)
        print(f"{c:24s} {lib.macros[c]['class']:18s} {lib.source.get(c, '-'):9s} "
              f"{r[0] if r else '-':8s} {r[1] if r else ''} {lib.inputs.get(c, '')}")
    for p in lib.problems:
        print("schematic not evaluated:", p)
    if lib.disagree:
        print("model and schematic disagree:", ", ".join(lib.disagree))
        sys.exit(1)
