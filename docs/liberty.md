# The Liberty: what each entry holds and how it is measured

`lib/swarl_{typ,slow,fast}.lib` are written by `flow/liberty.py` from `flow/char.py timing`, which
simulates each cell's klayout-pex netlist (`build/pex/<lab>.spice`, the cell between taps) with
ngspice and the kit's models. The conventions are the kit's own (its `sg13g2_stdcell` Liberty,
fitted on inv_1, buf_1 and xor2_1: `../shared/TOOLCHAIN.md`, `tests/benches/README.md`); each
file's header states them too. `make test` re-runs part of the same decks (`char.py spot`) and
`flow/libspot.py` checks that the committed Liberty repeats them; `tests/benches` measures them
again with decks of its own.

## Grid, waveforms, thresholds

| what | value |
|---|---|
| corners | typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V, -40 C) |
| tables | 7 x 7 on the kit's indices: slew 0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074 ns, load 0.001 0.0234 0.039 0.0648 0.108 0.18 0.3 pF |
| input | the edge of a driving gate, not a linear ramp: the kit's sg13g2_inv_1 (schematic netlist) at the corner, its input stepped, its output into 0.05 pF; each of its edges from where it leaves its old rail to 99.9 %, scaled so that its 20-80 % lasts the slew (`char.predriver_shape`; 0-20 % then takes 0.26-0.29 of the slew, 80-100 % 2.1-2.7 of it); a rising input takes its rising edge; the other inputs held at the instance's rails |
| load | a capacitor from the output to ground |
| delay | 50 % of the input to 50 % of the output |
| transition | 20-80 % of VDD; for an output that settles short of a rail (pass-gate outputs, `swing:` in check.spec) 20-80 % of its own settled swing, stated on the pin |

Each instance of a deck has its own VDD source and its own 0 V source in series with its VSS, so
that the charge it draws from VDD and the charge it delivers into VSS are both seen. Charges are
read from a meter on each source (`char.charge_meter`: the source's current mirrored into 1 pF, so
the simulator integrates it as it integrates the circuit), not from an `.meas integ` of the current.

## Entries

