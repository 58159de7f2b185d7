#!/usr/bin/env python3
"""prep.py BUILD: make the run-time inputs of the block flow under BUILD (build/block).

- BUILD/lib/swarl.lef, BUILD/lib/swarl.v: only when lib/swarl.lef, lib/swarl.v (made by
  `make views`) are missing; made the same way (flow/lef.py on build/geo, labs/*/cell.v).
- BUILD/tech.lef: a copy of the kit's technology LEF (the kit is read where it lies; the copy only
  lets every tool name one path).
The Liberty is always the committed lib/swarl_{typ,slow}.lib (block/run.py stops when it lacks a
cell of the netlist); there is no stand-in for it.
Also checks the library as block/cells.py reads it: roles, and models against schematics.
"""
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
from cells import ROOT, Library, default_views  # noqa: E402
import kit  # noqa: E402  (flow/kit.py: the one place that names the kit)

TECH_LEF = kit.pdk_root() / kit.NAME / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def main(argv):
    build = Path(argv[1] if len(argv) > 1 else ROOT / "build/block")
    (build / "lib").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(TECH_LEF, build / "tech.lef")
    if not (ROOT / "lib/swarl.lef").exists():
        geos = sorted(str(p) for p in (ROOT / "build/geo").glob("*.geo") if not p.name.endswith(".stick.geo"))
        py = ROOT / ".venv/bin/python"
        subprocess.run([str(py if py.exists() else sys.executable), str(ROOT / "flow/lef.py"),
                        str(build / "lib/swarl.lef"), *geos], check=True)
    if not (ROOT / "lib/swarl.v").exists():
        with open(build / "lib/swarl.v", "w") as f:
            f.write("// Swarl behavioural models (copy made by block/prep.py from labs/*/cell.v)\n")
            for p in sorted(ROOT.glob("labs/*/cell.v")):
                f.write(f"\n// {p.relative_to(ROOT)}\n" + p.read_text())
    lef, models, cdl = default_views(build)
    lib = Library(lef, models, cdl)
    print(f"prep: {lef} ({len(lib.macros)} macros), models {models}; roles: "
          + ", ".join(f"{c}={lib.roles[c][0]}" for c in sorted(lib.roles)))
    for p in lib.problems:
        print("prep: note: " + p)
    missing = [c for c in lib.macros if lib.io[c][1] and c not in lib.roles]
    if missing:
        print("prep: no role recognised for " + ", ".join(missing))
    if lib.disagree:
        print("prep: ERROR model and schematic disagree for " + ", ".join(lib.disagree))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
