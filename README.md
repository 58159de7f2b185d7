# Swarl — cell-layout labs on IHP SG13G2

Swarl is a graded set of standard-cell layout labs for a VLSI course on the IHP SG13G2 open PDK.
Each lab is a reference cell, a symbolic *stick* (transistor columns, diffusion breaks and net names
on a grid), a hand-written reference schematic, a Verilog model, a handout and an automatic grader.
A C++17 engine (Boost Graph) turns each stick into GatPoly, Cont and Metal1 (and Metal2 where a stick asks for it) on our own 7-track row
(2.94 µm, 22 % lower than the kit's 9 tracks) that the kit's DRC and LVS decks accept; the cells are
then extracted, simulated and characterized, compared with the kit's cells, and placed and routed
in a real OpenROAD block.

## Two commands on a fresh machine

    make        # engine, every cell (GDS + pictures), LEF, Liberty (3 corners), Verilog, CDL, reports,
                # the RTL blocks on Swarl and on the kit's cells (reports/blocks.md)
    make test   # unit tests, the kit's DRC and LVS on every cell alone and abutted, extraction and
                # simulation checks, the Liberty against fresh spot simulations, independent benches,
                # the grader against damaged copies, the block, one RTL block on both libraries;
                # then the list of what is not met

What a fresh machine needs first (CI does it in `.ci/run`, as root, before `make test`):
`bash flow/deps.sh install` runs `apt-get update` and installs the Debian packages in
`flow/debian-packages.txt` (g++, make, cmake, libboost-graph-dev, python3-venv, git, util-linux). The tools
that no registry serves are used where they lie: KLayout, ngspice, OpenROAD/OpenSTA, Yosys, Icarus
Verilog, the kit under `$PDK_ROOT/ihp-sg13g2` (its DRC/LVS decks run with `$PYTHON_EXE`) and ORFS's
ihp-sg13g2 platform under `$FLOW_HOME`; `flow/deps.sh check` (which `make` runs first) stops with one
line naming the first one missing. `make` puts what the Python side imports into `.venv`
(requirements.txt) and `.venv-pex` (klayout-pex: requirements-pex.txt), both made from Debian's
`/usr/bin/python3` (3.13; klayout-pex needs 3.12 or newer): nothing depends on a home folder.
Both commands run JOBS jobs at once without being asked (`-j$(nproc)` is the Makefile's default;
`make -j1` or `JOBS=2` overrides). `make test` builds everything `make` does except the full
characterization: the committed Liberty stands, and `make spot` re-runs the same ngspice decks at two
points of every table (every cell at typ but the 4:2 compressor, whose 144 arcs would take more CPU than
all the other spot runs and the benches together: `SPOT_NOT_IN_TEST` in the Makefile, a row of the list
until make test has the time; three cells at slow and fast) for `tests/test_views.py` to
check that the Liberty repeats them (`flow/libspot.py`: 1 % on delays and transitions, a floor of 0.2 %
of C V² on internal energies, 2 % on leakage). Every cell of every corner's Liberty also states the
layout, schematic and model it was made from (sha256), which the test holds to the files of the build:
a Liberty left behind by a changed cell fails at every corner without being simulated again. Re-simulating the same deck on another machine is not bit-identical (the
CPU and its maths library round differently), so the Liberty is compared by value, not by text; the
LEF, Verilog, CDL, reports and block netlist still must come out byte-identical.

## What is not met yet: one list

`targets.toml` holds every aim of the project's specification: what is measured, the aim, and where the
figure comes from (never the figure itself). `flow/unmet.py` measures each target on the build and
prints a row for every figure that misses its aim, every part of the specification not built and every
figure it cannot find; `make test` ends with that list and its count (`== Unmet: N rows`), and
`make release` (all of `make test`, then the list) refuses with exit 1 while it holds a row. A row
leaves only when a check of `make test` shows the figure met: cell areas, delays and energies beside
the kit (reports/compare.md), characterization and CI time, the block's slack per corner, the
block's deep LVS and its tapcell-placed taps under the kit's DRC, LEF antenna data, Yosys/ABC on `tests/cases/synth/`, the restored
XOR3's swing, the independent benches (every Liberty entry type of every logic cell, and every figure
of reports/compare.md, swing.md and area.md: `tests/benches/`, `reports/benches.md`), every timed
cell's chain in its natural use timed by OpenSTA against ngspice (`tests/benches/chains.py`,
`reports/chains.md`), the phase-2 labs and the checks still to be built.
`tests/test_unmet.py` fakes figures met and unmet, and removes them, and watches the list follow.

