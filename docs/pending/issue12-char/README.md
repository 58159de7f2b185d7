# Parked: the characterizer in the kit's conventions (issue 12, items 1 and 5)

A helper's work, not yet in the build. `characterizer.patch` holds its change to flow/char.py,
char_report.py, liberty.py, libspot.py, tests/test_char.py and tests/test_views.py as the session
ended (`git apply docs/pending/issue12-char/characterizer.patch`); `liberty.md` is its draft of
docs/liberty.md. What it does:
- per-edge internal energy as the kit's (mean of VDD's and VSS's energy over the edge, less C V^2/2;
  a 0 V source in series with each instance's VSS);
- rise_capacitance and fall_capacitance each on its own edge (worst over the pin's arcs), capacitance
  their mean;
- max_capacitance per output from its own tables (capped at 4 x 0.3 pF);
- a time step set from the sharpest edge each run holds.

Why it is parked and not landed:
- It was not finished and verified (full characterization, spot check, clean-clone CI) before the
  session ended.
- It still drives the cells with a linear ramp. tests/benches found that the kit's tables need a
  driver-shaped input edge; a linear ramp leaves delays up to 22 % off the benches on the inverters.
- It measures pin capacitance at slew 0.174 ns. The benches' calibration found that the kit's caps
  match a 0.03 ns edge with all outputs loaded, and that at 0.174 ns buf_1 reads 1.19-1.43.

Both points must be settled against tests/benches/judge.py before a full re-characterization. The
unmet list (lib-benches) then shows what is left.