| entry | how it is measured | where |
|---|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | the input rises, the output settles (2 x delay + transition of the arc at that load, from a probe run), the input falls, the output settles again | every table point |
| `internal_power` `rise_power` / `fall_power` (pJ) | per output edge: the mean of the energy drawn from VDD and the energy delivered into VSS (charge x VDD), from the start of the input's edge to the start of the next (or the end of the run), less C_load VDD^2 / 2 | every table point |
| `capacitance`, `rise_capacitance`, `fall_capacitance` (pF) | the charge the input draws over its whole edge, from the edge's start until the next edge starts (every output settled), over VDD; `rise_` on the input's rising edge, `fall_` on its falling edge, each the largest over the pin's arcs (every output and side-input state); `capacitance` the mean of the two. Not the kit's convention (the charge over the input's own 20-80 %, at 0.039 pF, which char.py measures as `cap_kit` where flow/charcal.py compares the kit's own cells): that leaves out the charge the input's gate-drain capacitance takes while the cell's output swings the other way, which a gate draws in a chain; with it an 8-stage chain of inv_x1 came out of OpenSTA 6-7 % faster than ngspice (tests/benches/chains.py at d0a7d0a, `make benches`; issue 17). Over a whole cycle what flows in flows out again, so the two edges agree unless a DC path holds the input | a 0.03 ns edge, 0.001 pF on every output, a deck of its own (every arc once) |
| `max_capacitance` (pF, per output) | the largest load at which every transition table of the output stays within `default_max_transition` (2.5074 ns, the kit's) at every slew: the first crossing along the load axis, linear between the two loads; past the last load, linear from the last two, never beyond 4 x 0.3 pF; a slew at which the output is already over the limit at 1 fF (a transmission-gate output following a 2.5074 ns input: 2.51 ns) sets no bound (at their max_capacitance, fatg_x1 S and CO and xor3tg_x1 Y reach 2.66-2.99 ns at that slew); rounded down to 0.1 fF; a tie cell's output (no tables) has none, as the kit's | from the tables |
| `leakage_power` per input state, `cell_leakage_power` (pW) | the DC current drawn from VDD x VDD, each input state; the cell's figure their mean | DC |

Each edge's short-circuit and internal charge counts half through each rail, so an inverter's two
edges come out alike (swarl_inv_x1 at 0.174 ns, 0.039 pF: 1.684 and 1.703 fJ; the former
convention, E(VDD) - C V^2 on the rise and E(VDD) on the fall, gave 4.063 and -0.708 fJ); summed
over a cycle it is, as before, the energy VDD delivers beyond C V^2. Only the rails count: a side input tied high is fed from the instance's VDD, one
tied low returns into its VSS. In a pass-gate cell (check.spec `kind: passgate`) the switching input
also charges and discharges the output through the pass devices; that charge is in no table (the
pin capacitance holds what the input draws over its edge at a 1 fF load, not what it moves into the
cell's load), so an edge's internal
energy can be negative where the input, not VDD, charges the load (swarl_xor3pg_x1 C -> Y with
A = B = 1 at 0.174 ns, 0.18 pF: -71 fJ rising, -121 fJ falling). Each such cell says so in the Liberty; issue 17
deals with the input's energy.

## The characterizer on the kit's own cells

`flow/charcal.py CORNER` runs these same decks (the predriver edge, the windows, the charge meters, the
pin-capacitance deck) on the kit's sg13g2_inv_1, buf_1 and xor2_1 (schematic netlists) at 0.0234 and
0.039 pF with 0.0966 and 0.174 ns, and at 0.18 and 0.3 pF with 2.5074 ns, and compares every figure
with the kit's Liberty; `tests/test_charcal.py` runs it at the three corners. What it found, and what
set the conventions above:

| entry | ratio to the kit, all three cells and corners | tolerance |
|---|---|---|
| cell_rise, cell_fall, rise/fall_transition | 0.977-1.019 (a linear ramp of slew / 0.6: inv_1 0.88-0.94) | 3 % |
| rise_power, fall_power | 0.94-1.19, or within 0.002 C V^2 where the figure is small (inv_1 at slow, 2.5074 ns: 1.50, 0.6 fJ of 350 fJ); the kit's rows are rough by 5-7 % from load to load | 20 % or 0.002 C V^2 |
| rise/fall_capacitance, capacitance | 0.905-1.080 at a 0.03 ns edge; 0.875-1.04 at 0.0186 ns; buf_1 1.35-1.44 at 0.174 ns | 10 % |
| leakage_power | 0.93-0.995 | 15 % |

The kit does not say how it measures pin capacitance: the 0.03 ns edge is where its three cells come out
closest over the three corners, as tests/benches found on its own. At a slow edge a buffer's input
also draws the Miller charge of its first stage's output, which the kit's figures leave out.

## Time step and accuracy

ngspice's maximum step in each table run is a tenth of the sharpest point the run holds (its
shortest output transition, or delay, a delay counted as at least the arc's transition at 1 fF):
first as a probe predicts it (every arc at the fastest slew, at 0.3 pF and at 1 fF; interpolated to
the deck's smallest load, or 1/40 of the input ramp where that is longer); a run that then measures
a point sharper than 8 times its step is run again at a tenth of that point (once). The solver's
charge tolerance is lowered to 1e-16 C (pass-gate cells 1e-17 C with trtol 1; cells with an output
short of a rail 1e-18 C with trtol 0.2), so that the error on small internal nodes is controlled.

The tables (with the predriver edge, 20 levels) checked against the same cells run with every step,
the probe's included, 4 times finer (typ; every table point; the largest difference):

| cell | delays | transitions | internal energy | pin capacitance |
|---|---|---|---|---|
| inv_x4 | 0.06 % | 0.23 % | 0.005 fJ | 0.00 % |
| xor2_x1 | 0.21 % | 0.36 % | 0.017 fJ | 0.00 % |
| xor3pg_x1 | 0.20 % | 0.19 % | 0.012 fJ | 0.00 % |
| xor3tg_x1 | 0.18 % | 0.47 % | 0.040 fJ | 0.00 % |

The input's PWL points are breakpoints at which ngspice takes a fine step anyway, so the shaped edge
is followed more closely than the linear ramp's two corners were. With the linear ramp the same check
gave up to 0.84 % on delays (xor3tg_x1: 0.10 ps of an 11.5 ps delay), 0.75 % on transitions
(xor3pg_x1) and 0.076 fJ on energies (fatg_x1); the 4x-finer runs then agreed with runs 16 times finer
than the former step rule within 0.17 % on delays and transitions.

The former rule (a fifth of a transition scaled in proportion to the load, never under 4 ps, the
default solver tolerances) was 9.4 % off at inv_x4's fastest point (fall transition 7.15 ps against
6.54 ps), 6.1 % on xor3pg_x1, 3.6 % on fatg_x1, 2.5 % on xor3tg_x1 and 1.3 % on xor2_x1, and its
internal energies (an `.meas integ` of the VDD current) moved by up to 16 % with the step.

What it costs, on the machine of this change: `taskset -c 2-7 make char JOBS=6` took 12 min 0 s
wall, 4235 s summed over the 57 cell-corner jobs, 70 min CPU; the former rule's 57 jobs, run six at
a time on the same cores, took 5 min 34 s, 1990 s and 32 min CPU (reports/char.md had said 1886 s).
`make spot` takes 410-470 s CPU against 207 s, about a tenth of the full run either way.

## Decks of a cell, run in parallel

One cell at one corner is a set of independent ngspice runs: the probes, one deck per (load group,
speed class) of the table, the pin-capacitance deck and the leakage deck. `char.py` runs them
`CHAR_JOBS` at a time (default: the cores the process may use; one thread per ngspice run, each in a
run folder of its own under `build/char/LAB/CORNER/`), so that a large cell is not one long serial
job. A deck holds at most 18 arcs (`ARC_CHUNK`): a cell with more (the 4:2 compressor, 144 arcs) has
each of its probe, table and capacitance decks cut into chunks, one output's arcs together, of as
few pieces as will do and of sizes one apart (80 sum arcs: five decks of 16). No cell before it has
more than 18 arcs, so their decks, windows and steps are what they were, and their figures are the
same to the last digit (tests/test_char.py runs the kit's xor2_1 one deck at a time and four at
once and compares).

## What make test checks

`char.py spot` re-runs, for every cell at typ but those of the Makefile's SPOT_NOT_IN_TEST (the 4:2
compressor: its spot run alone took five times the CPU of all the others; each such cell is a row of
the list, target spot-every-cell, and `make spot-all` runs it) and for the cells of SPOT_EVERY_CORNER
(inv_x1, xor2_x1, mux2_x1) at slow and fast, the probes, the leakage deck, the pin
capacitance deck and two (load group, slew) cells of the grid (1 fF at 0.0966 ns; 0.0648 and 0.108
pF at 0.3294 ns) with the same instances, windows and steps as the full run, and `flow/libspot.py`
compares them with the Liberty: delays and transitions within 1 % and 0.5 ps, internal energies within
1 %, 0.02 fJ and 0.2 % of C V^2 at the point, leakage within 2 % and 0.01 pW, and each input's
capacitance, rise_capacitance and fall_capacitance within 1 % and 0.01 fF. `tests/test_views.py`
damages each of these in a copy of the Liberty and requires the check to name it, and recomputes
every output's max_capacitance from the Liberty's own tables.

The other cells' slow and fast tables are not simulated again in `make test` (that was two thirds of
`make spot`, about 13 minutes of CPU with 26 cells): each cell of each Liberty carries a comment
`made from:` with the sha256 of its layout (build/geo), the tap's, its schematic and its model, and
`tests/test_views.py` holds every stamp of every corner to the files of the build (flow/liberty.py
stamp_problems). `make` writes a Liberty only from timing runs newer than the extraction of those files,
so a cell changed without a new characterization fails there at every corner; the typ spot runs show
that the decks still give the tables, and tests/benches re-measures slow and fast independently.
