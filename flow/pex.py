"""pex.py LAB: extract build/gds LAB's cell, flat and standing between taps, with klayout-pex 2.5D RC
into build/pex/LAB.spice. Its own module so that editing the characterizer re-extracts nothing."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

from geo import read_geo
from spice import SimError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def extract(flat_gds, cdl, cell_name, work):
    """klayout-pex 2.5D RC on a flat cell (standing between taps); returns the netlist text
    without kpex's dated header lines, so the same layout gives the same file."""
    kpex = ROOT / ".venv-pex/bin/kpex"
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run([kpex, "--pdk", "ihp-sg13g2", "--gds", flat_gds, "--schematic", cdl,
                        "--cell", cell_name, "--2.5D", "--mode", "RC", "--out-dir", Path(work) / "out"],
                       env=env, capture_output=True, text=True)
    found = list((Path(work) / "out").glob(f"**/{cell_name}_k25d_pex_netlist.spice"))
    if p.returncode or not found:
        raise SimError(f"kpex failed on {cell_name}: {(p.stdout + p.stderr)[-600:]}")
    return "\n".join(l for l in found[0].read_text().splitlines() if not l.startswith("***")) + "\n"


def do_pex(lab):
    """Flat cell between two taps (bulks reach the rails) -> kpex 2.5D RC netlist."""
    g = read_geo(BUILD / "geo" / f"{lab}.geo")
    work = BUILD / "pex" / lab
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    gds = work / f"{lab}.gds"
    subprocess.run([sys.executable, ROOT / "flow/assemble.py", "flat", gds, BUILD / "geo" / f"{lab}.geo",
                    "--tap", BUILD / "geo/tap.geo"], check=True)
    (BUILD / "pex" / f"{lab}.spice").write_text(extract(gds, ROOT / "labs" / lab / "cell.cdl", g["name"], work))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        do_pex(sys.argv[1])
    except (SimError, OSError, subprocess.CalledProcessError) as e:
        print(f"pex: {e}", file=sys.stderr)
        sys.exit(1)
