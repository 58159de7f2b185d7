# Independent benches

`.venv/bin/python tests/benches/figures.py OUT.json [--work DIR] [--jobs N] [--report MD] [--spec TOML] [--cells A,B]`
runs the chain bench (`chains.py`, `chains.toml`) in `build/benches/<library>_<cell>_<corner>/` and writes one
JSON (`make benches`: `build/benches/figures.json` and `reports/chains.md`). It shares no code with
`flow/char.py`, `spice.py` or `liberty.py` (only `flow/libparse.py` reads the Liberty). ngspice: the kit's
`.spiceinit` beside each deck, `PDK=ihp-sg13g2`, one thread, `.option seed=1`. Each figure holds `what`, `cell`,
`corner`, `point`, `measured`, `liberty`, `ratio` (`ratio_of` says which way), `faults`, `units`. `figures.py`
also holds the helpers the Liberty benches below share (ngspice set-up, port checks, the driver edge of
`shape.sp`, PWL text).

## The chain bench (issue 17)

Every cell the Liberty times (a cell with a `timing` group in `lib/swarl_typ.lib`) as an 8-stage chain (or
the chain's own `stages`: the 4:2 compressor's tree has 4 levels) in its natural use, written in `chains.toml`: which input carries the chain, which output feeds the next
stage, the value each other input holds. A timed cell without a chain, a chain whose inputs are not the
cell's, or whose output does not follow its input at the held values, stops the bench with one line.

| figure | what |
|---|---|
| `<lab>_chain<N>_{typ,slow}` | c0 -> cN of N x `swarl_<lab>`: ngspice on `build/pex/*.spice` against OpenSTA on `lib/swarl_<corner>.lib` |
| `kit_<cell>_chain<N>_{typ,slow}` | the same of the kit's cells (schematic netlists) against the kit's Liberty: what the method reads on a library in use (no aim) |

