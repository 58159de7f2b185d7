"""ngspice with the kit's models: corners, deck running, measurement parsing, truth tables."""
import os
import re
import subprocess
import tempfile
from pathlib import Path

import kit

PDK_ROOT = kit.pdk_root()
SPICEINIT = PDK_ROOT / kit.NAME / "libs.tech/ngspice/.spiceinit"

# The kit's Liberty corners (name, model section, supply V, temperature C).
CORNERS = {
    "typ": ("mos_tt", 1.20, 25),
    "slow": ("mos_ss", 1.08, 125),
    "fast": ("mos_ff", 1.32, -40),
}
LIB_NAMES = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}


class SimError(Exception):
    pass


def subckt_ports(netlist, name):
    """Port order of .SUBCKT name in a SPICE file (extracted netlists order ports their own way)."""
    text = Path(netlist).read_text()
    m = re.search(r"^\.SUBCKT\s+" + re.escape(name) + r"\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.I | re.M)
    if not m:
        raise SimError(f"{netlist}: no .SUBCKT {name}")
    return m.group(1).replace("\n+", " ").split()


def header(corner, netlist):
    model, vdd, temp = CORNERS[corner]
    return [f"* corner {corner}: {model}, {vdd} V, {temp} C",
            f".lib cornerMOSlv.lib {model}",
            f".include {netlist}",
            f".temp {temp}",
            # KLU: the same values as ngspice's default sparse solver on our decks (checked to the last
            # printed digit on fatg_x1), factors 3-4x faster on decks of many instances
            ".option reltol=1e-3 noinit klu"], vdd


def _ngspice(lines, workdir, name):
    """Write lines as workdir/name.sp, run ngspice in batch mode there, keep its log; return stdout."""
    workdir.mkdir(parents=True, exist_ok=True)
    # The kit's .spiceinit (model paths, OSDI modules) plus one OpenMP thread: ngspice starts two by
    # default, which only oversubscribes the cores when `make -j` already runs one deck per core.
    (workdir / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    env = dict(os.environ, PDK=kit.NAME, OMP_NUM_THREADS="1", PDK_ROOT=str(PDK_ROOT))
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "Simulation interrupted" in p.stdout:
        tail = [l for l in (p.stdout + p.stderr).splitlines() if "rror" in l][:3]
        raise SimError(f"ngspice failed on {deck}: {' | '.join(tail)}")
    # ngspice drops a line it cannot read with a warning and simulates the rest: a wrong circuit
    dropped = [l.strip() for l in (p.stdout + p.stderr).splitlines() if "ignored" in l and "Warning" in l]
    if dropped:
        raise SimError(f"ngspice dropped lines of {deck}: {' | '.join(dropped[:3])}")
    return p.stdout


def run_deck(lines, workdir, name):
    """Run one ngspice deck in batch mode; return {measure name: value} (None where it failed)."""
    return measures(_ngspice(lines, Path(workdir), name), lines)


def measures(text, lines):
    """{name: value} of every .meas line among `lines`, read from ngspice's output `text`; None where
    ngspice could not make the measurement (it is then absent from the output)."""
    vals = {w[2].lower(): None for w in (l.split() for l in lines) if len(w) > 2 and w[0].lower() in (".meas", "meas")}
    for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.M):
        if m.group(1).lower() in vals:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


def run_sweep(circuit, runs, workdir, name):
    """One ngspice process, one circuit, several transient runs: runs = [(alter lines, tran line,
    meas lines)], written as a .control block (each run alters the sources, simulates, measures).
    The circuit is read and expanded once instead of once per run. Returns one {measure: value}
    per run (None where a measurement failed)."""
    lines = list(circuit) + [".control"]
    for i, (alters, tran, meas) in enumerate(runs):
        lines += alters + [tran.lstrip("."), f"echo SWARL_RUN {i}"] + [m.lstrip(".") for m in meas]
    lines += ["echo SWARL_RUN end", "quit", ".endc"]
    workdir = Path(workdir)
    text = _ngspice(lines, workdir, name)
    parts = re.split(r"^SWARL_RUN (\d+|end)\s*$", text, flags=re.M)
    found = {parts[i]: parts[i + 1] for i in range(1, len(parts) - 1, 2)}
    if "end" not in found or any(str(i) not in found for i in range(len(runs))):
        tail = [l for l in text.splitlines() if "rror" in l][:3]
        raise SimError(f"ngspice stopped early on {workdir / name}.sp: {' | '.join(tail)}")
    return [measures(found[str(i)], meas) for i, (alters, tran, meas) in enumerate(runs)]


def truth_table(verilog, module, inputs, outputs):
    """Evaluate a Verilog model with Icarus over every input vector: [(in bits), (out bits)]."""
    n = len(inputs)
    tb = ["module tb;", f"  reg [{max(n - 1, 0)}:0] v;"]
    tb += [f"  wire {o};" for o in outputs]
    conns = ", ".join([f".{p}(v[{n - 1 - i}])" for i, p in enumerate(inputs)] + [f".{o}({o})" for o in outputs])
    tb += [f"  {module} dut ({conns});",
           "  integer i;",
           f"  initial begin for (i = 0; i < {2 ** n}; i = i + 1) begin v = i; #1; "
           f"$display(\"%b {' '.join(['%b'] * len(outputs))}\", v, {', '.join(outputs)}); end end",
           "endmodule"]
    with tempfile.TemporaryDirectory() as d:
        Path(d, "tb.v").write_text("\n".join(tb) + "\n")
        p = subprocess.run(["iverilog", "-o", f"{d}/a.out", f"{d}/tb.v", str(verilog)], capture_output=True, text=True)
        if p.returncode:
            raise SimError(f"iverilog on {verilog}: {p.stderr.strip()[:300]}")
        p = subprocess.run(["vvp", "-n", f"{d}/a.out"], capture_output=True, text=True)
    rows = []
    for line in p.stdout.split("\n"):
        w = line.split()
        if len(w) == 1 + len(outputs) and set(w[0]) <= {"0", "1"} and len(w[0]) == max(n, 1):
            w[0] = w[0][:n]
            if any(x not in ("0", "1") for x in w[1:]):
                raise SimError(f"{verilog}: output is {w[1:]} for inputs {w[0]}")
            rows.append((tuple(int(c) for c in w[0]), tuple(int(c) for c in w[1:])))
    if len(rows) != 2 ** n:
        raise SimError(f"{verilog}: truth table has {len(rows)} rows, expected {2 ** n}")
    return rows


def hypercube_tour(n):
    """A closed walk over input vectors that flips every input from every state (each directed
    edge of the n-cube once): a start vector then the sequence of vectors visited."""
    if n == 0:
        return [()]
    used, stack, tour = set(), [0], []
    while stack:  # Hierholzer on the directed n-cube
        v = stack[-1]
        for b in range(n):
            w = v ^ (1 << b)
            if (v, w) not in used:
                used.add((v, w))
                stack.append(w)
                break
        else:
            tour.append(stack.pop())
    tour.reverse()
    return [tuple((v >> (n - 1 - i)) & 1 for i in range(n)) for v in tour]
