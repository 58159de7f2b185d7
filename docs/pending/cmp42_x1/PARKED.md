# labs/cmp42_x1, parked (issue 16)

This folder is the 4:2 compressor lab, complete but for its characterization. It sits here, not in
`labs/`, because every cell of `labs/` must stand in the committed Liberty at all three corners
(`tests/test_views.py` holds each cell's `made from:` stamp at every corner), and its three corners
could not be simulated in the session that built it. To land it: `git mv docs/pending/cmp42_x1
labs/cmp42_x1`, then `make` (the engine, extraction, the views, the block netlist, the full
characterization), then `make test`.

What was run on it (2026-12-18, from labs/cmp42_x1 at commit 4d56b3f, the same files as here):
- `make build/gds/cmp42_x1.gds build/pex/cmp42_x1.spice build/char/cmp42_x1/func.json`: the stick
  routes at the default 150 rounds in 83 s, 15.84 x 2.94 um = 46.57 um2 (33 sites);
  `flow/pinaccess.py --min 2`: X1 2, X2 2, X3 2, X4 3, CI 2, S 2, C 2, CO 2 Metal2 tracks; function
  right at typ and slow on all 161 vectors of the tour (every input flipped from every state).
- `flow/grade.py cmp42_x1 build/gds/cmp42_x1.gds`: PASS (kit DRC between taps, LVS with pins bound,
  no kit cell copied, area 46.5696 um2 at its limit, X1 -> S rise 0.5654 ns, fall 0.5666 ns against
  0.652 ns; the limits are `flow/set_limits.py`'s).
- `flow/compare.py` on it alone: beside the kit's four xor2_1 and two mux2_1, area 0.49, delay 1.06
  (565 / 567 ps against 536 / 532 ps); beside two swarl_mfa_x1 wired as FA1 and FA2 (`own_wiring`),
  area 0.97 (met), delay 1.00 (563 / 564 ps for the two cells: the compressor is 2-3 ps slower, so the
  cmp42-delay aim, below two mirror adders, is not met).
- With it in `labs/`: `tests/test_engine.py`, `test_antenna.py`, `test_metal2.py` (23 passed),
  `test_signoff.py` (11 passed), `test_abutment.py` (4 passed: every neighbour, both rails, every
  offset) and `make block-netlist` (60 instances of 27 cells, the compressor one cell).

- The grader on tests/test_grader.py's damaged copies of it (its copy_of, cut_inner_node,
  removed_contact, swapped_inputs through grade.py's grade_batch, with labs/cmp42_x1 a link to this
  folder for the run): the reference passes; the cut of s1 fails (LVS names S1, split into 4 pieces;
  DRC M1.d), a removed contact and two swapped input labels fail LVS.

Not run: `make block` with the compressor cell, the Liberty, its spot runs and benches, and
tests/test_grader.py as a whole with it (it was stopped to give the characterization the cores).

## The typ and slow corners, done

`char/typ.json` is `char.py timing cmp42_x1 typ`'s output for these files (the same Cell as
`char.lab_cell` makes: the extracted netlist of this stick and schematic, this cell.v, kind static,
rail swing), written without indentation: 144 arcs, 82 ngspice runs (17 refined, 44 points retried
in a longer window), 3563 s wall with CHAR_JOBS=6 on six cores shared with a clean-clone CI run and
the slow corner. X1 -> S (X2=1, X3=0, X4=1, CI=0) at 0.0966 ns and 1 fF: 0.533 ns rise, 0.537 ns
fall; pin capacitances 7.6-10.5 fF; leakage 691-851 pW. To use it when the lab lands: build the
extraction (`make build/pex/cmp42_x1.spice`), then copy it to `build/char/cmp42_x1/typ.json` and
touch it, so that make takes it as newer than the netlist and the model.

`char/slow.json` is the same at slow: 79 runs (10 refined, 148 points retried in a longer window),
4079 s wall with CHAR_JOBS=8 on eight cores (the first 35 minutes shared with the typ corner). X1 -> S
at 0.0966 ns and 1 fF: 0.819 ns rise, 0.823 ns fall; pin capacitances 7.1-9.6 fF; leakage 2204-3627
pW. Copy it to `build/char/cmp42_x1/slow.json` the same way. The fast corner is still to run
(`make build/char/cmp42_x1/fast.json`), then `make`.

## What the characterization costs

144 arcs (S: every input in each of its 16 side states, 80; C: 40; CO: 24), eight times mfa_x1's 18,
each on an extracted netlist twice as large. Measured: the spot plan at typ (`char.py spot`'s decks) of a stand-in made of two
extracted mfa_x1 netlists took 1157 s of CPU (mfa_x1's own: 60 s); its ten probe chunks alone about
half of it (the small-load probe's first window is too short for a six-stage path and runs again 6x
longer). In the full run each 1 fF deck (16 instances, seven slews) took about 10 minutes on a shared
core and then ran again at a finer step (its sharpest transition was sharper than the probe
predicted). At that rate the three corners are of the order of 15-20 CPU hours; `make test`'s spot
run at typ alone would add about 10 minutes on two cores.