- Instances (the deck and `chain.v` hold the same): `drv`, the library's smallest inverter, driven by a linear
  ramp of slew / 0.6 (slew: index 2 of its table's slew axis, 0.174 ns); stages `st0`..`st7`, `st<i>`'s chained
  input on `c<i>`, its output on `c<i+1>`; each held input from its own inverter (`hold<i>_<pin>`, input at
  the opposite rail; STA: `set_case_analysis` on the rails' ports); other outputs open; `ld`, one inverter
  input, on `c8`. No wire parasitics in STA (the cells abut); ngspice has the extracted cells.
- Measured: c0 -> c8 delay from the last VDD / 2 crossing of c0 to the last of c8 in the edge's direction
  (a non-monotonic stage is read at its final crossing), per-stage delays, 20-80 % transitions of c0 and c8
  (of the swing between the window's first and last levels), c8's level at the window's end. `fall`: the
  input rises and c0 falls. STA: arrival at `st7/<out>` less arrival at `drv/<out>`, both reports.
- Windows: after each edge, 1.5 x STA's chain delay + 0.3 ns, doubled (at most twice) while c8 moved more than
  0.5 % of VDD over the window's last tenth or an edge did not carry (`settled`); an edge that never carries
  is recorded in `faults` (a row of the unmet list), a window that never settles stops the bench.
- Solver: `tran 1p ... 5p` with `reltol=1e-4`, KLU. A 20 ps ceiling put the inverter chain's delay 1.5 % long
  and its transitions 17 % long against a 1 ps ceiling; 5 ps is within 0.15 %.
- `ratio` = STA / ngspice; the aim (targets.toml `chain-sta`) is 0.95-1.25. `tests/test_chains.py` checks the
  bench (coverage, whole figures, damaged specs, drawn waves); it never judges Swarl's figures.

Conventions the Liberty benches take from the kit (fitted on its inv_1):
- Delays 50 %-50 %, transitions 20-80 %.
- Input waveform: **not a linear ramp.** A ramp of slew / 0.6 puts inv_1's delays 9-12 % and its transitions 9-16 %
  short at slew 0.174 ns, load 0.039 pF (the error follows the diagonal where input slew and output transition are
  alike). The kit is reproduced by a "driver" edge: `shape.sp` records inv_1's own output edges under a step into
  0.1 pF (0-20 % lasts 0.26-0.28 of the 20-80 %, 80-99.8 % lasts 1.6-2.1 of it), scaled so its 20-80 % equals the
  slew (`figures.run_shape`, `figures.edge_wave`); the rising input takes the rising shape, the falling input the
  falling one. At every slew and the loads 0.0234-0.3 pF this puts inv_1's delays and transitions within 2 % of
  the kit (3 % at the two slowest slews).
- Internal energy per edge: mean of the energy drawn from VDD and the energy delivered into VSS (VDD x charge)
  from the start of the input edge to the start of the next, minus C_load V^2 / 2. The load sits on ground, not on
  VSS. Liberty's pJ are shown as fJ. On inv_1 the fit leaves a residue growing with the load (about +2 fJ/pF, 0.3 %
  of C V^2 / 2: the kit's window seems to stop before the output settles; its tables are also non-monotonic by 5-10 %).

## Liberty benches (issue 12): every entry type, every reported figure

    .venv/bin/python tests/benches/libdriver.py [build/benches/liberty.json] [--report reports/benches.md] [--jobs N]
    .venv/bin/python tests/benches/libdriver.py --judge-only          # no simulation: judge the JSON again
    make -f tests/benches/liberty.mk liberty-benches                 # the same through make (or include liberty.mk)

`libdriver.py` (driver) measures, `judge.py` compares, `tests/test_liberty_benches.py` asserts; `libbench.py`
builds the decks (`arcs.sp` with `arc_inst.sp`, `arc_meas.sp`, `cycle_meas.sp`; `leak.sp` with `static_inst.sp`,
`static_meas.sp`), `reports_bench.py` re-measures the reports (`walk.sp`, the GDS). The JSON holds measured
figures only; the Liberty is read when judging (a damaged copy is judged on the same figures, no
re-simulation). What is simulated follows from the Verilog model (Icarus walks every input vector of
`labs/<lab>/cell.v` and of the kit's models, specify blocks taken out), never from the Liberty but its grid.

- Cells: every lab with `cell.cdl` at typ; at slow and fast `SLOW_FAST` in libdriver.py (inv_x1, inv_x4,
  buf_x4, the pass-gate xor3pg_x1 and xnorxor7t_x1 (multi-output), the transmission-gate xor3tg_x1, the
  tie cells); the kit's inv_1, buf_1, xor2_1 (schematic) at all three (calibration).
- Arcs: every (output, related pin, side-input state) the model sensitizes, with its sense. A Liberty
  `timing` group covers the side states its `when` allows; all of them must be sensitized and of its
  `timing_sense`; every sensitized arc must be covered (`arcs`); each output's `function` must equal the
  model (`function`). A `when`-less group beside `when` groups of the same pin (the kit's default arc)
  is compared with the state it copies best.
- Points, each arc: *interior* (index 2, 2), *corner* (largest slew and load), *between* (half-way
  between indices 3 and 4 on both axes; the Liberty interpolated bilinearly, `libparse.interp`). Each with
  the driver edge (the comparison) and a linear ramp of slew / 0.6 (recorded beside it). A cell of more
  than 18 arcs (the 4:2 compressor's 144; no cell before it had more than 18) is benched on a fixed part,
  to keep make test within its time: every arc at the corner point with the driver edge, and every third
  arc of each (input, output) pair, in binary order of the other inputs, at all three points with the
  driver edge and at the interior point with the linear ramp too (`judge.planned_points`,
  `planned_waves`); a planned point that is missing fails, the report names the cell.
- Delays 50 %-50 % of VDD; transitions 20-80 % of the swing the output settled to (the rail; VDD - Vtn
  for a pass-gate high, which creeps up by some mV per decade of time, so its swing and transition depend
  on how long it was held: the windows are in libbench.py).
- Energies per edge: kit convention (above), the loaded output's own edge; held inputs sit on the
  instance's own VDD/VSS behind its ammeters, the switching input's charge is not counted.
- Pin capacitance: the input's charge over its own 20-80 % / 0.6 VDD, every side-input state, all
  outputs loaded with the interior load, worst state, per edge, with a 0.03 ns edge (`CAP_SLEW`): the
  interior-point edge (0.174 ns) does not reproduce the kit (buf_1 1.19-1.43), the 0.03 ns edge gives
  0.91-1.08 over the three kit cells and corners. The interior-point figure is kept beside it. That is
  the kit's convention and what the kit's cells are held to; Swarl's Liberty states another (its header,
  issue 17): the input's charge over its whole edge, from the edge's start to the next one's, / VDD,
  all outputs at the smallest table load (role `capf`, the same decks; `judge.cap_role`), which counts the
  Miller charge a gate draws in a chain (tests/benches/chains.py).
- Leakage: one DC point per input state, VDD x the current drawn from VDD (held-high inputs included),
  against each `leakage_power` group (mean over the states its `when` covers) and `cell_leakage_power`.
- max_capacitance: at the largest slew the output transition is measured at the largest table load (all
  arcs), and on each output's slowest arcs at the smallest load and at 4 x the largest; at the pin's
  max_capacitance (piecewise linear between them) it must not exceed `default_max_transition` (+5 %),
  nor fall below a quarter of it unless max_capacitance is 4 x the largest table load.
- Reports: `compare.md` (typ, 0.1 ns, 10 fF, graded arc, energy from VDD and the switching input over the
  cycle; a linear ramp and the other outputs open reproduce it, the driver shape does not), `swing.md`
  (an Euler circuit over the input cube at mos_ss, 2 fF, 2 ns per vector, levels at each vector's end),
  `area.md` (prBoundary 189/4 of build/gds/<lab>.gds and of the kit's GDS; transistors counted in
  cell.cdl and the kit's netlist).
- Decks: one per slew group of a cell and corner, at most 40 transistors' worth of instances each (a
  deck costs the union of its instances' time steps), every input crossing 50 % at the same instants;
  reltol 1e-4, abstol 1e-12, chgtol 1e-15, steps of at most 1 ns (delays within 0.2 %, transitions
  0.6 %, energies 0.1 fJ of 1 ps-step runs); a window the output did not settle in is run again 3x
  longer, at most twice.

Tolerances and why (from the calibration, in judge.py): delays and transitions 5 %, energies 15 % +
0.2 % of C V^2, leakage 15 % + 0.5 pW, capacitances 10 %, max_capacitance as above, sense/arcs/function
exact; report columns: areas 0.006, delays 3 % or 2 ps, energies 4 % or 0.3 fJ, levels 15 mV.
