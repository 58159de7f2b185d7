"""pex.py LAB: extract build/gds LAB's cell, flat and standing between taps, with klayout-pex 2.5D RC
into build/pex/LAB.spice. Its own module so that editing the characterizer re-extracts nothing."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import kit
from geo import read_geo
from lvs import BODY, ToolError, tied_cdl
from spice import SimError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def extract(flat_gds, cdl, cell_name, work):
    """klayout-pex 2.5D RC on a flat cell (standing between taps); returns the netlist text
    without kpex's dated header lines, so the same layout gives the same file."""
    kpex = ROOT / ".venv-pex/bin/kpex"
    env = dict(os.environ, PDK=kit.NAME)
    p = subprocess.run([kpex, "--pdk", kit.NAME, "--gds", flat_gds, "--schematic", cdl,
                        "--cell", cell_name, "--2.5D", "--mode", "RC", "--out-dir", Path(work) / "out"],
                       env=env, capture_output=True, text=True)
    found = list((Path(work) / "out").glob(f"**/{cell_name}_k25d_pex_netlist.spice"))
    if p.returncode or not found:
        raise SimError(f"kpex failed on {cell_name}: {(p.stdout + p.stderr)[-600:]}")
    return "\n".join(l for l in found[0].read_text().splitlines() if not l.startswith("***")) + "\n"


ANON = re.compile(r"\\\$(\d+)")  # klayout-pex's unnamed nets: \$3, \$3.P0.nSD, \$3.$1.Metal1 ...


def canonical(text, cell_name, ports):
    """The same extracted circuit always as the same text. klayout-pex numbers its devices and its
    unnamed nets (\\$3 ...) and orders the subcircuit's ports differently from run to run (seen under
    load); ngspice then orders its matrix differently and the tables' last digits move (up to 2 % in
    some energy entries). Here: ports in the schematic's order; devices sorted by their lines with the
    unnamed nets masked (ties broken by where those nets appear) and renumbered; unnamed nets renamed
    _i1, _i2 ... in order of first appearance; parasitic lines with their two nodes sorted, sorted and
    renumbered."""
    lines = [l for l in text.replace("\n+", " ").splitlines() if l.strip()]
    head = [l for l in lines if l.split()[0].upper() == ".SUBCKT"]
    if len(head) != 1 or sorted(head[0].split()[2:]) != sorted(ports):
        raise SimError(f"extracted {cell_name}: ports {head[0].split()[2:] if head else None}, schematic {ports}")
    other = [l for l in lines if l[0] not in "XCR" and not l.split()[0].upper().startswith((".SUBCKT", ".ENDS"))]
    elems = [(l[0], " ".join(l.split()[1:])) for l in lines if l[0] in "XCR"]
    mask = lambda s: ANON.sub("?", s)
    seen = {}
    for kind, rest in elems:
        for m in ANON.finditer(rest):
            seen.setdefault(m.group(1), []).append(kind + mask(rest))
    sig = {n: sorted(v) for n, v in seen.items()}
    key = lambda e: (e[0] != "X", mask(e[1]), [sig[m.group(1)] for m in ANON.finditer(e[1])])
    names = {}
    for kind, rest in sorted(elems, key=key):
        for m in ANON.finditer(rest):
            names.setdefault(m.group(1), f"_i{len(names) + 1}")
    rename = lambda s: ANON.sub(lambda m: names[m.group(1)], s)
    devs = sorted(rename(r) for k, r in elems if k == "X")
    two = lambda r: " ".join(sorted(r.split()[:2]) + r.split()[2:])  # a C or R reads the same both ways
    caps = sorted(two(rename(r)) for k, r in elems if k == "C")
    ress = sorted(two(rename(r)) for k, r in elems if k == "R")
    body = [f"X${i} {d}" for i, d in enumerate(devs, 1)] + [f"Cext_{i} {c}" for i, c in enumerate(caps, 1)] + \
        [f"Rext_{i} {r}" for i, r in enumerate(ress, 1)]
    return "\n".join(other + [f".SUBCKT {cell_name} {' '.join(ports)}"] + body + [f".ENDS {cell_name}"]) + "\n"


def schematic_ports(cdl, cell_name):
    """The ports of the cell's tied view (lvs.tied_cdl: body pins VPB, VNB left out, as a flat
    extraction of the cell between taps has them), in the schematic's order."""
    text = Path(cdl).read_text().replace("\n+", " ")
    m = re.search(r"^\.SUBCKT\s+" + re.escape(cell_name) + r"\s+(.*)$", text, re.M | re.I)
    if not m:
        raise SimError(f"{cdl}: no .SUBCKT {cell_name}")
    return [p for p in m.group(1).split() if p not in BODY]


def do_pex(lab):
    """Flat cell between two taps (bulks reach the rails) -> kpex 2.5D RC netlist, against the
    tied view of the cell's schematic."""
    g = read_geo(BUILD / "geo" / f"{lab}.geo")
    work = BUILD / "pex" / lab
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    gds = work / f"{lab}.gds"
    subprocess.run([sys.executable, ROOT / "flow/assemble.py", "flat", gds, BUILD / "geo" / f"{lab}.geo",
                    "--tap", BUILD / "geo/tap.geo"], check=True)
    # the tied view of the hand-written schematic: between taps the bulks are on the rails
    cdl = tied_cdl(ROOT / "labs" / lab / "cell.cdl", g["name"], work / "cell.tied.cdl")
    net = canonical(extract(gds, cdl, g["name"], work), g["name"], schematic_ports(cdl, g["name"]))
    (BUILD / "pex" / f"{lab}.spice").write_text(net)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        do_pex(sys.argv[1])
    except (SimError, ToolError, OSError, subprocess.CalledProcessError) as e:
        print(f"pex: {e}", file=sys.stderr)
        sys.exit(1)
