# Independent benches

`.venv/bin/python tests/benches/figures.py OUT.json [--work DIR] [--jobs N] [--only calib,inv_x1,xor3tg_x1,ripple]`
runs hand-written decks (`edge.sp`, `chain.sp`, `shape.sp`, `ripple.tcl`; `string.Template` fields) in
`build/benches/<bench>/` and writes one JSON. It shares no code with `flow/char.py`, `spice.py` or `liberty.py`
(only `flow/libparse.py` reads the Liberty). ngspice: the kit's `.spiceinit` beside each deck, `PDK=ihp-sg13g2`,
one thread, `.option seed=1`; a window that did not settle is retried by count (at most twice), never by time.
Each figure holds `what`, `cell`, `corner`, `point`, `measured`, `liberty`, `ratio` (`ratio_of` says which way), `units`.

| figure | bench | what |
|---|---|---|
| `calib_kit_inv_1_typ` | edge | the kit's `sg13g2_inv_1` (schematic netlist) against the kit's typ Liberty: both delays and transitions, rise/fall_power, rise/fall/mean pin capacitance |
| `inv_x1_power_cap_typ` | edge | `swarl_inv_x1` (extracted) energy per edge and pin A capacitance, kit convention, against `lib/swarl_typ.lib` |
| `xor3tg_x1_A_cap_typ` | edge | `swarl_xor3tg_x1` pin A, B = C = 1 (Y = A): capacitance on a falling and on a rising edge of A |
| `fatg_x1_ripple16_{typ,slow}` | chain + ripple.tcl | CI0 -> CO15 (50-50 %, both edges) of 16 `swarl_fatg_x1` in propagate (A = 1, B = 0), ngspice vs OpenSTA |

Conventions (the kit's, fitted on its inv_1; `calib` checks them every run):
- Table point: 0-based index 2 of both axes, slew 0.174 ns (20-80 %), load 0.039 pF. Delays 50 %-50 %, transitions 20-80 %.
- Input waveform: **not a linear ramp.** A ramp of slew / 0.6 puts inv_1's delays 9-12 % and its transitions 9-16 %
  short at this point (the error follows the diagonal where input slew and output transition are alike). The kit is
  reproduced by a "driver" edge: `shape.sp` records inv_1's own output edges under a step into 0.1 pF (0-20 % lasts
  0.26-0.28 of the 20-80 %, 80-99.8 % lasts 1.6-2.1 of it), scaled so its 20-80 % equals the slew; the rising input
  takes the rising shape, the falling input the falling one. At every slew and the loads 0.0234-0.3 pF this puts
  inv_1's delays and transitions within 2 % of the kit (3 % at the two slowest slews). Single-cell figures use it; each also carries `linear_ramp`.
- Internal energy per edge: mean of the energy drawn from VDD and the energy delivered into VSS (VDD x charge)
  from the start of the input edge to the start of the next, minus C_load V^2 / 2. The load sits on ground, not on
  VSS. Liberty's pJ are shown as fJ. On inv_1 the fit leaves a residue growing with the load (about +2 fJ/pF, 0.3 %
  of C V^2 / 2: the kit's window seems to stop before the output settles; its tables are also non-monotonic by 5-10 %).
- Pin capacitance: charge drawn from the input source during its own 20-80 %, output loaded, over the voltage
  swing in that window; `rise_` on the input's rising edge; `capacitance` = mean of both edges.
- Ripple: a linear ramp (slew / 0.6) into an extracted `swarl_inv_x1` drives CI0; CO15 is loaded by one extracted
  `swarl_inv_x1` input, the sums are open. STA: `ripple.v` of the same instances, `set_case_analysis` for A and B,
  `set_input_transition` = the slew, no SPEF; the delay is arrival(fa15/CO) - arrival(drv/Y).
  `ratio` = STA / ngspice; `transitions` adds the CI0 and CO15 slews of both.

`tests/test_benches.py` checks the calibration (tolerances stated there) and that every figure has finite numbers;
it never asserts Swarl's figures are good: they feed the list of unmet figures.