Every threshold that decides a pass in `make test` or in the grader (DRC rule kinds per layer, LVS,
the engine's row rules and quick checks, the grader's limits and input checks, swing, the Liberty spot
tolerances, LEF, pin access, the copy check, taps, the block's stages, constraints and limits, the
benches' tolerances, every aim of the unmet list) is registered in `tests/thresholds/<area>.toml` with
a case one step past it on each side that must fail and one at the limit that must pass; the table is
in `tests/README.md`. A threshold without both cases, or whose cases did not run and pass, is a row of
the list (target `limits-covered`).

## Where things are

| path | what |
|---|---|
| `tech/swarl7t.tech` | the row and every rule value the engine uses, with its kit rule name — the one source of truth; `docs/row.md` draws it |
| `src/` | the engine: stick parser (`stick.cpp`), Boost Graph router (`router.cpp`, negotiated congestion), placement and geometry (`cell.cpp`, `geom.cpp`) with its own quick checks; unit tests in `src/tests` (ctest) |
| `labs/<lab>/` | one folder per lab: `cell.stick`, `cell.cdl` (hand-written schematic), `cell.v`, `check.spec`, `README.md` (the student handout). `docs/labs.md` says what each file holds |
| `flow/` | the glue: `geo2gds.py` (GDS through klayout.db), `assemble.py` (cells between taps, mirrored arrays), `drc.py`/`lvs.py` (the kit's decks, with pin names bound), `pex.py` (klayout-pex extraction), `char.py` (functional check, NLDM characterization), `spice.py` (ngspice decks), `liberty.py`, `lef.py`, `grade.py`, reports |
| `lib/` | committed views: `swarl.lef`, `swarl_{typ,slow,fast}.lib`, `swarl.v`, `swarl.cdl` |
| `block/` | the OpenROAD block that uses every cell; `block/constraints.toml` is the written spec of its constraints (clock per corner, I/O delays, driving cell, load, derates, limits, and each corner's Liberty + RC rules + voltage and temperature), `block.sdc` follows it |
| `reports/` | generated: `area.md`, `swing.md`, `compare.md`, `char.md`, `blocks.md` (+ `blocks.json`), `ci_time.md` |
| `flow/lvs_deep.py`, `flow/abut.py` | every cell between taps in the kit's deep LVS; the batched all-pairs abutment layouts |
| `tests/` | what `make test` runs (`tests/README.md`); `tests/cases/` holds the inputs the project wrote; `tests/benches/` the independent SPICE benches; `tests/thresholds/` the register of every threshold and its cases |
| `targets.toml` | every aim, measured by `flow/unmet.py` into the list of what is not met |
| `docs/` | `stick.md` (the stick language), `row.md`, `labs.md`, `references/` (the papers, copied unchanged) |
| `build/` | everything made: `build/gds/<lab>.gds`, pictures `build/png/<lab>.png` and `<lab>.stick.png`, the abutment array `build/png/array.png`, extraction `build/pex/`, simulation `build/char/` |

## Grading a student's cell

    .venv/bin/python flow/grade.py xor2_x1 alice.gds            # one file: report on screen, alice.gds.grade.json beside it
    .venv/bin/python flow/grade.py xor2_x1 submissions/ --class class.csv   # a folder, in parallel, one CSV
    make grade LAB=xor2_x1 GDS=alice.gds                         # the same through make

The grader runs the kit's DRC (main and extra rules) on the cell standing between two of our tap
cells, the kit's LVS against the lab's schematic (and checks that every pin label sits on the net
of its name), the area against `check.spec`, and one post-layout delay arc (klayout-pex, ngspice)
against its limit. Exit 0 pass, 1 fail, 2 cannot grade (with a one-line reason). It writes nothing
into the student's folder but its report.

## How the cells are characterized

`flow/char.py timing LAB CORNER` simulates every arc (input, output, side-input state) of the
extracted cell on the kit's 7x7 slew and load grid. A probe run first measures each arc at the
fastest slew, at 0.3 pF and at 1 fF; from it every run gets a window in which the output settles
(2 x delay + transition, scaled to the run's load, after each input edge) and a maximum time step (a
tenth of the sharpest edge the run holds; a run that then meets a sharper point is run again at a
tenth of that). One ngspice process per load group holds every arc and load as separate instances
and runs all seven slews (`.control` with `alter`), so the circuit is read once. Energies are per
output edge in the kit's convention (the mean of VDD's and VSS's energy, less C V^2/2), pin
capacitances per input edge, max_capacitance per output from its own tables: `docs/liberty.md`
states every entry and its conditions. The input is not a linear ramp but the kit's own inv_1 edge
scaled to each slew, as the kit's tables imply: the same decks run on the kit's inv_1, buf_1 and
xor2_1 (`flow/charcal.py`, `tests/test_charcal.py`) repeat the kit's Liberty within 2.3 % on every
delay and transition at all three corners, and its pin capacitances within 0.905-1.080. Against runs
at 4x finer steps every delay is within 0.21 %, every transition within 0.47 %, every energy within
0.04 fJ (inv_x4, xor2_x1, xor3pg_x1, xor3tg_x1 at typ, every table point). `reports/char.md` lists the runs and times per cell.

## Running the engine by hand

    build/engine/swarl --tech tech/swarl7t.tech labs/xor2_x1/cell.stick -o /tmp/xor2.geo --stick-view /tmp/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/xor2.gds /tmp/xor2.geo
    .venv/bin/python flow/picture.py /tmp/xor2.gds /tmp/xor2.png

A stick that does not route gets the names of the nets that failed; `--debug` writes the best
partial routing so you can look at it.

Grading one XOR2-sized submission took 36 s pinned to one core (`taskset -c 7`, while other jobs
ran on the other cores; DRC and LVS side by side, then extraction and one ngspice run). The kit's
DRC deck runs with one thread (`--density_thr=1`, its tiling thread count; no rule is deselected):
with eight, KLayout 0.30.8 crashed in one of five runs of a large batch (flow/drc.py). The kit's DRC deck
costs about 26 s however small the layout, so a folder (`--class`) is graded with one DRC run for
all its files (each cell between taps, 10 um apart in one layout; every marker goes back to its
file in the file's own coordinates), then LVS and the delay arc of the files in parallel: the
test suite grades 89 reference and damaged copies that way in 9 minutes on 6 cores.

## Status and what is left

What a standard back end needs of the library (issue 11): the kit's LVS in deep (hierarchical)
mode matches every cell standing alone between taps (`flow/lvs_deep.py`) and the routed block
(`block/run.py`'s `lvs` stage; flat mode as a second stage): the cells have no taps, so each
schematic names its bulks as body pins, VPB (NWell) and VNB (substrate), which a block ties to VDD
and VSS (docs/labs.md); checks of one cell in flat mode compare the schematic's tied view. The block's
taps come from OpenROAD's `tapcell` as it comes (its checkerboard), which the tap cell is drawn for
(docs/row.md, tap policy); `tests/test_abutment.py` puts every cell beside every other in both
orientations and across each shared rail from every other at every site offset (two batched layouts,
about 66,000 facing combinations), under the kit's full DRC. The LEF carries ANTENNAGATEAREA,
ANTENNADIFFAREA and Metal1/Metal2 partial areas computed from each cell's layout (recomputed from the
GDS by `tests/test_antenna.py`), and OpenROAD's `check_antennas` runs on the block.

Built and signed off (DRC, LVS, abutment, extraction, three-corner Liberty, grader, block):
inverters and buffers x1/x2/x4, tie-high/low, tap, fill 1/2/4/8, XOR2, XNOR2, the 16-transistor
XNOR-XOR pair, half adder, majority, two-level static XOR3; the pass-gate cells: 7-transistor
XNOR-XOR and 8-transistor XOR3, whose pass outputs stop near VDD - Vtn (`reports/swing.md`; each lab
states the swing it promises, `swing:` in check.spec, and their Liberty transitions are 20-80 % of
each output's own settled swing, stated on the pin); the transmission-gate cells: 12-transistor
XOR3 and 16-transistor full adder (rail to rail); the static 28-transistor mirror full adder; the row's
basic gates (issue 14): NAND2, NOR2, AND2, OR2, AOI21, OAI21 and MUX2 (an inverted select, an AOI22 and
an output inverter). Measured figures are in `reports/`.

With those gates a standard synthesis script maps onto the library as it comes:

    yosys -p "read_verilog alu4.v; synth -top alu4; abc -liberty lib/swarl_typ.lib; opt_clean; write_verilog -noexpr -noattr out.v"

`tests/test_synth.py` runs exactly that on each module of `tests/cases/synth/`, checks that every
instance is a Swarl cell of the Liberty, and has Icarus compare the mapped netlist (with `lib/swarl.v`)
with the RTL: every vector up to 12 input bits, else 2,000 random ones of a fixed seed. Where a new gate
misses the aims (0.80 of the kit's area at 1.10 of its delay) it is a row of the unmet list:
AND2, OR2, AOI21 and OAI21 need a sixth site for two Metal2 tracks per pin (0.93 of the kit's area),
and the NOR2's and AOI21's series PMOS on the row's 0.82 um Activ are slower than the kit's
(`reports/compare.md`).

RTL blocks beside the kit (issue 15; `block/README.md`): `make blocks` synthesizes a 12-bit
adder-subtractor, a 16-bit comparator, a 6x6 multiplier and an 8-bit ALU (`block/rtl/`) with Yosys's
plain script and an adder-aware one onto Swarl and onto the kit's sg13g2_stdcell, places and routes
both with the same OpenROAD scripts and constraints, signs the Swarl blocks off (Icarus against the
RTL before and after routing, the kit's DRC and deep LVS) and times both with OpenRCX and OpenSTA at
three corners: `reports/blocks.md`. The multiplier and the adder-subtractor take 0.59-0.70 of the
kit's cell area; the comparator and the ALU about the same as the kit's; worst-path delays are 0.97-1.51
of the kit's (the row's narrower transistors; misses are rows of the unmet list). `make test` runs the
multiplier end to end on both libraries.

The 28-transistor mirror full adder (`labs/mfa_x1`, 8.16 x 2.94 um = 23.99 um2, 0.51 of the kit's
two XOR2 and a MUX2) is the first cell with Metal2 inside: it does not route in one Metal1 layer on
this row (where its two stages meet, more nets must pass side by side than the four Metal1 levels
free past a column of contacts), so a stick may name nets on a `metal2` line, and for them the
router uses Metal2 as a second layer of its grid, along x and y, with the kit's Via1 (docs/stick.md,
docs/row.md). Every Metal2 wire closes the Metal2 tracks it crosses to the pins, so the adder gives
Metal2 to two nets only (CI and cn); its column order came out of a search of about 2,300 orders and
`metal2` sets, and routes only just (the handout says how).

The 4:2 compressor (`labs/cmp42_x1`: two mirror adders in series, FA1's sum into FA2's fast input,
56 transistors, 15.84 x 2.94 um = 46.57 um2, 33 sites, 0.97 of two swarl_mfa_x1) goes through every
step of the other cells. Its 144 timing arcs (every input in each of its 16 side states for S) make it
the costliest cell to characterize by far: about eight times mfa_x1's arcs on a netlist twice as
large (labs/cmp42_x1/notes/NOTES.md). Its X1 -> S delay equals two swarl_mfa_x1 in series (1.00, a
row of the list: the aim is below); the handout gives a 54-transistor form with four stages on that
path instead of six, which routes at 35 sites. Still to come: the routed ripple-carry adder.

Pass-gate and transmission-gate cells (issue 17): fatg_x1, xor3pg_x1, xor3tg_x1 and xnorxor7t_x1 stay
labs with their tables and views, but the Liberty marks them `dont_use` (the reason in their check.spec,
written beside the mark): a chain of them leaves their tables (reports/chains.md), or their inputs
deliver energy that no table holds, or a weak high holds static current. Synthesis and the blocks leave
them out, and block/run.py fails a netlist that holds one. The Liberty's pin capacitance is the charge
over the input's whole edge (docs/liberty.md), which a gate draws in a chain (reports/chains.md).

Pin access (issue 3): every signal pin is on Metal1 and reaches at least two Metal2 tracks of the
site pitch, counted by `flow/pinaccess.py` (a Via1 Metal1 patch, V1.a + 2 V1.c1 by V1.a + 2 V1.c,
centred on a track x = k * 0.48 um strictly inside the cell and on the pin's Metal1, keeping M1.b from
every other net and inside the cell) and required by `tests/test_engine.py` (`--min 2`). The router
asks for two tracks per pin; where it cannot, `src/pinstub.cpp` adds Metal1 stubs after routing
(shortest path on the 5 nm grid keeping M1.a, M1.b and M1.d), and as a last resort the engine adds
one site. Cost: inv_x1 (1.44 -> 1.92 um), buf_x1 (1.92 -> 2.40) and xor2_x1 (3.84 -> 4.32, with a
new column order) are one site wider; ha_x1 (mirrored) and xnor2_x1 (reordered) changed their
sticks only (`reports/area.md` lists the tracks per pin and the area ratios).

Time: `make test` (what CI runs) on a clean clone pinned to two cores: see `reports/ci_time.md`,
written by `flow/ci_time.sh`, which runs exactly `.ci/run`. The full characterization that `make`
adds is far over the 10 minutes on two cores that targets.toml aims at (char-time, a row of the list):
`reports/char.md` sums the CPU seconds of its corner jobs, which flow/char.py records (a job written
before it did so has wall time only, and the sum is then no figure). The compressor's three corners
took 1.0 to 1.6 hours of wall time each on six to eight shared cores (labs/cmp42_x1/notes/NOTES.md): on a machine of two cores,
`make` from nothing runs for many hours; `make test` does not characterize in full.
