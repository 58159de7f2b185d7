# Swarl — cell-layout labs on IHP SG13G2

Swarl is a graded set of standard-cell layout labs for a VLSI course on the
IHP SG13G2 open PDK. Each lab is a reference cell, a symbolic *stick* (transistor
columns, diffusion breaks and net names on a grid) and an automatic check. A C++17
engine turns the stick into GatPoly, Cont and Metal1 geometry on a 7-track row
(2.94 µm) that the kit's own DRC and LVS decks accept.

## Two commands on a fresh machine

    make        # builds the engine, every cell (GDS) and a picture of each cell and stick
    make test   # unit tests, then the kit's DRC and LVS on every cell, alone and abutted

`make` installs what the Python side imports (klayout, pytest, docopt; see
requirements.txt) into `.venv` by itself. It uses the tools already on the
machine where they lie: `$PDK_ROOT/ihp-sg13g2` (the kit, its DRC and LVS decks, run
with `$PYTHON_EXE`), cmake, g++ and Boost.

## Where things are

| path | what |
|---|---|
| `tech/swarl7t.tech` | the row and every rule value the engine uses, each with its kit rule name (the one source of truth); `docs/row.md` explains it |
| `src/` | the engine: stick parser (`stick.cpp`), Boost Graph router (`router.cpp`), placement and geometry (`cell.cpp`, `geom.cpp`), its own quick checks; unit tests in `src/tests` |
| `labs/<cell>/` | `cell.stick` (the stick), `cell.cdl` (hand-written reference schematic) |
| `flow/` | glue: `geo2gds.py` (GDS through klayout.db), `assemble.py` (cells between taps, mirrored-row arrays), `drc.py` / `lvs.py` (the kit's decks, with pin-name binding), `picture.py` |
| `tests/` | the checks run by `make test`; `tests/cases/` holds inputs the project wrote |
| `docs/stick.md` | the stick language: grammar, worked example, errors |
| `docs/references/` | the reference papers, copied unchanged by command |
| `build/` | everything `make` makes: `build/gds/*.gds`, `build/png/<cell>.png` and `<cell>.stick.png` |

## Running the engine by hand

    build/engine/swarl --tech tech/swarl7t.tech labs/xor2_x1/cell.stick -o /tmp/xor2.geo
    .venv/bin/python flow/geo2gds.py /tmp/xor2.gds /tmp/xor2.geo
    .venv/bin/python flow/drc.py --gds /tmp/xor2.gds --top swarl_xor2_x1 --run-dir /tmp/drc
    .venv/bin/python flow/assemble.py flat /tmp/x.gds /tmp/xor2.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/x.gds --cdl labs/xor2_x1/cell.cdl --top swarl_xor2_x1 --run-dir /tmp/lvs

A stick that does not route gets the names of the nets that failed; `--debug`
writes the best partial routing to the output so you can look at it.

## Status

See the issues. Done: the row, the engine, the inverter, static XOR2, tap and fill,
DRC/LVS alone and abutted.
