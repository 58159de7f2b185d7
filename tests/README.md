# tests/: what `make test` runs

`make test` builds what it needs, runs ctest (the engine's unit tests), the spot characterization,
the independent benches and the block flow, then pytest over `tests/test_*.py` (results in
`build/test/junit.xml`), and ends with the list of unmet figures (`flow/unmet.py`). Test inputs the
project writes are in `tests/cases/`, files from elsewhere in `tests/fixtures/`.

## Every threshold and its cases

Each threshold that decides a pass in `make test` or in the grader is registered in
`tests/thresholds/<area>.toml` (format: `flow/thresholds.py`) with the tests that show it failing one
step past the limit (5 nm for geometry, the last stated digit for figures), on each side it has, and
passing at the limit. The table below is written from the register (`flow/thresholds.py --write`);
`tests/test_thresholds.py` fails when it is stale or when a listed test does not exist, and the unmet
list (target `limits-covered`) has a row for every threshold without both cases or whose cases did not
run and pass.

<!-- thresholds table: written by flow/thresholds.py --write; checked by tests/test_thresholds.py -->

400 thresholds in 9 areas; 337 with a failing case one step past and a passing case at the limit, 63 short of one (each a row of the unmet list).

### benches (tests/thresholds/benches.toml)

| id | what | where | limit | sides | one step | fails one step past | passes at the limit | note |
|---|---|---|---|---|---|---|---|---|
| benches.cell_rise | cell_rise: bench / Liberty at each bench point (interior, corner, between) | tests/benches/judge.py:judge_cell -> row (TOL_TIMING) | ratio within 1 ± 0.05 | upper, lower | 0.001 of the ratio | `tests/test_judge_limits.py::test_ratio_one_step_past_fails[cell_rise-upper]`<br>`tests/test_judge_limits.py::test_ratio_one_step_past_fails[cell_rise-lower]` | `tests/test_judge_limits.py::test_ratio_at_the_limit_passes[cell_rise-upper]`<br>`tests/test_judge_limits.py::test_ratio_at_the_limit_passes[cell_rise-lower]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats) |
| benches.cell_fall | cell_fall: bench / Liberty at each bench point (interior, corner, between) | tests/benches/judge.py:judge_cell -> row (TOL_TIMING) | ratio within 1 ± 0.05 | upper, lower | 0.001 of the ratio | `tests/test_judge_limits.py::test_ratio_one_step_past_fails[cell_fall-upper]`<br>`tests/test_judge_limits.py::test_ratio_one_step_past_fails[cell_fall-lower]` | `tests/test_judge_limits.py::test_ratio_at_the_limit_passes[cell_fall-upper]`<br>`tests/test_judge_limits.py::test_ratio_at_the_limit_passes[cell_fall-lower]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats) |
| benches.rise_transition | rise_transition: bench / Liberty at each bench point (interior, corner, between) | tests/benches/judge.py:judge_cell -> row (TOL_TIMING) | ratio within 1 ± 0.05 | upper, lower | 0.001 of the ratio | `tests/test_judge_limits.py::test_ratio_one_step_past_fails[rise_transition-upper]`<br>`tests/test_judge_limits.py::test_ratio_one_step_past_fails[rise_transition-lower]` | `tests/test_judge_limits.py::test_ratio_at_the_limit_passes[rise_transition-upper]`<br>`tests/test_judge_limits.py::test_ratio_at_the_limit_passes[rise_transition-lower]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats) |
| benches.fall_transition | fall_transition: bench / Liberty at each bench point (interior, corner, between) | tests/benches/judge.py:judge_cell -> row (TOL_TIMING) | ratio within 1 ± 0.05 | upper, lower | 0.001 of the ratio | `tests/test_judge_limits.py::test_ratio_one_step_past_fails[fall_transition-upper]`<br>`tests/test_judge_limits.py::test_ratio_one_step_past_fails[fall_transition-lower]` | `tests/test_judge_limits.py::test_ratio_at_the_limit_passes[fall_transition-upper]`<br>`tests/test_judge_limits.py::test_ratio_at_the_limit_passes[fall_transition-lower]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats) |
| benches.rise_capacitance | rise_capacitance of each input: bench (worst side-input state) / Liberty | tests/benches/judge.py:judge_cell -> row (TOL_CAP) | ratio within 1 ± 0.10 | upper, lower | 0.001 of the ratio | `tests/test_judge_limits.py::test_ratio_one_step_past_fails[rise_capacitance-upper]`<br>`tests/test_judge_limits.py::test_ratio_one_step_past_fails[rise_capacitance-lower]` | `tests/test_judge_limits.py::test_ratio_at_the_limit_passes[rise_capacitance-upper]`<br>`tests/test_judge_limits.py::test_ratio_at_the_limit_passes[rise_capacitance-lower]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats) |
| benches.fall_capacitance | fall_capacitance of each input: bench (worst side-input state) / Liberty | tests/benches/judge.py:judge_cell -> row (TOL_CAP) | ratio within 1 ± 0.10 | upper, lower | 0.001 of the ratio | `tests/test_judge_limits.py::test_ratio_one_step_past_fails[fall_capacitance-upper]`<br>`tests/test_judge_limits.py::test_ratio_one_step_past_fails[fall_capacitance-lower]` | `tests/test_judge_limits.py::test_ratio_at_the_limit_passes[fall_capacitance-upper]`<br>`tests/test_judge_limits.py::test_ratio_at_the_limit_passes[fall_capacitance-lower]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats) |
| benches.capacitance | capacitance of each input: bench (worst side-input state; mean of the two edges) / Liberty | tests/benches/judge.py:judge_cell -> row (TOL_CAP) | ratio within 1 ± 0.10 | upper, lower | 0.001 of the ratio | `tests/test_judge_limits.py::test_ratio_one_step_past_fails[capacitance-upper]`<br>`tests/test_judge_limits.py::test_ratio_one_step_past_fails[capacitance-lower]` | `tests/test_judge_limits.py::test_ratio_at_the_limit_passes[capacitance-upper]`<br>`tests/test_judge_limits.py::test_ratio_at_the_limit_passes[capacitance-lower]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats); the capacitance case leaves the pin's rise/fall_capacitance out of the Liberty |
| benches.rise_power.rel | rise_power (internal energy per edge): \|bench − Liberty\|, the relative part | tests/benches/judge.py:judge_cell (TOL_POWER_REL, TOL_POWER_CV2) | 15 % of the Liberty figure + 0.002 × C_load VDD² | upper, lower | 0.001 of the Liberty figure | `tests/test_judge_limits.py::test_power_one_step_past_fails[rise_power-upper-rel]`<br>`tests/test_judge_limits.py::test_power_one_step_past_fails[rise_power-lower-rel]` | `tests/test_judge_limits.py::test_power_at_the_limit_passes[rise_power-upper-rel]`<br>`tests/test_judge_limits.py::test_power_at_the_limit_passes[rise_power-lower-rel]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats); a 4-5 fJ edge at 10 fF |
| benches.rise_power.floor | rise_power: the absolute floor for an energy near zero | tests/benches/judge.py:judge_cell (TOL_POWER_CV2) | 0.002 × C_load × VDD² (+ 15 % of the Liberty figure); 0.0288 fJ at 10 fF, 1.2 V | upper, lower | 0.1 % of the floor | `tests/test_judge_limits.py::test_power_one_step_past_fails[rise_power-upper-floor]`<br>`tests/test_judge_limits.py::test_power_one_step_past_fails[rise_power-lower-floor]` | `tests/test_judge_limits.py::test_power_at_the_limit_passes[rise_power-upper-floor]`<br>`tests/test_judge_limits.py::test_power_at_the_limit_passes[rise_power-lower-floor]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats); the Liberty's energy a tenth of the floor, where the relative part alone would allow 1.5 % of it |
| benches.fall_power.rel | fall_power (internal energy per edge): \|bench − Liberty\|, the relative part | tests/benches/judge.py:judge_cell (TOL_POWER_REL, TOL_POWER_CV2) | 15 % of the Liberty figure + 0.002 × C_load VDD² | upper, lower | 0.001 of the Liberty figure | `tests/test_judge_limits.py::test_power_one_step_past_fails[fall_power-upper-rel]`<br>`tests/test_judge_limits.py::test_power_one_step_past_fails[fall_power-lower-rel]` | `tests/test_judge_limits.py::test_power_at_the_limit_passes[fall_power-upper-rel]`<br>`tests/test_judge_limits.py::test_power_at_the_limit_passes[fall_power-lower-rel]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats); a 4-5 fJ edge at 10 fF |
| benches.fall_power.floor | fall_power: the absolute floor for an energy near zero | tests/benches/judge.py:judge_cell (TOL_POWER_CV2) | 0.002 × C_load × VDD² (+ 15 % of the Liberty figure); 0.0288 fJ at 10 fF, 1.2 V | upper, lower | 0.1 % of the floor | `tests/test_judge_limits.py::test_power_one_step_past_fails[fall_power-upper-floor]`<br>`tests/test_judge_limits.py::test_power_one_step_past_fails[fall_power-lower-floor]` | `tests/test_judge_limits.py::test_power_at_the_limit_passes[fall_power-upper-floor]`<br>`tests/test_judge_limits.py::test_power_at_the_limit_passes[fall_power-lower-floor]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats); the Liberty's energy a tenth of the floor, where the relative part alone would allow 1.5 % of it |
| benches.leakage.rel | leakage_power per `when`: \|bench mean of its states − Liberty\|, the relative part | tests/benches/judge.py:judge_cell (TOL_LEAK, TOL_LEAK_ABS_PW) | 15 % of the Liberty figure + 0.5 pW | upper, lower | 0.001 of the Liberty figure (10 pW at 10 nW) | `tests/test_judge_limits.py::test_leakage_one_step_past_fails[upper-rel]`<br>`tests/test_judge_limits.py::test_leakage_one_step_past_fails[lower-rel]` | `tests/test_judge_limits.py::test_leakage_at_the_limit_passes[upper-rel]`<br>`tests/test_judge_limits.py::test_leakage_at_the_limit_passes[lower-rel]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats) |
| benches.leakage.floor | leakage_power per `when`: the absolute floor for states that leak next to nothing | tests/benches/judge.py:judge_cell (TOL_LEAK_ABS_PW) | 0.5 pW (+ 15 % of the Liberty figure) | upper, lower | 0.1 % of the floor (0.0005 pW) | `tests/test_judge_limits.py::test_leakage_one_step_past_fails[upper-floor]`<br>`tests/test_judge_limits.py::test_leakage_one_step_past_fails[lower-floor]` | `tests/test_judge_limits.py::test_leakage_at_the_limit_passes[upper-floor]`<br>`tests/test_judge_limits.py::test_leakage_at_the_limit_passes[lower-floor]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats); a 2 pW state, 0.8 pW allowed of which the floor is 0.5 |
| benches.cell_leakage_power | cell_leakage_power: bench mean of every state / Liberty | tests/benches/judge.py:judge_cell -> row (TOL_LEAK, ratio only) | ratio within 1 ± 0.15 (no pW floor) | upper, lower | 0.001 of the ratio (10 pW at 10 nW) | `tests/test_judge_limits.py::test_cell_leakage_one_step_past_fails[upper]`<br>`tests/test_judge_limits.py::test_cell_leakage_one_step_past_fails[lower]` | `tests/test_judge_limits.py::test_cell_leakage_at_the_limit_passes[upper]`<br>`tests/test_judge_limits.py::test_cell_leakage_at_the_limit_passes[lower]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats). Unlike the per-state rows this row has no 0.5 pW floor (judge.py passes no ok= to row()); the cases use 10 nW, where a step (10 pW) exceeds the floor, so they hold with or without it |
| benches.max_capacitance.upper | output transition at the pin's max_capacitance and the largest slew (bench curve) | tests/benches/judge.py:maxcap_row | ≤ (1 + TOL_TIMING) = 1.05 × default_max_transition | upper | 0.001 of default_max_transition | `tests/test_judge_limits.py::test_maxcap_one_step_past_fails[upper-past]` | `tests/test_judge_limits.py::test_maxcap_at_the_limit_passes[upper-at]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats) |
| benches.max_capacitance.lower | output transition at max_capacitance: max_capacitance not too small | tests/benches/judge.py:maxcap_row (MAXCAP_FLOOR) | ≥ 0.25 × default_max_transition (unless at the cap) | lower | 0.001 of default_max_transition | `tests/test_judge_limits.py::test_maxcap_one_step_past_fails[lower-past]` | `tests/test_judge_limits.py::test_maxcap_at_the_limit_passes[lower-at]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats) |
| benches.max_capacitance.at_cap | the floor waived when max_capacitance is the characterizer's cap (4 × the largest table load) | tests/benches/judge.py:maxcap_row (at_cap) | \|max_capacitance / cap − 1\| < 0.01 (strict) | upper, lower | 0.001 of the cap | `tests/test_judge_limits.py::test_maxcap_one_step_past_fails[cap-above-past]`<br>`tests/test_judge_limits.py::test_maxcap_one_step_past_fails[cap-below-past]`<br>`tests/test_judge_limits.py::test_maxcap_one_step_past_fails[cap-above-at]`<br>`tests/test_judge_limits.py::test_maxcap_one_step_past_fails[cap-below-at]` | `tests/test_judge_limits.py::test_maxcap_at_the_limit_passes[cap-above-inside]`<br>`tests/test_judge_limits.py::test_maxcap_at_the_limit_passes[cap-below-inside]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats); a strict bound: exactly 1 % off the cap is not waived (cases in fails), the passing cases are one step inside; the transition sits one step below the floor |
| benches.timing_sense | timing_sense of each timing group against the Verilog model; every state its `when` covers sensitized | tests/benches/judge.py:judge_cell | exact | exact | one wrong sense or one covered state that does not switch | `tests/test_judge_limits.py::test_exact_entry_one_off_fails[sense-flipped]`<br>`tests/test_judge_limits.py::test_exact_entry_one_off_fails[sense-non-unate]`<br>`tests/test_judge_limits.py::test_exact_entry_one_off_fails[when-not-sensitized]`<br>`tests/test_liberty_benches.py::test_damaged_swarl_liberty_fails[timing_sense flipped]` | `tests/test_judge_limits.py::test_exact_entry_matching_passes[sense]`<br>`tests/test_judge_limits.py::test_exact_entry_matching_passes[when-sensitized]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats) |
| benches.arcs | every sensitized arc of the Verilog model has a timing group | tests/benches/judge.py:judge_cell | 0 arcs missing | upper | one arc | `tests/test_judge_limits.py::test_exact_entry_one_off_fails[one-arc-missing]` | `tests/test_judge_limits.py::test_exact_entry_matching_passes[every-arc]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats); a NAND2 without its B->Y group |
| benches.function | each output's function against the Verilog truth table | tests/benches/judge.py:judge_cell (expr_eval) | 0 vectors differ | upper | one vector | `tests/test_judge_limits.py::test_exact_entry_one_off_fails[function-one-vector]` | `tests/test_judge_limits.py::test_exact_entry_matching_passes[function]` | on a synthetic cell (tests/test_judge_limits.py builds its liberty.json figures and Liberty text), no simulation; at the limit = 1e-9 of the allowance inside it (binary floats); a NAND2 written as !(A&B)&(A\|B) (A=B=0 differs) against !A\|!B |
| benches.report.w | area.md W µm against the GDS | tests/benches/judge.py:judge_area (TOL_REPORT w) | \|bench − report\| ≤ 0.006 µm | upper, lower | 0.001 µm | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[w-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[w-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[w-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[w-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.h | area.md H µm against the GDS | tests/benches/judge.py:judge_area (TOL_REPORT h) | \|bench − report\| ≤ 0.006 µm | upper, lower | 0.001 µm | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[h-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[h-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[h-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[h-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.area | areas in area.md (cell, kit) and compare.md against the GDS | tests/benches/judge.py:judge_area, judge_compare (TOL_REPORT area) | \|bench − report\| ≤ 0.006 µm² | upper, lower | 0.001 µm² | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[area-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[area-lower]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-area-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-area-lower]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[compare-area-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[compare-area-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[area-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[area-lower]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-area-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-area-lower]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[compare-area-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[compare-area-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.ratio | area ratios in area.md and compare.md | tests/benches/judge.py:judge_area, judge_compare (TOL_REPORT ratio) | \|bench − report\| ≤ 0.006 | upper, lower | 0.001 | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[ratio-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[ratio-lower]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[compare-area-ratio-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[compare-area-ratio-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[ratio-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[ratio-lower]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[compare-area-ratio-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[compare-area-ratio-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.delay_abs | compare.md delays (ours and kit, rise / fall), small delays | tests/benches/judge.py:judge_compare close(m, r, 2 ps, 3 %) | \|bench − report\| ≤ max(2.0 ps, 3 % of the report) | upper, lower | 0.001 ps | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[delay-abs-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[delay-abs-lower]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-delay-abs-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-delay-abs-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[delay-abs-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[delay-abs-lower]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-delay-abs-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-delay-abs-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.delay_rel | compare.md delays, large delays | tests/benches/judge.py:judge_compare close(m, r, 2 ps, 3 %) | \|bench − report\| ≤ max(2.0 ps, 3 % of the report) | upper, lower | 0.001 of the report | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[delay-rel-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[delay-rel-lower]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-delay-rel-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-delay-rel-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[delay-rel-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[delay-rel-lower]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-delay-rel-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-delay-rel-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.delay_ratio | compare.md delay ratio | tests/benches/judge.py:judge_compare (TOL_REPORT delay_ratio) | \|bench − report\| ≤ 0.03 | upper, lower | 0.001 | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[delay-ratio-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[delay-ratio-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[delay-ratio-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[delay-ratio-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.energy_abs | compare.md energies (ours and kit), small energies | tests/benches/judge.py:judge_compare close(m, r, 0.3 fJ, 4 %) | \|bench − report\| ≤ max(0.3 fJ, 4 % of the report) | upper, lower | 0.001 fJ | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[energy-abs-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[energy-abs-lower]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-energy-abs-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-energy-abs-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[energy-abs-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[energy-abs-lower]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-energy-abs-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-energy-abs-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.energy_rel | compare.md energies, large energies | tests/benches/judge.py:judge_compare close(m, r, 0.3 fJ, 4 %) | \|bench − report\| ≤ max(0.3 fJ, 4 % of the report) | upper, lower | 0.001 of the report | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[energy-rel-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[energy-rel-lower]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-energy-rel-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-energy-rel-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[energy-rel-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[energy-rel-lower]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-energy-rel-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-energy-rel-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.energy_ratio | compare.md energy ratio | tests/benches/judge.py:judge_compare (TOL_REPORT energy_ratio) | \|bench − report\| ≤ 0.04 | upper, lower | 0.001 | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[energy-ratio-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[energy-ratio-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[energy-ratio-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[energy-ratio-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.kit_sim | compare.md 'kit sim / Liberty' | tests/benches/judge.py:judge_compare (TOL_REPORT kit_sim_lib) | \|bench − report\| ≤ 0.02 | upper, lower | 0.001 | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-sim-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[kit-sim-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-sim-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[kit-sim-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.level | swing.md worst high and low levels (after 2 ns) and settled levels (DC) | tests/benches/judge.py:judge_swing (TOL_REPORT level_v) | \|bench − report\| ≤ 0.015 V | upper, lower | 0.001 V | `tests/test_judge_limits.py::test_report_figure_one_step_past_fails[level-high-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[level-high-lower]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[level-low-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[level-low-lower]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[settled-high-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[settled-high-lower]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[settled-low-upper]`<br>`tests/test_judge_limits.py::test_report_figure_one_step_past_fails[settled-low-lower]` | `tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[level-high-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[level-high-lower]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[level-low-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[level-low-lower]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[settled-high-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[settled-high-lower]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[settled-low-upper]`<br>`tests/test_judge_limits.py::test_report_figure_at_the_limit_passes[settled-low-lower]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.T | area.md transistor counts (cell and kit) | tests/benches/judge.py:judge_area | exact | exact | one transistor | `tests/test_judge_limits.py::test_report_exact_column_one_off_fails[T]`<br>`tests/test_judge_limits.py::test_report_exact_column_one_off_fails[kit-T]` | `tests/test_judge_limits.py::test_report_exact_column_matching_passes[T]`<br>`tests/test_judge_limits.py::test_report_exact_column_matching_passes[kit-T]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.report.logic | swing.md logic column against the walk bench | tests/benches/judge.py:judge_swing | exact | exact | yes/no | `tests/test_judge_limits.py::test_report_exact_column_one_off_fails[logic]` | `tests/test_judge_limits.py::test_report_exact_column_matching_passes[logic]` | a synthetic area.md, swing.md and compare.md row stating exactly what a synthetic bench measured (kit cell sg13g2_inv_1, judged against the kit's typ Liberty), one figure moved; at the limit = 1e-9 inside |
| benches.settle.rail | a level near a rail: its distance from the rail, or its motion over the last tenth of the window | tests/benches/libbench.py:settled (RAIL_SETTLE) | < 5e-4 × VDD | upper | 0.1 % of the limit | `tests/test_judge_limits.py::test_settle_one_step_past_not_settled[rail-distance]`<br>`tests/test_judge_limits.py::test_settle_one_step_past_not_settled[rail-motion]` | `tests/test_judge_limits.py::test_settle_one_step_inside_settled[rail-distance]`<br>`tests/test_judge_limits.py::test_settle_one_step_inside_settled[rail-motion]` | tests/benches/libbench.py:settled, a pure function; the bound is strict (<), so the at-limit case is one step inside; an instance that never settles is retried and then stops `make liberty-benches` (BenchError) |
| benches.settle.weak | a level away from the rails (a pass-gate high): its motion over the last tenth of the window | tests/benches/libbench.py:settled (WEAK_SETTLE) | < 1e-2 × VDD | upper | 0.1 % of the limit | `tests/test_judge_limits.py::test_settle_one_step_past_not_settled[weak-motion]` | `tests/test_judge_limits.py::test_settle_one_step_inside_settled[weak-motion]` | tests/benches/libbench.py:settled, a pure function; the bound is strict (<), so the at-limit case is one step inside; an instance that never settles is retried and then stops `make liberty-benches` (BenchError) |
| benches.settle.load | the max_capacitance and pin-capacitance instances: the level's motion over the last tenth of the window | tests/benches/libbench.py:settled (roles maxcap, cap) | < 0.01 × VDD | upper | 0.1 % of the limit | `tests/test_judge_limits.py::test_settle_one_step_past_not_settled[maxcap-motion]`<br>`tests/test_judge_limits.py::test_settle_one_step_past_not_settled[cap-motion]` | `tests/test_judge_limits.py::test_settle_one_step_inside_settled[maxcap-motion]`<br>`tests/test_judge_limits.py::test_settle_one_step_inside_settled[cap-motion]` | tests/benches/libbench.py:settled, a pure function; the bound is strict (<), so the at-limit case is one step inside; an instance that never settles is retried and then stops `make liberty-benches` (BenchError) |
| benches.settle.retries | windows tried again three times longer before a BenchError | tests/benches/libbench.py (RETRIES) | 2 retries | upper | one retry | **none** | **none** | decided inside a simulation run (run_instances): a case needs an instance that settles only on the third retry; none |
| benches.direction | each measured output goes to the side the Verilog model says (else the instance has no result) | tests/benches/libbench.py (levels against VDD / 2) | VDD / 2 | rule | one wrong side | **none** | **none** | decided on ngspice's measurements inside the bench run; no case without a simulation |
| benches.chains.settle | the chain bench's last stage settled: it moved at most 0.5 % of VDD over the window's last tenth (window doubled at most twice, then BenchError) | tests/benches/chains.py:settled (STILL) | 0.005 VDD | upper | 0.1 mV | `tests/test_chains.py::test_one_edge_moving_just_past_the_limit_asks_for_a_longer_window[fall]`<br>`tests/test_chains.py::test_one_edge_moving_just_past_the_limit_asks_for_a_longer_window[rise]`<br>`tests/test_chains.py::test_an_edge_that_did_not_carry_is_a_fault_not_settled` | `tests/test_chains.py::test_one_edge_moving_at_the_limit_is_settled[fall]`<br>`tests/test_chains.py::test_one_edge_moving_at_the_limit_is_settled[rise]` | on drawn edge figures; the windows of the build's run are in each figure's point.window_ns |
| benches.chains.spec | the chain bench's spec: a chain for every cell the Liberty times, even stages, held values 0 or 1, every input chained or held, the output follows the input | tests/benches/chains.py:load_spec, check_chain, chain_figures | every timed cell; the output follows the input | rule | one damage | `tests/test_chains.py::test_damaged_spec_stops_the_bench[a cell left out]`<br>`tests/test_chains.py::test_damaged_spec_stops_the_bench[odd stages]`<br>`tests/test_chains.py::test_a_chain_that_cannot_carry_stops_the_bench[swarl_nand2_x1-{ B = 0 }-does not follow A]` | `tests/test_chains.py::test_every_timed_cell_has_both_corners`<br>`tests/test_chains.py::test_driver_runs_a_chosen_chain` | damaged copies of tests/benches/chains.toml, run through figures.py |
| benches.chains.figures | the chain figures: finite and positive, ratio = Liberty / measured, stage delays summing to the chain's, both edges either measured or a fault, transitions positive | tests/test_chains.py:figure_problems | ratio rel 1e-3 (abs 1e-4); > 0; stages sum within 2e-5 ns per stage | rule | one damage | `tests/test_chains.py::test_a_damaged_figure_is_found[ratio inverted]`<br>`tests/test_chains.py::test_a_damaged_figure_is_found[ratio 0.2 % off]`<br>`tests/test_chains.py::test_a_damaged_figure_is_found[a delay negative]`<br>`tests/test_chains.py::test_a_damaged_figure_is_found[an edge gone]`<br>`tests/test_chains.py::test_a_damaged_figure_is_found[a stage dropped]`<br>`tests/test_chains.py::test_a_damaged_figure_is_found[a transition zero]` | `tests/test_chains.py::test_figures_are_whole_and_consistent` | damaged copies of the build's own inverter-chain figure at typ; the same figure undamaged has no problem |
| benches.calibration | the kit's inv_1, buf_1, xor2_1 against the kit's Liberty: no comparison off (the tolerances above) | tests/test_liberty_benches.py::test_calibration_reproduces_kit_liberty | 0 comparisons off | upper | one damage | `tests/test_liberty_benches.py::test_damaged_kit_liberty_fails[timing_sense flipped]` | `tests/test_liberty_benches.py::test_calibration_reproduces_kit_liberty[typ]`<br>`tests/test_liberty_benches.py::test_calibration_reproduces_kit_liberty[slow]`<br>`tests/test_liberty_benches.py::test_calibration_reproduces_kit_liberty[fast]` | the failing case is a damaged copy of the kit's Liberty judged by the same judge_liberty; the passing runs have no row off (0, the limit) |
| benches.calibration.maxcap_excuse | a kit max_capacitance row over the limit is accepted when the bench is within TOL_TIMING of the kit's own tables there and those are over the limit | tests/test_liberty_benches.py::test_calibration_reproduces_kit_liberty | \|bench / tables − 1\| ≤ 0.05 | upper, lower | 0.001 | **none** | **none** | decided in the test on the measured kit figures (slow xor2_1); no case |
| benches.rise_fall_told_apart | interior kit rows whose measurement lies beyond the tolerance from the other edge's table | tests/test_liberty_benches.py::test_calibration_tells_rise_from_fall | ≥ half of the rows | lower | one row | **none** | **none** | a property of the measured kit figures; no case |
| benches.measured | every lab and corner measured, the kinds of cells at slow/fast, every result finite, roles and waves | tests/test_liberty_benches.py::test_every_cell_and_corner_measured | exact | rule | one missing | **none** | `tests/test_liberty_benches.py::test_every_cell_and_corner_measured` | no damaged liberty.json case |
| benches.judged | every Swarl cell and entry type judged at each corner | tests/test_liberty_benches.py::test_swarl_liberty_is_judged_on_every_entry | exact | rule | one missing | **none** | `tests/test_liberty_benches.py::test_swarl_liberty_is_judged_on_every_entry[typ]`<br>`tests/test_liberty_benches.py::test_swarl_liberty_is_judged_on_every_entry[slow]`<br>`tests/test_liberty_benches.py::test_swarl_liberty_is_judged_on_every_entry[fast]` | no case with an entry type left out |
| benches.report_rows | figures of each report checked | tests/test_liberty_benches.py::test_report_figures_remeasured | > 20 rows per report | lower | one row | **none** | **none** | the real reports hold far more rows; no short report case |

### block (tests/thresholds/block.toml)

| id | what | where | limit | sides | one step | fails one step past | passes at the limit | note |
|---|---|---|---|---|---|---|---|---|
| block.spec | block/constraints.toml can be followed: a typ corner, every key, rule files and SDCs present, one rule set, rc_scale 1.0 | block/run.py:load_spec (stage spec) | exact | rule | one key or file wrong | `tests/test_constraints.py::test_run_refuses_a_spec_it_cannot_follow[<lambda>-no [corner.typ]]`<br>`tests/test_constraints.py::test_run_refuses_a_spec_it_cannot_follow[<lambda>-not found]`<br>`tests/test_constraints.py::test_run_refuses_a_spec_it_cannot_follow[<lambda>-not found (no fall-back)]`<br>`tests/test_constraints.py::test_run_refuses_a_spec_it_cannot_follow[<lambda>-different parasitics]`<br>`tests/test_constraints.py::test_run_refuses_rules_outside_a_present_kit` | `tests/test_constraints.py::test_run_reads_the_spec`<br>`tests/test_block_stages.py::test_sound_run_passes_the_stage[spec]` | Existing cases of tests/test_constraints.py (issue 13, part 2). |
| block.prep | every cell's model (lib/swarl.v) agrees with its schematic's truth table | block/prep.py (cells.py Library.disagree); stage prep, critical | 0 disagreeing cells | upper | 1 cell | `tests/test_block_stages.py::test_model_disagreeing_with_schematic_fails_prep` | `tests/test_block_stages.py::test_sound_run_passes_the_stage[prep]` | A models copy in which swarl_xor2_x1 computes XNOR (SWARL_LEF/SWARL_MODELS): prep fails naming it and the flow stops. |
| block.netlist | block/swarl_block.v is what block/gen_netlist.py generates | block/run.py stage netlist (ok: gen.read_text() == netlist.read_text()) | exact text | rule | one gate changed | `tests/test_block_stages.py::test_netlist_gate_changed_fails_netlist` | `tests/test_block_stages.py::test_sound_run_passes_the_stage[netlist]` |  |
| block.sim | vectors on which the netlist (with the cells' models) differs from block/golden.v: 16 corners + 20000 random (seed 1) | block/run.py stage sim (block/tb.v; ok: 'PASS:' in the log) | 0 vectors | upper | 1 vector | `tests/test_block_stages.py::test_golden_one_vector_off_fails_sim`<br>`tests/test_block_stages.py::test_netlist_gate_changed_fails_sim` | `tests/test_block_stages.py::test_golden_as_committed_passes_sim`<br>`tests/test_block_stages.py::test_sound_run_passes_the_stage[sim]` | One step: a golden copy whose `zero` is 1 on the all-ones vector only (FAIL: 1 of 20016; the stage's command, as run.py has golden.v's path fixed). Realistic: one xor2 of a netlist copy made an xnor2, through run.py (all vectors differ). |
| block.liberty | the spec's Liberty files hold every cell of the netlist | block/run.py stage liberty (critical) | 0 cells missing | upper | 1 cell | `tests/test_block_stages.py::test_cell_not_in_liberty_fails_liberty` | `tests/test_block_stages.py::test_sound_run_passes_the_stage[liberty]` |  |
| block.pnr | detailed routing: the last 'Number of violations' of the router log (with 'Complete detail routing' and the DEF written) | block/run.py stage pnr (ok lambda in main(); critical) | 0 violations | upper | 1 violation | `tests/test_block_stages.py::test_router_violation_fails_pnr` | `tests/test_block_stages.py::test_sound_run_passes_the_stage[pnr]` | run.py on a scratch build with `openroad` for pnr.tcl replaced by a script printing the real router log (last count 0, or set to 1) and leaving the real DEF and .odb. |
| block.place | legal placement (pnr.tcl's check_placement: an OpenROAD error stops the script) | block/pnr.tcl (stage pnr exit status) | exact | rule | one cell off its site | **none** | `tests/test_block.py::test_every_stage_passed` | A failing case needs a real OpenROAD run of pnr.tcl on an illegal placement (the stage costs about 30 s); not made. |
| block.antenna.data | the routed cells' antenna data equal the cell LEF's; every input has ANTENNAGATEAREA, every output ANTENNADIFFAREA; check_antennas checked every input | block/antenna.tcl + block/run.py stage antenna ('PASS antenna:', 'Found 0 net/pin violations') | 0 pins differing or lacking | upper | 1 pin | `tests/test_block_stages.py::test_input_without_antenna_gate_area_fails_antenna` | `tests/test_block_stages.py::test_sound_run_passes_the_stage[antenna]` | The real antenna.tcl on the routed .odb with a cell LEF copy lacking swarl_inv_x1 A's ANTENNAGATEAREA: 'differ ... on 1 pins'. (An input without gate area in the routed design itself would need a routing run with that LEF.) |
| block.antenna.ratio | check_antennas: every net's antenna ratio within the kit's limit | block/antenna.tcl (check_antennas), block/run.py stage antenna | 0 violations (ratio <= the kit's required ratio) | upper | 1 violation | **none** | `tests/test_block_stages.py::test_sound_run_passes_the_stage[antenna]` | The block's highest ratio is 7.3 % of its limit; a violating net needs a long wire on a routed design (a routing run). Not made. |
| block.rows.tapgap | centre-to-centre distance of neighbouring taps in a row | block/check_def.py (max(gaps) > pitch + 1e-9; pitch = tap.pitch of tech/swarl7t.tech, from run.py) | 36 um | upper | 5 nm | `tests/test_block_stages.py::test_rows_taps_one_step_past_the_pitch_fail` | `tests/test_block_stages.py::test_rows_taps_at_the_pitch_pass` | A DEF copy with its first row rebuilt (end tap, fill, tap, fill, end tap): taps 36.000 um apart pass, 36.005 um fail (the tap is then 5 nm off its site, which the abutment rule also names). On the 0.48 um site grid the first legal distance past the pitch is 36.48 um, which no 79-site row holds. |
| block.rows.abut | cells of a row abut: each starts where the previous ends | block/check_def.py (x != pos: gap or overlap) | exact (DEF units) | exact | 5 nm | `tests/test_block_stages.py::test_rows_rule_broken_once_fails[shift]` | `tests/test_block_stages.py::test_rows_of_the_block_pass` | One cell moved 5 nm: a gap before it and an overlap after it (both sides in one case). |
| block.rows.end | a row's cells end at the row's end | block/check_def.py (pos != x1) | exact (DEF units) | exact | 5 nm | `tests/test_block_stages.py::test_rows_rule_broken_once_fails[end_long]`<br>`tests/test_block_stages.py::test_rows_rule_broken_once_fails[end_short]` | `tests/test_block_stages.py::test_rows_of_the_block_pass` | check_def prints positions with 2 decimals: the 5 nm case reads 'cells end at 40.80, row at 40.80' (proposed: 3 decimals). |
| block.rows.endtap | each row starts and ends with swarl_tap | block/check_def.py | exact | rule | the end tap and its neighbour exchanged | `tests/test_block_stages.py::test_rows_rule_broken_once_fails[first_not_tap]` | `tests/test_block_stages.py::test_rows_of_the_block_pass` |  |
| block.rows.foreign | every component is a swarl_ macro of the cell LEF | block/check_def.py | 0 foreign cells | upper | 1 cell | `tests/test_block_stages.py::test_rows_rule_broken_once_fails[foreign]` | `tests/test_block_stages.py::test_rows_of_the_block_pass` |  |
| block.rows.empty | every row holds cells | block/check_def.py | >= 1 cell per row | lower | 1 row emptied | `tests/test_block_stages.py::test_rows_rule_broken_once_fails[empty]` | `tests/test_block_stages.py::test_rows_of_the_block_pass` |  |
| block.gds | every placed macro has a layout in the cell GDS folder | block/def2gds.py (exit 1); block/run.py stage gds, critical | 0 macros without layout | upper | 1 macro | `tests/test_block_stages.py::test_placed_macro_without_layout_fails_gds` | `tests/test_block_stages.py::test_sound_run_passes_the_stage[gds]` |  |
| block.drc | the kit's DRC (main + extra rules, no density) on the routed block GDS | block/run.py stage drc (flow/drc.py:run_drc, clean = no marker) | 0 markers (M1.b: Metal1 space >= 0.18 um) | upper | 5 nm | `tests/test_block_stages.py::test_block_drc_metal1_one_step_too_close_fails` | `tests/test_block_stages.py::test_block_drc_metal1_at_the_rule_passes` | Inventory DRC-G6. One DRC run of the whole block with two Metal1 shapes in a fill cell: 0.175 um from a rail (every marker M1.b, at it) and 0.180 um from the other rail (no marker). About 40 s on one core. |
| block.cdl | the block's schematic can be written: every instance with signal pins has a schematic | block/netlist2cdl.py (exit 1); block/run.py stage cdl | 0 instances without schematic | upper | 1 instance | **none** | `tests/test_block_stages.py::test_sound_run_passes_the_stage[cdl]` | Every library cell with signal pins has labs/<lab>/cell.cdl; a failing case needs a cell without one (a scratch library through SWARL_LEF/SWARL_MODELS). Not made. |
| block.sta | STA at each corner said something: a WORST and a LIMITS line, no Error | block/run.py stages sta_typ, sta_slow, sta_fast (ok lambda in main()) | exact | rule | no SPEF from the router | `tests/test_block_stages.py::test_missing_spef_fails_sta` | `tests/test_block_stages.py::test_sound_run_passes_the_stage[sta_typ]`<br>`tests/test_block_stages.py::test_sound_run_passes_the_stage[sta_slow]`<br>`tests/test_block_stages.py::test_sound_run_passes_the_stage[sta_fast]` | The slack is not a stage verdict (see block.slack). |
| block.slack | worst slack of the block at each STA corner (unmet list only: make test does not fail on it) | flow/unmet.py:m_block_slack (slack >= min, targets.toml block-slack) | 0.000 ns | lower | 0.001 ns | `tests/test_constraints.py::test_unmet_rows_follow_slack_and_limits` | `tests/test_unmet.py::test_block_slack_row_moves_both_ways` | Both tests hold both cases (-0.001 ns unmet, 0.000 ns met; fast and typ corners); one is listed on each side. |
| block.stages | the flow ran its sign-off stages (sim, pnr, rows, gds, drc, lvs, lvs_flat, sta*) and every stage passed | tests/test_block.py::test_signoff_stages_ran, ::test_every_stage_passed (build/block/summary.json) | exact | rule | one stage missing or failed | **none** | `tests/test_block.py::test_signoff_stages_ran`<br>`tests/test_block.py::test_every_stage_passed` | The checks read the real summary inside the tests; each stage's own verdict has its failing case above. |
| block.libpath | the block read lib/swarl_{typ,slow}.lib, not a placeholder | tests/test_block.py::test_block_uses_our_liberty_not_the_placeholder | exact | rule | another Liberty path | **none** | `tests/test_block.py::test_block_uses_our_liberty_not_the_placeholder` | Reads build/block/summary.json inside the test; no damaged summary is given to it. |
| block.cells | the netlist uses every logic macro of the LEF but those lib/swarl_typ.lib marks dont_use, and none of those | tests/test_block.py::test_netlist_uses_every_cell | 0 macros unused, 0 dont_use cells used | upper | 1 macro | **none** | `tests/test_block.py::test_netlist_uses_every_cell` | Reads block/swarl_block.v and lib/swarl.lef inside the test; no damaged copy is given to it. |
| block.rtl.equiv | vectors on which an RTL block's mapped netlist (either library, either script; and the Swarl block's routed netlist) differs from its RTL on any output: every input combination up to 16 input bits, else all-0, all-1, 2000 random (seed 15) and 2000 near-equal ones | block/equiv.py:compare (exit 1, 'K of N vectors differ'); block/run.py stages sim and sim_routed | 0 mismatching vectors | upper | 1 vector: the first full adder's S and CO exchanged, one gate made its complement, or a comparator wrong only on equal operands whose low nibble is 5 | `tests/test_rtl_synth.py::test_equiv_fails_on_full_adder_outputs_exchanged[addsub12]`<br>`tests/test_rtl_synth.py::test_equiv_fails_on_full_adder_outputs_exchanged[mul6]`<br>`tests/test_rtl_synth.py::test_equiv_fails_on_one_gate_complemented[addsub12-swarl]`<br>`tests/test_rtl_synth.py::test_equiv_fails_on_one_gate_complemented[addsub12-kit]`<br>`tests/test_rtl_synth.py::test_equiv_fails_on_one_gate_complemented[alu8-swarl]`<br>`tests/test_rtl_synth.py::test_equiv_fails_on_one_gate_complemented[alu8-kit]`<br>`tests/test_rtl_synth.py::test_near_equal_vectors_find_an_equal_only_fault`<br>`tests/test_blocks.py::test_routed_netlist_with_one_cell_changed_differs_from_rtl` | `tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-kit-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-kit-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-kit-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-kit-arith]` | One step past: equiv.py exits 1 (MISMATCH) on the changed netlists. test_near_equal_vectors_find_an_equal_only_fault also shows that the random vectors alone miss the fault and that the fault-free comparator is equal; test_routed_netlist_with_one_cell_changed_differs_from_rtl also finds the routed netlist as it is equal (both listed one step past only: a node is on one side). |
| block.rtl.library_only | an RTL block's mapped netlist is of one library only: every instance a cell of that library's Liberty named with its prefix (swarl_ or sg13g2_), at least one, no logic left outside cells and no assign left | block/synth.py:netlist_problems, assigns (synthesize raises SynthError) | 0 cells of another library, 0 assigns | upper | one instance made the other library's xor2; one assign added | `tests/test_rtl_synth.py::test_library_check_fails_on_one_cell_of_the_other_library[swarl-sg13g2_xor2_1]`<br>`tests/test_rtl_synth.py::test_library_check_fails_on_one_cell_of_the_other_library[kit-swarl_xor2_x1]`<br>`tests/test_rtl_synth.py::test_assign_left_is_seen` | `tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-kit-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-kit-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-kit-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-kit-arith]`<br>`tests/test_rtl_synth.py::test_constants_get_tie_cells_and_pass_throughs_buffers[swarl]`<br>`tests/test_rtl_synth.py::test_constants_get_tie_cells_and_pass_throughs_buffers[kit]` | The tie and buffer cases: constant outputs become the library's tie cells and pass-through outputs its buffer, so no assign is left. |
| block.rtl.adder_cells | the arith script on Swarl puts full or half adder cells (swarl_mfa_x1, swarl_ha_x1) into addsub12 and mul6 | tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl (block/synth.py arith script, block/rtl/swarl_fa_map.v) | ≥ 1 adder cell | lower | 0 adder cells | `tests/test_rtl_synth.py::test_adder_check_fails_on_the_plain_script` | `tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-swarl-arith]` | One step past: addsub12 from the plain script holds 0 adder cells (abc builds its adders from majority and XOR3 cells), which the count adder_cells() the main case uses gives as 0. |
| block.rtl.area_sum | block/synth.py's cell_area_um2 is the Liberty area of every instance of the netlist | tests/test_rtl_synth.py::test_area_sums_every_instance (block/synth.py:synthesize stats) | within 0.001 µm² | upper, lower | 0.001 µm² | `tests/test_rtl_synth.py::test_area_sum_one_instance_off_differs[one-instance-more]`<br>`tests/test_rtl_synth.py::test_area_sum_one_instance_off_differs[one-instance-less]` | `tests/test_rtl_synth.py::test_area_sums_every_instance` | mul6, Swarl, arith: the stats' sum against the netlist's instances within 0.001 um2; one instance (the smallest cell) more or less differs by far more. |
| block.rtl.bad_input | block/synth.py and block/equiv.py refuse what they cannot run: a missing RTL file, an unknown library, script or corner, Yosys's own error, the netlist's cell models not given | block/synth.py main (SynthError), block/equiv.py main (EquivError) | exit 2, one line on stderr, no output file | rule | one argument wrong | `tests/test_rtl_synth.py::test_synth_refuses_bad_input_in_one_line[no-rtl]`<br>`tests/test_rtl_synth.py::test_synth_refuses_bad_input_in_one_line[nokit]`<br>`tests/test_rtl_synth.py::test_synth_refuses_bad_input_in_one_line[script]`<br>`tests/test_rtl_synth.py::test_synth_refuses_bad_input_in_one_line[corner]`<br>`tests/test_rtl_synth.py::test_synth_refuses_bad_input_in_one_line[yosys]`<br>`tests/test_rtl_synth.py::test_equiv_cannot_run_without_the_netlists_models` | `tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[addsub12-kit-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[alu8-kit-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[cmp16-kit-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-swarl-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-swarl-arith]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-kit-plain]`<br>`tests/test_rtl_synth.py::test_block_maps_onto_one_library_and_equals_rtl[mul6-kit-arith]` | At the limit: the same commands with every argument right exit 0 (the mapping cases). |
| block.rtl.signoff | the RTL block make test runs (BLOCK_TEST_DESIGN of block/Makefile.inc, its script): Swarl ran its 15 stages and the kit its 9 (no more, no fewer), every one passed; the Swarl block's LVS deep, matched, pins bound; DRC clean; Icarus EQUAL before and after routing | tests/test_blocks.py (build/blocks/<design>/<lib>_<script>/summary.json, lvs.json, drc.json, sim.log, sim_routed.log; block/run.py's stage verdicts) | exact | rule | one stage missing or failed; the routed netlist one cell changed | `tests/test_blocks.py::test_routed_netlist_with_one_cell_changed_differs_from_rtl` | `tests/test_blocks.py::test_block_ran_every_stage_and_passed[swarl-stages0]`<br>`tests/test_blocks.py::test_block_ran_every_stage_and_passed[kit-stages1]`<br>`tests/test_blocks.py::test_swarl_block_signoff_is_the_kits_decks_in_deep_mode` | The checks read the real run inside the tests; no damaged summary is given to them. The stages' own verdicts have their failing cases in block.* and lvs.* (the same block/run.py stages on swarl_block); sim_routed's one step past is the routed netlist with one cell changed (also in block.rtl.equiv). |
| block.rtl.report_repeat | the block make test runs against the committed reports/blocks.json, each library: cells, cell types, cell area, core area, FA/HA cells and stages_ok equal; each corner's delay within 2 % | block/blocks_report.py:differences (delay_rel 0.02) | equal counts, areas and sign-off; \|delay / committed - 1\| ≤ 2 % | upper, lower, exact | one cell; 0.001 µm² of core; delay x1.0201 (typ, upper) or x0.9799 (slow, lower); stages_ok false | `tests/test_blocks.py::test_report_comparison_fails_one_step_past[cells-<lambda>]`<br>`tests/test_blocks.py::test_report_comparison_fails_one_step_past[core_um2-<lambda>]`<br>`tests/test_blocks.py::test_report_comparison_fails_one_step_past[delay typ-<lambda>]`<br>`tests/test_blocks.py::test_report_comparison_fails_one_step_past[delay slow-<lambda>]`<br>`tests/test_blocks.py::test_report_comparison_fails_one_step_past[stages_ok-<lambda>]` | `tests/test_blocks.py::test_blocks_repeat_the_committed_report` | Each one-step-past case first checks a copy of the committed figures at the limit (typ x1.02, slow and fast x0.98): no difference; one step past names only the changed field. test_blocks_repeat_the_committed_report is this run's figures against the report. |
| block.rtl.report_complete | reports/blocks.json holds every design of block/rtl with both scripts, both libraries and their ratios; reports/blocks.md states each row (cells Swarl / kit, the area ratio) | tests/test_blocks.py::test_report_states_every_design_with_both_libraries_and_scripts | every design x script x library; cell_area ratio = Swarl / kit within 0.0001 | rule | one design, script or library missing | `tests/test_blocks.py::test_report_missing_a_part_is_named[design]`<br>`tests/test_blocks.py::test_report_missing_a_part_is_named[script]`<br>`tests/test_blocks.py::test_report_missing_a_part_is_named[kit]`<br>`tests/test_blocks.py::test_report_missing_a_part_is_named[ratio]`<br>`tests/test_blocks.py::test_report_missing_a_part_is_named[md-row]` | `tests/test_blocks.py::test_report_states_every_design_with_both_libraries_and_scripts` | report_problems() on the committed report (at the limit) and on copies with one design, one script, one library's run or reports/blocks.md's row removed, or the area ratio 0.0002 off: each is named. |
| block.kit_sdc | block/block_kit.sdc (the kit's blocks) holds block/constraints.toml's values at each corner, with [library.kit]'s driving cell and pin | tests/test_constraints.py:differences against kit_spec(SPEC) | exact | exact, rule | Swarl's driving cell (swarl_buf_x4) in place of sg13g2_buf_4 | `tests/test_constraints.py::test_kit_sdc_matches_spec[fast]`<br>`tests/test_constraints.py::test_kit_sdc_matches_spec[slow]` | `tests/test_constraints.py::test_kit_sdc_matches_spec[typ]` | Each corner's case holds both: the committed SDC against the spec at that corner (at the limit: no difference) and a copy with Swarl's driving cell, named as io.driving_cell (one step past). A node is listed on one side only: typ at the limit, fast and slow one step past. The numbers are compared by the same differences() whose one-step cases run on block/block.sdc (test_sdc_value_moved_by_one_step_is_named). |
| block.kit_liberty | [library.kit.liberty] names, per corner, a kit Liberty whose nom_voltage and nom_temperature are the corner's | tests/test_constraints.py::test_kit_liberty_is_each_corners_operating_point | exact | exact | another corner's Liberty named (e.g. the slow one, 1.08 V and 125 C, for typ) | `tests/test_constraints.py::test_kit_liberty_of_another_corner_is_named` | `tests/test_constraints.py::test_kit_liberty_is_each_corners_operating_point` | kit_liberty_problems() on the spec (at the limit) and on a copy that names the slow corner's kit Liberty for typ (one step past): typ is named. |

### char (tests/thresholds/char.toml)

| id | what | where | limit | sides | one step | fails one step past | passes at the limit | note |
|---|---|---|---|---|---|---|---|---|
| char.cal.cell_rise | charcal: the characterizer's cell_rise on the kit's inv_1, buf_1, xor2_1 / the kit's Liberty | flow/charcal.py:off (TOL) | ratio within 1 ± 0.03 | upper, lower | 0.001 of the ratio | `tests/test_charcal.py::test_tolerance_edges[cell_rise]` | `tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[cell_rise-upper]`<br>`tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[cell_rise-lower]` | test_tolerance_edges fails one step past on both sides (it also checks the limit, within 1e-12); the at-limit cases, 1e-9 of the tolerance inside, are separate nodes in tests/test_judge_limits.py |
| char.cal.cell_fall | charcal: the characterizer's cell_fall on the kit's inv_1, buf_1, xor2_1 / the kit's Liberty | flow/charcal.py:off (TOL) | ratio within 1 ± 0.03 | upper, lower | 0.001 of the ratio | `tests/test_charcal.py::test_tolerance_edges[cell_fall]` | `tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[cell_fall-upper]`<br>`tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[cell_fall-lower]` | test_tolerance_edges fails one step past on both sides (it also checks the limit, within 1e-12); the at-limit cases, 1e-9 of the tolerance inside, are separate nodes in tests/test_judge_limits.py |
| char.cal.rise_transition | charcal: the characterizer's rise_transition on the kit's inv_1, buf_1, xor2_1 / the kit's Liberty | flow/charcal.py:off (TOL) | ratio within 1 ± 0.03 | upper, lower | 0.001 of the ratio | `tests/test_charcal.py::test_tolerance_edges[rise_transition]` | `tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[rise_transition-upper]`<br>`tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[rise_transition-lower]` | test_tolerance_edges fails one step past on both sides (it also checks the limit, within 1e-12); the at-limit cases, 1e-9 of the tolerance inside, are separate nodes in tests/test_judge_limits.py |
| char.cal.fall_transition | charcal: the characterizer's fall_transition on the kit's inv_1, buf_1, xor2_1 / the kit's Liberty | flow/charcal.py:off (TOL) | ratio within 1 ± 0.03 | upper, lower | 0.001 of the ratio | `tests/test_charcal.py::test_tolerance_edges[fall_transition]` | `tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[fall_transition-upper]`<br>`tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[fall_transition-lower]` | test_tolerance_edges fails one step past on both sides (it also checks the limit, within 1e-12); the at-limit cases, 1e-9 of the tolerance inside, are separate nodes in tests/test_judge_limits.py |
| char.cal.rise_power | charcal: the characterizer's rise_power on the kit's inv_1, buf_1, xor2_1 / the kit's Liberty | flow/charcal.py:off (TOL) | ratio within 1 ± 0.20 | upper, lower | 0.001 of the ratio | `tests/test_charcal.py::test_tolerance_edges[rise_power]` | `tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[rise_power-upper]`<br>`tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[rise_power-lower]` | test_tolerance_edges fails one step past on both sides (it also checks the limit, within 1e-12); the at-limit cases, 1e-9 of the tolerance inside, are separate nodes in tests/test_judge_limits.py |
| char.cal.fall_power | charcal: the characterizer's fall_power on the kit's inv_1, buf_1, xor2_1 / the kit's Liberty | flow/charcal.py:off (TOL) | ratio within 1 ± 0.20 | upper, lower | 0.001 of the ratio | `tests/test_charcal.py::test_tolerance_edges[fall_power]` | `tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[fall_power-upper]`<br>`tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[fall_power-lower]` | test_tolerance_edges fails one step past on both sides (it also checks the limit, within 1e-12); the at-limit cases, 1e-9 of the tolerance inside, are separate nodes in tests/test_judge_limits.py |
| char.cal.rise_capacitance | charcal: the characterizer's rise_capacitance on the kit's inv_1, buf_1, xor2_1 / the kit's Liberty | flow/charcal.py:off (TOL) | ratio within 1 ± 0.10 | upper, lower | 0.001 of the ratio | `tests/test_charcal.py::test_tolerance_edges[rise_capacitance]` | `tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[rise_capacitance-upper]`<br>`tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[rise_capacitance-lower]` | test_tolerance_edges fails one step past on both sides (it also checks the limit, within 1e-12); the at-limit cases, 1e-9 of the tolerance inside, are separate nodes in tests/test_judge_limits.py |
| char.cal.fall_capacitance | charcal: the characterizer's fall_capacitance on the kit's inv_1, buf_1, xor2_1 / the kit's Liberty | flow/charcal.py:off (TOL) | ratio within 1 ± 0.10 | upper, lower | 0.001 of the ratio | `tests/test_charcal.py::test_tolerance_edges[fall_capacitance]` | `tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[fall_capacitance-upper]`<br>`tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[fall_capacitance-lower]` | test_tolerance_edges fails one step past on both sides (it also checks the limit, within 1e-12); the at-limit cases, 1e-9 of the tolerance inside, are separate nodes in tests/test_judge_limits.py |
| char.cal.capacitance | charcal: the characterizer's capacitance on the kit's inv_1, buf_1, xor2_1 / the kit's Liberty | flow/charcal.py:off (TOL) | ratio within 1 ± 0.10 | upper, lower | 0.001 of the ratio | `tests/test_charcal.py::test_tolerance_edges[capacitance]` | `tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[capacitance-upper]`<br>`tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[capacitance-lower]` | test_tolerance_edges fails one step past on both sides (it also checks the limit, within 1e-12); the at-limit cases, 1e-9 of the tolerance inside, are separate nodes in tests/test_judge_limits.py |
| char.cal.leakage | charcal: the characterizer's leakage on the kit's inv_1, buf_1, xor2_1 / the kit's Liberty | flow/charcal.py:off (TOL) | ratio within 1 ± 0.15 | upper, lower | 0.001 of the ratio | `tests/test_charcal.py::test_tolerance_edges[leakage]` | `tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[leakage-upper]`<br>`tests/test_judge_limits.py::test_charcal_tolerance_at_the_limit_passes[leakage-lower]` | test_tolerance_edges fails one step past on both sides (it also checks the limit, within 1e-12); the at-limit cases, 1e-9 of the tolerance inside, are separate nodes in tests/test_judge_limits.py |
| char.cal.energy_floor | charcal: a small internal energy judged on an absolute floor | flow/charcal.py:off (POWER_FLOOR) | 0.002 × C V² at the point | upper, lower | 0.1 % of the floor | `tests/test_charcal.py::test_energy_floor_edges[rise_power]`<br>`tests/test_charcal.py::test_energy_floor_edges[fall_power]` | `tests/test_judge_limits.py::test_charcal_energy_floor_at_the_limit_passes[rise_power-upper]`<br>`tests/test_judge_limits.py::test_charcal_energy_floor_at_the_limit_passes[rise_power-lower]`<br>`tests/test_judge_limits.py::test_charcal_energy_floor_at_the_limit_passes[fall_power-upper]`<br>`tests/test_judge_limits.py::test_charcal_energy_floor_at_the_limit_passes[fall_power-lower]` |  |
| char.cal.run | charcal at each corner: exit 0 (no figure off), every entry type compared, cell_rise rows 24 (xor2_1) / 6 | tests/test_charcal.py::test_characterizer_repeats_the_kit | 0 figures off; exact counts | upper, exact | one figure | **none** | `tests/test_charcal.py::test_characterizer_repeats_the_kit[typ]`<br>`tests/test_charcal.py::test_characterizer_repeats_the_kit[slow]`<br>`tests/test_charcal.py::test_characterizer_repeats_the_kit[fast]` | the passing runs have no figure off (0, the limit); a failing run needs a characterizer or kit change: none (each tolerance's own cases are char.cal.*) |
| char.cal.args | charcal refuses an unknown corner or kit cell (exit 2) | flow/charcal.py:main | exact | rule | one bad argument | `tests/test_charcal.py::test_charcal_refuses_bad_input` | `tests/test_charcal.py::test_characterizer_repeats_the_kit[typ]` |  |
| char.sweep | one ngspice process running several runs gives what separate decks give | tests/test_char.py::test_sweep_equals_separate_decks | rel 1e-5 | upper, lower | - | **none** | **none** | a self-test of flow/spice.py:run_sweep on an RC; the two agree far inside the limit; a case past it needs a broken simulator |
| char.rc_ln2 | an RC's 50 % delay for a fast ramp is RC ln 2 | tests/test_char.py::test_sweep_equals_separate_decks | 0.693 ns, rel 2 % | upper, lower | - | **none** | **none** | a self-test against ngspice; no case past it without a broken simulator |
| char.t99 | a measurement a window is too short for comes back missing (None): the retry trigger | flow/spice.py:run_sweep | rule | rule | one measurement | `tests/test_char.py::test_sweep_equals_separate_decks` | **none** | the same node shows the 3 ns run missing t99 and the 10 ns run measuring it; a node cannot be listed on both sides |
| char.dropped | ngspice dropping a line it cannot read is an error (SimError) | flow/spice.py | 0 dropped lines | upper | one line | `tests/test_char.py::test_sweep_refuses_a_broken_circuit` | `tests/test_char.py::test_sweep_equals_separate_decks` |  |
| char.settle_factor | the window lets the output settle for SETTLE x (delay + transition) | flow/char.py SETTLE; tests/test_char.py::test_window_and_classes | SETTLE ≥ 2.0 | lower | 0.1 | **none** | `tests/test_char.py::test_window_and_classes` | SETTLE is 2.0, at the limit; a case one step past needs the constant changed |
| char.window | window lengths for a given span | tests/test_char.py::test_window_and_classes | pytest.approx (rel 1e-6) | upper, lower | - | **none** | **none** | a formula check of flow/char.py:window; the figures are exact, no case past |
| char.speed_classes | arcs whose probe spans are within 1.6x share one deck, others are split at the geometric middle | flow/char.py:speed_classes | max span ≤ 1.6 × min span | upper | 0.001 of the span | `tests/test_judge_limits.py::test_speed_classes_one_step_past_split` | `tests/test_judge_limits.py::test_speed_classes_at_the_limit_joined` | decides how the decks are grouped, no pass/fail of its own |
| char.canonical | the extracted netlist's canonical text: the same for a renumbered netlist, different for a changed parasitic | flow/pex.py:canonical | exact | rule | one parasitic's last digit | `tests/test_judge_limits.py::test_canonical_one_parasitic_digit_differs`<br>`tests/test_char.py::test_extracted_netlist_is_canonical` | `tests/test_judge_limits.py::test_canonical_renumbered_is_the_same` | tests/test_judge_limits.py: a small netlist renumbered, reordered and a parasitic's nodes swapped gives the same text, 0.105f -> 0.106f a different one; test_extracted_netlist_is_canonical does the same on xor2_x1's extraction (0.5f in place of a parasitic) |
| char.pex_ports | the extracted netlist's ports are the schematic's (else SimError) | flow/pex.py:canonical | exact | exact | one port | `tests/test_judge_limits.py::test_pex_ports_one_missing_refused` | `tests/test_judge_limits.py::test_pex_ports_equal_accepted` |  |
| char.meter | the charge meter reads a source's charge | tests/test_char.py::test_charge_meter_reads_the_charge | abs 1e-6 at rest; rel 1e-4 for 2 pC | upper, lower | - | **none** | **none** | a self-test against ngspice, far inside its limits; no case past without a broken meter |
| char.energy_convention | internal energy and pin capacitance from the meters (the kit's convention) | tests/test_char.py::test_internal_energy_convention | pytest.approx (rel 1e-6) | upper, lower | - | **none** | **none** | an exact formula check of flow/char.py:point_figures; no case past |
| char.settle_gates | a point not measured after the probe, 2.5x and 6x windows and a finer step: SimError (make spot fails) | flow/char.py:run_group (STRETCHES 1, 2.5, 6; MAX_PASSES 4; STEP_CHECK 0.125) | 4 decks | upper | one deck | **none** | **none** | decided inside ngspice runs of a cell; no case without a simulation |

### drc (tests/thresholds/drc.toml)

| id | what | where | limit | sides | one step | fails one step past | passes at the limit | note |
|---|---|---|---|---|---|---|---|---|
| drc.gate-strips | every lab but the tap, each between two taps: the kit's DRC finds nothing (DRC-G1) | tests/test_signoff.py::test_drc_cells_between_taps (flow/drc.py:run_drc, clean = no lyrdb item) | 0 markers | upper | 1 marker | `tests/test_signoff.py::test_drc_catches_metal1_spacing` | `tests/test_signoff.py::test_drc_cells_between_taps` | the verdict is run_drc's `clean`; test_drc_catches_metal1_spacing makes it false on a strip of the same kind (M1.b, 80 nm past). One grid step past each rule, on strips of built cells through the same run_drc: the drc.<rule> entries (tests/test_drc_rules.py). The cells sit at many rules' values (the drc.<rule> entries' passes). |
| drc.gate-array | the mirrored-row array of every logic cell with taps and fill: the kit's DRC finds nothing (DRC-G2) | tests/test_signoff.py::test_drc_lvs_abutment_array (flow/drc.py:run_drc) | 0 markers | upper | 1 marker | `tests/test_signoff.py::test_drc_catches_metal1_spacing` | `tests/test_signoff.py::test_drc_lvs_abutment_array` | the same run_drc verdict as drc.gate-strips; no damaged array is built: the failing case is the damaged strip and the one-step cases of the drc.<rule> entries |
| drc.gate-abutment | every ordered pair of cells beside and facing at every offset: no marker attributed (DRC-G3) | tests/test_abutment.py::test_abutment_drc (flow/abut.py:attribute on run_drc's markers) | 0 markers | upper | 1 marker | `tests/test_abutment.py::test_attribution_names_the_pair` | `tests/test_abutment.py::test_abutment_drc[0]`<br>`tests/test_abutment.py::test_abutment_drc[1]` | test_attribution_names_the_pair: two placements one grid step off (Act.b 0.205, Gat.b 0.175) come back as exactly those pairs; the cells abut at exactly Act.b and Gat.b |
| drc.gate-metal2 | a cell with Via1 and Metal2 (tests/cases/stick/good_metal2_xor3.stick) between taps and in an array: the kit's DRC finds nothing (DRC-G4) | tests/test_metal2.py::test_metal2_cell_passes_kit_drc_and_lvs, ::test_metal2_cell_in_abutment_array (flow/drc.py:run_drc) | 0 markers | upper | 1 marker | `tests/test_signoff.py::test_drc_catches_metal1_spacing`<br>`tests/test_drc_rules.py::test_one_step_past_fails[V1.a-larger]`<br>`tests/test_drc_rules.py::test_one_step_past_fails[V1.b-space]`<br>`tests/test_drc_rules.py::test_one_step_past_fails[V1.c-Metal1-enclosure]`<br>`tests/test_drc_rules.py::test_one_step_past_fails[M2.a-width]`<br>`tests/test_drc_rules.py::test_one_step_past_fails[M2.c-enclosure]` | `tests/test_metal2.py::test_metal2_cell_passes_kit_drc_and_lvs`<br>`tests/test_metal2.py::test_metal2_cell_in_abutment_array` | the Via1/Metal2 one-step cases damage swarl_mfa_x1 (built with Via1 and Metal2 like the test cell) through the same run_drc; the test cell itself is not damaged |
| drc.gate-grader | a student's cell between two taps: the grader's DRC check passes only with no marker (DRC-G5) | flow/grade.py:finish (checks.drc.pass = run_drc's clean; batch: grade.py:batch_drc) | 0 markers | upper | 1 marker | `tests/test_grader.py::test_spacing_cut_fails_drc[xor2_x1]`<br>`tests/test_grader.py::test_spacing_cut_fails_drc[mfa_x1]`<br>`tests/test_grader.py::test_single_file_grade_equals_batch` | `tests/test_grader.py::test_reference_passes[xor2_x1]`<br>`tests/test_grader.py::test_reference_passes[mfa_x1]` | far: the grader's damage grows Metal1 to 0.10 um from a neighbour (M1.b 0.18, 80 nm past), in three labs (test_spacing_cut_fails_drc[lab]: xor2_x1, mfa_x1, tiehi); a marker count of one is what fails the verdict, and the drc.<rule> entries show the deck marking each rule one grid step past. Every reference cell passes (test_reference_passes[lab]). |
| drc.kit-name | the deck is the ihp-sg13g2 kit's; another kit name is refused in one line | flow/drc.py:_deck (flow/kit.py) | ihp-sg13g2 | rule | another name (nokit) | `tests/test_signoff.py::test_wrong_kit_name_is_one_line[drc]` | `tests/test_signoff.py::test_drc_cells_between_taps` |  |
| drc.Act.a | Activ width (kit rule Act.a) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.15 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Act.a-width]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Act.a-width]` | built cells draw no Activ narrower than 0.34 um: the case adds a 0.15 um Activ finger to the tap's NWell tie (clean) and narrows it to 0.145 |
| drc.Act.b | Activ space or notch (kit rule Act.b) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.21 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Act.b-space]`<br>`tests/test_abutment.py::test_attribution_names_the_pair` | `tests/test_drc_rules.py::test_at_the_limit_passes[Act.b-space]` | drawn at 0.21 inside swarl_xor2_x1 (between its Activ regions) and between abutted cells |
| drc.Act.c | Activ drain/source extension past GatPoly (kit rule Act.c) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.23 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Act.c-extension]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Act.c-extension]` | every built end diffusion holds a Cont and extends 0.34 um: the case cuts one to 0.23 with its Cont removed (clean), then to 0.225 |
| drc.Act.d | Activ area (kit rule Act.d) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.122 um2 | lower | one edge moved 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Act.d-area]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Act.d-area]` | the smallest built Activ is 0.1632 um2: the case makes the tap's NWell tie 400 x 305 nm = 0.122 um2 (clean), then moves one edge 5 nm (0.120) |
| drc.Gat.a | GatPoly width (kit rule Gat.a; Gat.a1/Gat.a2, the 1.2 V FETs' channel length, fire with it) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.13 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Gat.a-width]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Gat.a-width]` | drawn at 0.13 (every gate) |
| drc.Gat.b | GatPoly space or notch (kit rule Gat.b) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.18 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Gat.b-space]`<br>`tests/test_abutment.py::test_attribution_names_the_pair` | `tests/test_drc_rules.py::test_at_the_limit_passes[Gat.b-space]` | drawn at 0.18 (a pad to the next gate; end caps facing across VSS) |
| drc.Gat.c | GatPoly end cap past Activ (kit rule Gat.c) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.18 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Gat.c-endcap]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Gat.c-endcap]` | drawn at 0.18 |
| drc.Gat.d | GatPoly space to Activ (kit rule Gat.d) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.07 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Gat.d-space-to-Activ]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Gat.d-space-to-Activ]` | drawn at 0.07 (a gate pad below the PMOS Activ) |
| drc.Gat.e | GatPoly area (kit rule Gat.e) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.09 um2 | lower | one edge moved 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Gat.e-area]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Gat.e-area]` | the smallest built GatPoly piece is 0.2083 um2: the case adds a 300 x 300 nm GatPoly piece to a tap (clean), then moves one edge 5 nm (0.0885) |
| drc.Cnt.a | Cont size, min = max (kit rule Cnt.a) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.16 um | exact | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Cnt.a-larger]`<br>`tests/test_drc_rules.py::test_one_step_past_fails[Cnt.a-smaller]`<br>`tests/test_drc_rules.py::test_one_step_past_fails[Cnt.a-one-edge-out]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Cnt.a-larger]`<br>`tests/test_drc_rules.py::test_at_the_limit_passes[Cnt.a-smaller]`<br>`tests/test_drc_rules.py::test_at_the_limit_passes[Cnt.a-one-edge-out]` | drawn at 0.16 x 0.16 (every Cont). Cnt.a judges square Conts only: a 0.165 square and a 0.155 square fire Cnt.a (the larger also CntB.a/CntB.a1: the extra deck takes any Cont over 0.16 x 0.16 um2 for a ContBar); a Cont grown 5 nm on one side (0.16 x 0.165) is reported as a ContBar too short (CntB.a1); a Cont shrunk 5 nm on one side (0.16 x 0.155) is reported by NO rule of the deck (the engine's own check, EQ-Cnta, refuses it) |
| drc.Cnt.b | Cont space (kit rule Cnt.b) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.18 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Cnt.b-space]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Cnt.b-space]` | drawn at 0.18 (two Conts in Metal1 wires 0.18 apart): the Cont moved 5 nm also leaves its wire (M1.c, Cnt.h) |
| drc.Cnt.c | Activ enclosure of Cont (kit rule Cnt.c) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.07 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Cnt.c-Activ-enclosure]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Cnt.c-Activ-enclosure]` | drawn at 0.07 |
| drc.Cnt.d | GatPoly enclosure of Cont (kit rule Cnt.d) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.07 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Cnt.d-GatPoly-enclosure]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Cnt.d-GatPoly-enclosure]` | drawn at 0.07 (gate pads) |
| drc.Cnt.e | Cont on GatPoly space to Activ (kit rule Cnt.e) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.14 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Cnt.e-Cont-on-GatPoly-to-Activ]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Cnt.e-Cont-on-GatPoly-to-Activ]` | drawn at 0.14 = Gat.d + Cnt.d: the Cont moved 5 nm toward Activ also breaks Cnt.d (the test requires both) |
| drc.Cnt.f | Cont on Activ space to GatPoly (kit rule Cnt.f) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.11 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Cnt.f-Cont-on-Activ-to-GatPoly]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Cnt.f-Cont-on-Activ-to-GatPoly]` | drawn at 0.11 |
| drc.Cnt.h | Cont covered by Metal1 (kit rule Cnt.h) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | Cont inside Metal1 | rule | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Cnt.b-space]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Cnt.b-space]` | the Cnt.b case's Cont, moved 5 nm, sticks 5 nm out of its wire (its top edge lies on the wire's edge as drawn) |
| drc.M1.a | Metal1 width (kit rule M1.a) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.16 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[M1.a-width]` | `tests/test_drc_rules.py::test_at_the_limit_passes[M1.a-width]` | drawn at 0.16 |
| drc.M1.b | Metal1 space or notch (kit rule M1.b) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.18 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[M1.b-space]` | `tests/test_drc_rules.py::test_at_the_limit_passes[M1.b-space]` | drawn at 0.18. Far cases also: tests/test_signoff.py::test_drc_catches_metal1_spacing and the grader's test_spacing_cut_fails_drc[lab] (0.10 um, 80 nm past) |
| drc.M1.c | Metal1 enclosure of Cont (kit rule M1.c) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.00 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[Cnt.b-space]` | `tests/test_drc_rules.py::test_at_the_limit_passes[Cnt.b-space]` | drawn at 0 (a Cont's edge on its wire's edge); the Cnt.b case's Cont moved 5 nm out of its wire fires M1.c |
| drc.M1.c1 | Metal1 end-cap enclosure of Cont on two opposite sides (kit rule M1.c1) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.05 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[M1.c1-endcap]` | `tests/test_drc_rules.py::test_at_the_limit_passes[M1.c1-endcap]` | drawn at 0.05 with the other two sides at 0 |
| drc.M1.d | Metal1 area (kit rule M1.d) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.09 um2 | lower | one edge moved 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[M1.d-area]` | `tests/test_drc_rules.py::test_at_the_limit_passes[M1.d-area]` | drawn at 0.09015 um2 (swarl_xnorxor_x1), less than one step over: one edge 5 nm shorter is 0.08935 |
| drc.M1.e-width | Metal1 line width above which M1.e (0.22 space) applies (kit rule M1.e, M1_e_w) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.30 um | upper | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[M1.e-wide-line]` | `tests/test_drc_rules.py::test_at_the_limit_passes[M1.e-wide-line]` | the rails are drawn exactly 0.30 wide (row.rail_width): a rail 0.305 wide makes M1.e apply to the wire 0.185 above it, and the deck reports M1.e |
| drc.M1.e-space | Metal1 space to a line wider than 0.30 um with a parallel run over 1 um (kit rule M1.e) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.22 um | lower | 5 nm | **none** | **none** | no case: no built cell draws Metal1 wider than 0.30 um, so the space side is never reached (a case would need a wide line drawn at 0.22 from a wire) |
| drc.V1.a | Via1 size, min = max (kit rule V1.a) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.19 um | exact | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[V1.a-larger]`<br>`tests/test_drc_rules.py::test_one_step_past_fails[V1.a-smaller]` | `tests/test_drc_rules.py::test_at_the_limit_passes[V1.a-larger]`<br>`tests/test_drc_rules.py::test_at_the_limit_passes[V1.a-smaller]` | drawn at 0.19 x 0.19 (swarl_mfa_x1); one edge moved 5 nm out or in fires V1.a |
| drc.V1.b | Via1 space (kit rule V1.b) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.22 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[V1.b-space]` | `tests/test_drc_rules.py::test_at_the_limit_passes[V1.b-space]` | the closest built Via1 pair is 0.225 apart: the case moves the lower one with its Metal1 and Metal2 ends 5 nm up (Via1 0.22, Metal2 0.21: clean), then 5 nm more; its Metal2 is then 0.205 from the next wire (M2.b, required too: the Via1 sit in Metal2 wires with 0.005 enclosure) |
| drc.V1.c | Metal1 enclosure of Via1 (kit rule V1.c) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.01 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[V1.c-Metal1-enclosure]` | `tests/test_drc_rules.py::test_at_the_limit_passes[V1.c-Metal1-enclosure]` | drawn at 0.01; the extra deck's V1.c1 also reports it |
| drc.V1.c1 | Metal1 end-cap enclosure of Via1 on two opposite sides (kit rule V1.c1) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.05 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[V1.c1-Metal1-endcap]` | `tests/test_drc_rules.py::test_at_the_limit_passes[V1.c1-Metal1-endcap]` | drawn at 0.05 with the other two sides at 0.01 |
| drc.M2.a | Metal2 width (kit rule M2.a) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.20 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[M2.a-width]` | `tests/test_drc_rules.py::test_at_the_limit_passes[M2.a-width]` | drawn at 0.20 |
| drc.M2.b | Metal2 space or notch (kit rule M2.b) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.21 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[M2.b-space]` | `tests/test_drc_rules.py::test_at_the_limit_passes[M2.b-space]` | drawn at 0.215: the case moves a wire's edge 5 nm (0.21: clean), then 5 nm more (0.205) |
| drc.M2.c | Metal2 enclosure of Via1 (kit rule M2.c) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.005 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[M2.c-enclosure]` | `tests/test_drc_rules.py::test_at_the_limit_passes[M2.c-enclosure]` | drawn at 0.005 in 0.20 um wires: the case first moves the wire's other edge 5 nm out (clean), so that the enclosure 0 is not also a 0.195 wire |
| drc.M2.c1 | Metal2 end-cap enclosure of Via1 on two opposite sides (kit rule M2.c1) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.05 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[M2.c1-endcap]` | `tests/test_drc_rules.py::test_at_the_limit_passes[M2.c1-endcap]` | drawn at 0.05 with the other two sides at 0.005 |
| drc.M2.d | Metal2 area (kit rule M2.d) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.144 um2 | lower | one edge moved 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[M2.d-area]` | `tests/test_drc_rules.py::test_at_the_limit_passes[M2.d-area]` | the smallest built Metal2 piece is 0.769 um2: the case adds a 360 x 400 nm Metal2 piece to a tap (clean), then moves one edge 5 nm (0.142) |
| drc.NW.c | NWell enclosure of P+Activ (kit rule NW.c) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.31 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[NW.c-P+Activ-enclosure]` | `tests/test_drc_rules.py::test_at_the_limit_passes[NW.c-P+Activ-enclosure]` | drawn at 0.47: the case moves the NWell edge to 0.31 (clean), then 5 nm more |
| drc.NW.d | NWell space to N+Activ (kit rule NW.d) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.31 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[NW.d-space-to-N+Activ]` | `tests/test_drc_rules.py::test_at_the_limit_passes[NW.d-space-to-N+Activ]` | drawn at 0.47: the case moves the NWell edge to 0.31 (clean), then 5 nm more |
| drc.NW.e | NWell enclosure of the NWell tie (kit rule NW.e) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.24 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[NW.e-tie-enclosure]` | `tests/test_drc_rules.py::test_at_the_limit_passes[NW.e-tie-enclosure]` | drawn at 0.24 (the tap's tie at a row's end) |
| drc.NW.f | NWell space to the substrate tie (kit rule NW.f) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.24 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[NW.f-space-to-substrate-tie]` | `tests/test_drc_rules.py::test_at_the_limit_passes[NW.f-space-to-substrate-tie]` | drawn at 0.815: the case moves the tap's NWell edge to 0.24 (clean), then 5 nm more |
| drc.pSD.a | pSD width (kit rule pSD.a) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.31 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[pSD.a-width]` | `tests/test_drc_rules.py::test_at_the_limit_passes[pSD.a-width]` | drawn at 0.31 (the tap's band) |
| drc.pSD.b | pSD space or notch (kit rule pSD.b) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.31 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[pSD.b-space]` | `tests/test_drc_rules.py::test_at_the_limit_passes[pSD.b-space]` | drawn at 0.31 (two taps facing across VSS) |
| drc.pSD.c | pSD enclosure of P+Activ in NWell (kit rule pSD.c) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.18 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[pSD.c-P+Activ-in-NWell]` | `tests/test_drc_rules.py::test_at_the_limit_passes[pSD.c-P+Activ-in-NWell]` | drawn at 0.18 (at the cell's edge) |
| drc.pSD.c1 | pSD enclosure of P+Activ in PWell, the substrate tie (kit rule pSD.c1) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.03 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[pSD.c1-P+Activ-in-PWell]` | `tests/test_drc_rules.py::test_at_the_limit_passes[pSD.c1-P+Activ-in-PWell]` | drawn at 0.03 |
| drc.pSD.d | pSD space to N+Activ in PWell (kit rule pSD.d) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.18 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[pSD.d-space-to-N+Activ]` | `tests/test_drc_rules.py::test_at_the_limit_passes[pSD.d-space-to-N+Activ]` | drawn at 0.265 (the tap's tie pSD beside a cell's NMOS): the case grows it to 0.18 (clean), then 5 nm more |
| drc.pSD.d1 | pSD space to N+Activ in NWell, the NWell tie (kit rule pSD.d1) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.03 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[pSD.d1-space-to-N+Activ-in-NWell]` | `tests/test_drc_rules.py::test_at_the_limit_passes[pSD.d1-space-to-N+Activ-in-NWell]` | drawn at 0.03 |
| drc.pSD.i | pSD enclosure of the PFET gate (kit rule pSD.i) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.30 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[pSD.i-PFET-gate-enclosure]` | `tests/test_drc_rules.py::test_at_the_limit_passes[pSD.i-PFET-gate-enclosure]` | drawn at 0.30 |
| drc.pSD.j | pSD space to the NFET gate (kit rule pSD.j) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.30 um | lower | 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[pSD.j-space-to-NFET-gate]` | `tests/test_drc_rules.py::test_at_the_limit_passes[pSD.j-space-to-NFET-gate]` | drawn at 0.605 in a cell: the case moves the cell's pSD edge to 0.30 (clean), then 5 nm more |
| drc.pSD.k | pSD area (kit rule pSD.k) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.25 um2 | lower | one edge moved 5 nm | `tests/test_drc_rules.py::test_one_step_past_fails[pSD.k-area]` | `tests/test_drc_rules.py::test_at_the_limit_passes[pSD.k-area]` | the smallest built pSD piece is 0.2816 um2: the case narrows the tap's tie pSD to 570 x 440 nm = 0.2508 um2 (clean; no rectangle round the tie is exactly 0.25 on the 5 nm grid), then one edge 5 nm (0.2486) |
| drc.grid | every shape on the 5 nm grid (kit rules *_Offgrid) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 5 nm grid | rule | 1 nm (the database unit) | `tests/test_drc_rules.py::test_one_step_past_fails[offgrid-Metal1]` | `tests/test_drc_rules.py::test_at_the_limit_passes[offgrid-Metal1]` | a Metal1 edge moved 1 nm fires metal1_drw_Offgrid; the other layers' *_Offgrid rules are the same check |
| drc.Act.e | Activ enclosed area, a hole (kit rule Act.e) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.15 um2 | lower | 5 nm | **none** | **none** | no built cell draws an Activ with a hole |
| drc.Gat.f | no 45 or 90 degree GatPoly bends on Activ (kit rule Gat.f) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | rule | rule | one shape | **none** | **none** | no bends are drawn (Manhattan gates only) |
| drc.Gat.g | 45-degree bent GatPoly width (kit rule Gat.g) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.16 um | lower | 5 nm | **none** | **none** | no 45-degree GatPoly is drawn |
| drc.Cnt.b1 | Cont space in arrays of more than 4 x 4 (kit rule Cnt.b1) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.20 um | lower | 5 nm | **none** | **none** | no Cont arrays are drawn |
| drc.Cnt.g | Cont inside Activ or GatPoly (kit rule Cnt.g) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | rule | rule | one shape | **none** | **none** | no case: every drawn Cont has 0.07 of Activ or GatPoly round it, so a Cont outside is many steps away (and breaks Cnt.c or Cnt.d first); the LVS missing-contact tests remove Conts but run no DRC |
| drc.Cnt.j | no Cont on GatPoly over Activ (kit rule Cnt.j) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | rule | rule | one shape | **none** | **none** | no case: a Cont on a gate is far from any drawn Cont |
| drc.Cnt.g1 | pSD space to Cont on nSD-Activ (kit rule Cnt.g1) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.09 um | lower | 5 nm | **none** | **none** | no case: the nearest drawn pair is the NWell tie's Cont 0.12 from the pSD band, which cannot come closer without breaking pSD.d1 first |
| drc.M1.f | Metal1 space to a line wider than 10 um (kit rule M1.f) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.60 um | lower | 5 nm | **none** | **none** | no wide Metal1 is drawn |
| drc.M1.g | 45-degree bent Metal1 width (kit rule M1.g) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.20 um | lower | 5 nm | **none** | **none** | no 45-degree Metal1 is drawn |
| drc.M1.i | Metal1 space to a 45-degree line (kit rule M1.i) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.22 um | lower | 5 nm | **none** | **none** | no 45-degree Metal1 is drawn |
| drc.Pin.e | Metal1 pin shapes (8/2) covered by Metal1 (kit rule Pin.e) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | rule | rule | one shape | **none** | **none** | no case: the engine draws every pin shape on its Metal1 (the damaged copies keep the pins inside Metal1) |
| drc.V1.b1 | Via1 space in arrays of more than 3 x 3 (kit rule V1.b1) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.29 um | lower | 5 nm | **none** | **none** | no Via1 arrays are drawn |
| drc.M2.e | Metal2 space to a line wider than 0.39 um (kit rule M2.e) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.24 um | lower | 5 nm | **none** | **none** | no Metal2 wider than 0.39 um is drawn |
| drc.NW.a | NWell width (kit rule NW.a) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.62 um | lower | 5 nm | **none** | **none** | no case: the NWell is 1.87 um tall in every cell and continuous along rows |
| drc.NW.b | NWell space (kit rules NW.b, NW.b1) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | 0.62 um | lower | 5 nm | **none** | **none** | no case: the wells of a row merge; rows two apart are 2.94 um apart |
| drc.pSD.l | pSD enclosed area, a hole (kit rule pSD.l) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.25 um2 | lower | 5 nm | **none** | **none** | no pSD with a hole is drawn |
| drc.pSD.efg | abutted-tie overlaps and areas (kit rules pSD.e, pSD.f, pSD.g) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 0.30 um / 0.09 um2 | lower | 5 nm | **none** | **none** | no abutted ties are drawn (the tap's ties stand apart from the cells' transistors) |
| drc.LU | distance from P+/N+ Activ to the nearest tie (kit rules LU.a, LU.b) | kit DRC deck, extra rules (rule_decks/sg13g2_maximal.drc), run by flow/drc.py:run_drc | 20 um | upper | 5 nm | **none** | **none** | no case: the tap policy keeps it at 18.96 um at most (inventory LU-a); a case needs a row with taps over 40 um apart |
| drc.angle | 45-degree and acute angles (kit rules *_Angle45, *_Acute, *_Angle90) | kit DRC deck, main rules (rule_decks/feol, beol), run by flow/drc.py:run_drc | rule | rule | one shape | **none** | **none** | no case: the engine draws Manhattan boxes only |

### engine (tests/thresholds/engine.toml)

| id | what | where | limit | sides | one step | fails one step past | passes at the limit | note |
|---|---|---|---|---|---|---|---|---|
| engine.TV-01 | row height equals tracks x track pitch | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | row.height == row.tracks x row.track_pitch (2940 = 7 x 420 nm, exact) | exact | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-01-past-above]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-01-past-below]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | row.height moved 5 nm up and down; below also prints TV-21 (the P end caps use the height and have no room either) |
| engine.TV-02 | rail not wider than the M1.e width | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | row.rail_width <= rule.M1_e_w: 300 <= 300 nm | upper | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-02-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.rail_width is refused |
| engine.TV-03 | rail at least M1.a wide | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | row.rail_width >= rule.M1_a: 300 >= 160 nm (140 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-03-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-03-limit]` | row.rail_width -140 accepted, -145 refused |
| engine.TV-04 | Metal1 at lvl_n1 M1.b from the VSS rail | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | lvl_n1 - M1.a/2 - rail/2 >= M1.b: 190 >= 180 nm (10 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-04-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-04-limit]` | row.lvl_n1 -10 / -15. No key moves this rule alone: lowering lvl_n1 trips Cnt.c at lvl_n1 (TV-12, no room) first, a wider rail trips TV-02, M1.a/M1.b trip TV-05. So at -10 TV-04's message is absent while TV-12's is printed (the row is refused by TV-12 alone), and at -15 both are printed |
| engine.TV-05 | Metal1 levels n1 and n2 at M1.a + M1.b | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | lvl_n2 - lvl_n1 >= M1.a + M1.b: 340 >= 340 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-05-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.lvl_n2 (down) is refused (tests/test_engine.py::test_tech_that_breaks_a_rule_is_refused is 60 nm past) |
| engine.TV-06 | gate-contact Metal1 at lvl_g1 M1.b from lvl_n2 | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | g1 - (Cnt.a/2 + M1.c1) - (n2 + M1.a/2) >= M1.b: 180 >= 180 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-06-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.lvl_g1 (down) is refused |
| engine.TV-07 | gate-contact Metal1 at lvl_g2 M1.b from lvl_p1 | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | p1 - M1.a/2 - (g2 + Cnt.a/2 + M1.c1) >= M1.b: 180 >= 180 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-07-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.lvl_p1 (down) is refused |
| engine.TV-08 | a gate pad beside its gate keeps Gat.b to the next gate line | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | 2 hp_contacted - Gat.a/2 - Gat.b - pad/2 >= pad_offset: 115 >= 115 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-08-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.pad_offset (up) is refused |
| engine.TV-09 | GatPoly pads at g1 and g2 Gat.b apart | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | g2 - g1 >= pad + Gat.b: 480 >= 480 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-09-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.lvl_g1 (up) is refused |
| engine.TV-10 | Metal1 levels p1 and p2 at M1.a + M1.b | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | lvl_p2 - lvl_p1 >= M1.a + M1.b: 500 >= 340 nm (160 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-10-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-10-limit]` | row.lvl_p1 +160 accepted, +165 refused |
| engine.TV-11 | Metal1 at lvl_p2 M1.b from the VDD rail | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | H - rail/2 - (p2 + M1.a/2) >= M1.b: 190 >= 180 nm (10 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-11-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-11-limit]` | row.lvl_p2 +10 / +15. No key moves this rule alone: raising lvl_p2 trips Cnt.c at lvl_p2 (TV-14, no room) first, a wider rail TV-02, a taller row TV-01. At +10 TV-11's message is absent while TV-14's is printed; at +15 both |
| engine.TV-12 | N Activ encloses the Cont at lvl_n1 by Cnt.c | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | n1 - Cnt.a/2 - nact_y0 >= Cnt.c: 70 >= 70 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-12-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.lvl_n1 (down) is refused |
| engine.TV-13 | N Activ encloses the Cont at lvl_n2 by Cnt.c | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | nact_y1 - (n2 + Cnt.a/2) >= Cnt.c: 70 >= 70 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-13-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.nact_y1 (down) is refused |
| engine.TV-14 | P Activ encloses the Cont at lvl_p2 by Cnt.c | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | pact_y1 - (p2 + Cnt.a/2) >= Cnt.c: 70 >= 70 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-14-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.lvl_p2 (up) is refused |
| engine.TV-15 | P Activ encloses the Cont at lvl_p1 by Cnt.c | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | p1 - Cnt.a/2 - pact_y0 >= Cnt.c: 90 >= 70 nm (20 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-15-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-15-limit]` | row.pact_y0 +20 accepted, +25 refused |
| engine.TV-16 | gate Cont at lvl_g1 Cnt.e from N Activ | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | g1 - Cnt.a/2 - nact_y1 >= Cnt.e: 160 >= 140 nm (20 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-16-TV-18-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-16-TV-18-limit]` | row.nact_y1 +20 accepted, +25 refused. With these rules TV-16 and TV-18 are the same bound (g1 - nact_y1 >= 220 nm), so the case one step past prints both; rule.Cnt_e or rule.Gat_d instead trip TV-17/TV-19 (no room) first |
| engine.TV-17 | gate Cont at lvl_g2 Cnt.e from P Activ | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | pact_y0 - (g2 + Cnt.a/2) >= Cnt.e: 140 >= 140 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-17-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of rule.Cnt_e (up) is refused |
| engine.TV-18 | GatPoly pad at g1 Gat.d from N Activ | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | g1 - pad/2 - nact_y1 >= Gat.d: 90 >= 70 nm (20 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-16-TV-18-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-16-TV-18-limit]` | the same case as TV-16 (the same bound with these rules): row.nact_y1 +20 accepted, +25 prints TV-16 and TV-18 |
| engine.TV-19 | GatPoly pad at g2 Gat.d from P Activ | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | pact_y0 - (g2 + pad/2) >= Gat.d: 70 >= 70 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-19-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of rule.Gat_d (up) is refused |
| engine.TV-20 | N gate end caps of mirrored rows Gat.b apart | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | 2 (nact_y0 - Gat.c) >= Gat.b: 180 >= 180 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-20-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.nact_y0 (down) is refused |
| engine.TV-21 | P gate end caps of mirrored rows Gat.b apart | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | 2 (H - pact_y1 - Gat.c) >= Gat.b: 180 >= 180 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-21-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.pact_y1 (up) is refused; no key moves it alone: pact_y1 also trips pSD.i at the top (TV-26), row.height TV-01, rule.Gat_c TV-20, so the case prints TV-21 and TV-26 |
| engine.TV-22 | NWell edge NW.d from N Activ | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | nwell_y0 - nact_y1 >= NW.d: 470 >= 310 nm (160 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-22-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-22-limit]` | row.nwell_y0 -160 accepted, -165 refused |
| engine.TV-23 | NWell encloses P Activ by NW.c (bottom) | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | pact_y0 - nwell_y0 >= NW.c: 470 >= 310 nm (160 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-23-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-23-limit]` | row.nwell_y0 +160 accepted, +165 refused |
| engine.TV-24 | NWell encloses P Activ by NW.c (top, shared with the mirrored row) | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | nwell_y1 - pact_y1 >= NW.c: 580 >= 310 nm (270 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-24-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-24-limit]` | row.nwell_y1 -270 accepted, -275 refused |
| engine.TV-25 | pSD encloses the PFET gates by pSD.i (bottom) | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | pact_y0 - psd_y0 >= pSD.i: 300 >= 300 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-25-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.psd_y0 (up) is refused |
| engine.TV-26 | pSD encloses the PFET gates by pSD.i (top) | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | psd_y1 - pact_y1 >= pSD.i: 300 >= 300 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-26-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.psd_y1 (down) is refused; no key moves it alone: psd_y1 also trips the tap's pSD band (TV-41, no room), pact_y1 TV-21, rule.pSD_i TV-25, so the case prints TV-26 and TV-41 |
| engine.TV-27 | pSD pSD.j from the NFET gates | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | psd_y0 - nact_y1 >= pSD.j: 640 >= 300 nm (340 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-27-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-27-limit]` | row.psd_y0 -340 accepted, -345 refused |
| engine.TV-28 | contacted half pitch | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | hp_contacted >= Gat.a/2 + Cnt.f + Cnt.a/2: 255 >= 255 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-28-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of rule.Cnt_f (up) is refused |
| engine.TV-29 | uncontacted gate pitch | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | 2 hp_uncontacted >= Gat.a + Gat.b: 400 >= 310 nm (90 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-29-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-29-limit]` | row.half_pitch_uncontacted -45 / -50. TV-30 is the stricter bound on the same key while the gate pad (300) is wider than Gat.a (130), and Gat.a itself has no room (TV-08, TV-28): at -45 TV-29's message is absent while TV-30's is printed; at -50 both |
| engine.TV-30 | uncontacted pitch leaves room for a gate pad | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | 2 hp_uncontacted >= Gat.a/2 + Gat.b + pad/2: 400 >= 395 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-30-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the key is a half pitch: one 5 nm step moves the doubled figure by 10 nm, so the exact limit (197.5 nm) is off the grid; the committed 200 is the last grid value accepted (5 nm over in the doubled figure) and 195 is refused |
| engine.TV-31 | diffusion columns across a break | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | break_pitch >= Cnt.a + 2 Cnt.c + Act.b: 510 >= 510 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-31-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.break_pitch (down) is refused |
| engine.TV-32 | Activ of abutted cells Act.b apart | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | 2 (edge_margin - Cnt.a/2 - Cnt.c) >= Act.b: 210 >= 210 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-32-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.edge_margin (down) is refused; no key moves it alone: edge_margin also trips pSD.c at the edge (TV-33, no room), rule.Act_b TV-31, so the case prints TV-32 and TV-33 |
| engine.TV-33 | pSD encloses P Activ at the cell edge by pSD.c | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | edge_margin - Cnt.a/2 - Cnt.c + psd_x_ext >= pSD.c: 180 >= 180 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-33-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of row.psd_x_ext (down) is refused |
| engine.TV-34 | a neighbour's pSD pSD.d1 from the tap's NWell tie | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | NW.e - psd_x_ext >= pSD.d1: 165 >= 30 nm (135 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-34-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-34-limit]` | row.psd_x_ext +135 accepted, +140 refused |
| engine.TV-35 | substrate-tie pSD of abutted taps pSD.b apart | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | tap.width - 2 tap.psd_half >= pSD.b: 320 >= 310 nm (10 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-35-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-35-limit]` | tap.width -10 accepted, -15 refused |
| engine.TV-36 | substrate-tie pSD of taps facing across VSS pSD.b apart | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | 2 tap.sub_psd_y0 >= pSD.b: 310 >= 310 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-36-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of tap.sub_psd_y0 (down) is refused |
| engine.TV-37 | substrate-tie pSD pSD.j from a mirrored row's NFET gates | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | sub_psd_y0 + nact_y0 >= pSD.j: 425 >= 300 nm (125 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-37-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-37-limit]` | rule.pSD_j +125 accepted, +130 refused (the row keys trip TV-36 or TV-20 first; TV-27 has 340 nm of room on pSD.j) |
| engine.TV-38 | substrate-tie pSD pSD.d from a mirrored row's N Activ | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | sub_psd_y0 + nact_y0 >= pSD.d: 425 >= 180 nm (245 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-38-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-38-limit]` | rule.pSD_d +245 accepted, +250 refused (the row keys trip TV-36 or TV-20 first) |
| engine.TV-39 | substrate-tie Activ holds a Cont | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | tap.sub_act_h >= Cnt.a + 2 Cnt.c: 380 >= 300 nm (80 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-39-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-39-limit]` | tap.sub_act_h -80 / -85. The tie's pSD area (TV-40) runs out first on the same key (rule.Cnt_c has no room elsewhere): at -80 TV-39's message is absent while TV-40's is printed; at -85 both |
| engine.TV-40 | substrate-tie pSD area | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | 2 tap.psd_half (sub_act_h + 2 pSD.c1) >= pSD.k: 281600 >= 250000 nm2 (31600 nm2 of room) | lower | 5 nm of tap.sub_act_h (3200 nm2); 1 nm2 of rule.pSD_k | `tests/test_engine_rules.py::test_tech_rule[TV-40-past]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-40-area-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-40-grid-limit]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-40-area-limit]` | a step of tap.sub_act_h moves the area by 3200 nm2, so its limit is off the grid: -45 (2800 nm2 over) is the last grid value accepted, -50 (400 nm2 under) refused. The limit itself: rule.pSD_k raised onto the drawn 281600 nm2 accepted, 281601 (one nm2, its last digit) refused |
| engine.TV-41 | the tap's pSD band under VDD pSD.a tall | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | psd_y1 - tap.band_y0 >= pSD.a: 310 >= 310 nm | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-41-past]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | the committed tech sits exactly on the limit (case committed accepted); one 5 nm step of tap.band_y0 (up) is refused |
| engine.TV-42 | NWell-tie Activ holds a Cont | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | tap.nw_act_h >= Cnt.a + 2 Cnt.c: 340 >= 300 nm (40 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-42-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-42-limit]` | tap.nw_act_h -40 accepted, -45 refused |
| engine.TV-43 | NWell encloses the NWell tie by NW.e | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | band_y0 - pSD.d1 - nw_act_h - nwell_y0 >= NW.e: 910 >= 240 nm (670 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-43-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-43-limit]` | tap.band_y0 -670 accepted, -675 refused |
| engine.TV-44 | N and P Activ at least Act.a tall | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | nact_y1 - nact_y0 and pact_y1 - pact_y0 >= Act.a: 640 and 820 >= 150 nm (490 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-44-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-44-limit]` | rule.Act_a +490 accepted, +495 refused: that is the N Activ side (640). The P side (820) cannot be reached alone: rule.Act_a meets the N side first, and narrowing the P Activ by a row key trips Cnt.c (TV-14/TV-15) after 0-20 nm. One message covers both sides |
| engine.TV-45 | Metal2 straps on neighbouring tracks M2.b apart | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | site_width - max(M2.a, V1.a + 2 M2.c) >= M2.b: 280 >= 210 nm (70 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-45-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-45-limit]` | row.site_width -70 accepted, -75 refused |
| engine.TV-46 | Metal2 strap not wider than the M2.e width | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | max(M2.a, V1.a + 2 M2.c) <= M2_e_w: 200 <= 390 nm (190 nm of room) | upper | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-46-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-46-limit]` | rule.M2_e_w -190 accepted, -195 refused |
| engine.TV-47 | Via1 landing at least M1.a wide | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | V1.a + 2 V1.c >= M1.a: 210 >= 160 nm (50 nm of room) | lower | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-47-past]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-47-past-even]` | `tests/test_engine_rules.py::test_tech_rule[TV-47-limit]` | rule.V1_a -50 accepted; -55 (one 5 nm step) refused with TV-48 too (135 has an odd half width); -60 (the next Via1 size on the grid) refused by TV-47 alone |
| engine.TV-48 | Via1 half width on the grid | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | rule.V1_a % (2 x rule.grid) == 0: 190 % 10 | rule | 1 nm off the 5 nm grid | `tests/test_engine_rules.py::test_tech_rule[TV-48-past-1nm]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-48-past-5nm]` | `tests/test_engine_rules.py::test_tech_rule[committed]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-48-limit]` | rule.V1_a 191 (1 nm off) and 195 (on the 5 nm grid, half width 97.5) refused; 190 and 200 accepted |
| engine.TV-49 | Via1 and Metal2 enclosures on the grid | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | rule.V1_c, V1_c1, M2_c, M2_c1 % rule.grid == 0 | rule | 1 nm off the 5 nm grid | `tests/test_engine_rules.py::test_tech_rule[TV-49-rule.V1_c]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-49-rule.V1_c1]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-49-rule.M2_c]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-49-rule.M2_c1]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | each key 1 nm off the 5 nm grid, each refused with its own message only |
| engine.TV-50 | row keys on the grid | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | 16 row keys (lvl_*, nact/pact_*, site_width, half pitches, break_pitch, edge_margin, pad_offset) % rule.grid == 0 | rule | 1 nm off the 5 nm grid | `tests/test_engine_rules.py::test_tech_rule[TV-50-row.lvl_n1]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.lvl_n2]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.lvl_g1]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.lvl_g2]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.lvl_p1]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.lvl_p2]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.nact_y0]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.nact_y1]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.pact_y0]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.pact_y1]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.site_width]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.half_pitch_contacted]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.half_pitch_uncontacted]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.break_pitch]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.edge_margin]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-50-row.pad_offset]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | each key 1 nm off the grid on the side with room; lvl_n1, lvl_n2, lvl_g1, lvl_g2, nact_y0 and pact_y1 have no room on either side, so their cases also print the neighbour rule 1 nm past (TV-12, TV-05, TV-06, TV-09, TV-20, TV-14) |
| engine.TV-51 | tech file syntax (Tech::load, Tech::v) | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | a key once, with a value, every key Tech::validate reads present, each value an integer | rule | one defect | `tests/test_engine_rules.py::test_tech_syntax_error_is_one_line[twice]`<br>`tests/test_engine_rules.py::test_tech_syntax_error_is_one_line[no-value]`<br>`tests/test_engine_rules.py::test_tech_syntax_error_is_one_line[missing]`<br>`tests/test_engine_rules.py::test_tech_syntax_error_is_one_line[not-a-number]`<br>`tests/test_engine_rules.py::test_tech_syntax_error_is_one_line[unit-suffix]` | `tests/test_engine_rules.py::test_tech_rule[committed]` | row.lvl_n1 given twice, without its value, left out, as 42O and as 420nm: each one line naming file (and line) and key. A missing key that validate does not read (layer.*, dev.*) is noticed only when a cell is built |
| engine.TV-52 | latch-up: no Activ farther than LU.a from an NWell tie with taps tap.pitch apart | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | tap.pitch/2 + tap.width <= rule.LU_a: 18000 + 960 <= 20000 nm (1040 nm of room) | upper | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-52-TV-53-past]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-52-TV-53-width-past]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-52-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-52-TV-53-limit]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-52-TV-53-width-limit]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-52-limit]` | kit LU.a: max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20 um (extra rules). The bound counts half the pitch plus the whole tap width, so it holds whether tap.pitch is read centre to centre (block/check_def.py) or between the taps' edges (tapcell -distance); the kit's deck checks the placed rows itself. Checked in doubled nm (tap.pitch + 2 tap.width <= 2 LU_a): tap.pitch +2080 (38080) accepted, +2085 refused (with TV-53: the pitch moves both); tap.width +1040 accepted, +1045 refused (both); rule.LU_a -1040 accepted, -1045 refused (alone) |
| engine.TV-53 | latch-up: no Activ farther than LU.b from a substrate tie with taps tap.pitch apart | src/tech.cpp:Tech::validate (swarl --check-tech; every engine run) | tap.pitch/2 + tap.width <= rule.LU_b: 18000 + 960 <= 20000 nm (1040 nm of room) | upper | 5 nm (one grid step of one key) | `tests/test_engine_rules.py::test_tech_rule[TV-52-TV-53-past]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-52-TV-53-width-past]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-53-past]` | `tests/test_engine_rules.py::test_tech_rule[TV-52-TV-53-limit]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-52-TV-53-width-limit]`<br>`tests/test_engine_rules.py::test_tech_rule[TV-53-limit]` | kit LU.b: max. space from N+Activ in PWell to a substrate tie = 20 um (main deck). Same bound as TV-52 on the substrate tie: rule.LU_b -1040 accepted, -1045 refused alone; the pitch and tap width cases move both |
| engine.EQ-M1b | Metal1 space between pieces (quick check M1.b) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.M1_b = 180 nm | lower | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[M1.b]` | `tests/test_engine_rules.py::test_quick_check_passes_at_the_limit[M1.b]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. Metal1 of two nets 180 nm apart in build/geo/xor2_x1.geo (Y on lvl_n2 above n1 on lvl_n1) passes as built; Y's bottom edge 5 nm down (175 nm) prints one M1.b line per n1 rect it now faces (9: the router's overlapping rects) and nothing else. good_join_p_row also draws the limit and is accepted by the build |
| engine.EQ-M1d | Metal1 area per connected piece (quick check M1.d) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.M1_d = 90000 nm2 (0.09 um2) | lower | 5 nm of one edge | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[M1.d]` | `tests/test_engine_rules.py::test_quick_check_geo_at_the_limit_passes[M1.d]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. No cell draws exactly 0.09 um2 (smallest 0.09015, xnorxor_x1), so a piece is cut onto it: the first lab whose Metal1 piece one edge cuts exactly to the limit (build/geo/buf_x1.geo, net An cut at x = 1.37 um to 0.15 x 0.60 um = 0.090000 um2) passes; the edge 5 nm further (1.375 um, 0.087 um2) prints the M1.d line. The router pads every piece to rule.M1_d, so a tech variant cannot do this |
| engine.EQ-Gatb | GatPoly space (quick check Gat.b) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.Gat_b = 180 nm | lower | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[Gat.b]` | `tests/test_engine_rules.py::test_quick_check_passes_at_the_limit[Gat.b]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. Gate lines of A and B 180 nm apart in build/geo/xor2_x1.geo pass as built; A's left edge 5 nm out (175 nm) prints the Gat.b line. good_metal2_xor3 also draws the limit and is accepted by the build |
| engine.EQ-Gate | GatPoly area per piece (quick check Gat.e) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.Gat_e = 90000 nm2 (0.09 um2) | lower | 1 nm2 | `tests/test_engine_rules.py::test_quick_check_gatpoly_area[past]`<br>`tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[Gat.e]` | `tests/test_engine_rules.py::test_quick_check_gatpoly_area[limit]`<br>`tests/test_engine_rules.py::test_quick_check_geo_at_the_limit_passes[Gat.e]` | rule.Gat_e is read by the quick check alone, so the limit is moved onto the drawn figure: good_break_join's smallest GatPoly piece (0.4098 um2) with Gat.e equal to it is accepted, with 1 nm2 more the engine refuses the cell (quick check Gat.e) and writes nothing. No cell comes near the kit's 0.09 um2 itself: the smallest GatPoly piece of every built cell is a full-height gate column of 0.4098 um2 or more. On geometry as well (swarl --quick-check): the first lab whose GatPoly piece one edge cuts exactly onto 0.09 um2 (build/geo/fatg_x1.geo, gate x cut at y = 1.0 um to 0.3 x 0.3 um) passes, the edge 5 nm further (0.0885 um2) prints the Gat.e line |
| engine.EQ-Cnta | Cont is a square of Cnt.a (quick check Cnt.a) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | == rule.Cnt_a = 160 nm | exact | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[Cnt.a-wider]`<br>`tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[Cnt.a-narrower]` | `tests/test_engine_rules.py::test_quick_check_passes_at_the_limit[Cnt.a]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. Every Cont of build/geo/xor2_x1.geo is 160 x 160 and passes; the first Cont (net Y) with one edge 5 nm out (165 wide, no other Cont closer than Cnt.b) or 5 nm in (155) prints the Cnt.a line |
| engine.EQ-Cntb | Cont space (quick check Cnt.b) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.Cnt_b = 180 nm | lower | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[Cnt.b]` | `tests/test_engine_rules.py::test_quick_check_passes_at_the_limit[Cnt.b]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. Two Cont of n1 at lvl_n1 and lvl_n2 180 nm apart in build/geo/xor2_x1.geo pass as built; the upper one moved 5 nm down (175 nm, still 160 x 160) prints the Cnt.b line. Also ctest cell_connectivity damage 3 (225 nm past) |
| engine.EQ-M2b | Metal2 space (quick check M2.b, sticks with metal2) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.M2_b = 210 nm | lower | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[M2.b]` | `tests/test_engine_rules.py::test_quick_check_geo_at_the_limit_passes[M2.b]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. Nothing drawn at the limit (closest 215 nm: build/geo/mfa_x1.geo, straps of CI and cn), so one is moved onto it: CI's strap top edge 5 nm up (210 nm) passes, 10 nm up (205 nm) prints one M2.b line per cn rect it faces (6) |
| engine.EQ-M2d | Metal2 area per piece (quick check M2.d) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.M2_d = 144000 nm2 (0.144 um2) | lower | 5 nm of one edge | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[M2.d]` | `tests/test_engine_rules.py::test_quick_check_geo_at_the_limit_passes[M2.d]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. Smallest drawn 0.341 um2, so a piece is cut onto the limit: good_metal2_xor3's Metal2 of x1 cut at y = 1.515 um to exactly 0.144000 um2 (the Via1 the cut leaves without Metal2 removed with it; no rect narrower than M2.a) passes; at 1.52 um (0.143 um2) it prints the M2.d line. Also ctest metal2 damage 5 (0.044 um2 past) |
| engine.EQ-V1a | Via1 is a square of V1.a (quick check V1.a) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | == rule.V1_a = 190 nm | exact | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[V1.a-wider]`<br>`tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[V1.a-narrower]` | `tests/test_engine_rules.py::test_quick_check_passes_at_the_limit[V1.a]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. Every Via1 of good_metal2_xor3 is 190 x 190 and passes. Narrower: one edge 5 nm in (185), the V1.a line alone. Wider: n2's Via1 bottom edge 5 nm out (195), where its Metal2 strap runs on, prints V1.a and also V1.c/V1.c1: the Metal1 landing is V1.a + 2 V1.c1 by V1.a + 2 V1.c, no room on any side, so a wider cut cannot keep it |
| engine.EQ-V1b | Via1 space (quick check V1.b) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.V1_b = 220 nm | lower | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[V1.b]` | `tests/test_engine_rules.py::test_quick_check_geo_at_the_limit_passes[V1.b]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. Nothing drawn at the limit (closest 225 nm: build/geo/mfa_x1.geo, Via1 of CI and cn), so CI's Via1 moves with its Metal1 landing and Metal2 pad (they keep enclosing it): 5 nm up (220 nm) passes, 10 nm up (215 nm) prints V1.b and the pad's M2.b lines (9): facing pads are V1.b - 2 M2.c = 210 nm = M2.b apart, so they cross M2.b on the same step. Also ctest metal2 damage 4 (210 nm past) |
| engine.EQ-V1c | Metal1 encloses Via1 on the sides (quick check V1.c/V1.c1) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.V1_c = 10 nm | lower | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[V1.c]` | `tests/test_engine_rules.py::test_quick_check_passes_at_the_limit[V1.c-V1.c1]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. X1's Via1 in good_metal2_xor3 whose Metal1 landing (its own rect, 10 nm sides, 50 nm end caps, nothing else of x1 beyond it) passes as built; the landing's bottom (side) edge 5 nm in prints the V1.c/V1.c1 line |
| engine.EQ-V1c1 | Metal1 end caps of a Via1 (quick check V1.c/V1.c1) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.V1_c1 = 50 nm | lower | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[V1.c1]` | `tests/test_engine_rules.py::test_quick_check_passes_at_the_limit[V1.c-V1.c1]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. As EQ-V1c; the landing's left (end-cap) edge 5 nm in (45 nm) prints the V1.c/V1.c1 line. Also ctest metal2 damage 3 (45 nm past) |
| engine.EQ-M2c | Metal2 encloses Via1 on the sides (quick check M2.c/M2.c1) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.M2_c = 5 nm | lower | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[M2.c]` | `tests/test_engine_rules.py::test_quick_check_passes_at_the_limit[M2.c-M2.c1]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. X1's Via1 in good_metal2_xor3 with its own Metal2 pad (5 nm sides, 50 nm end caps) passes as built. The pad is M2.a wide (V1.a + 2 M2.c = 200), so its side edge moved in would trip M2.a too: instead the Via1 moves 5 nm towards the side (with its Metal1 landing, which keeps enclosing it): side 0 nm, the M2.c/M2.c1 line alone |
| engine.EQ-M2c1 | Metal2 end caps of a Via1 (quick check M2.c/M2.c1) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.M2_c1 = 50 nm | lower | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[M2.c1]` | `tests/test_engine_rules.py::test_quick_check_passes_at_the_limit[M2.c-M2.c1]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. As EQ-M2c; the pad's left (end-cap) edge 5 nm in (45 nm) prints the M2.c/M2.c1 line. Also ctest metal2 damage 2 (30 nm past) |
| engine.EQ-M2a | Metal2 width (quick check M2.a) | src/geom.cpp:quick_check (src/main.cpp before a cell is written; swarl --quick-check on a .geo) | >= rule.M2_a = 200 nm | lower | 5 nm | `tests/test_engine_rules.py::test_quick_check_geo_one_step_past_fails[M2.a]` | `tests/test_engine_rules.py::test_quick_check_passes_at_the_limit[M2.a]` | The case: the test picks the figure in a built cell's .geo, writes the damaged copy under tmp_path and runs swarl --tech T --quick-check COPY.geo [--metal2] (the same quick_check main.cpp calls); the past copy must print exactly the expected lines and exit 1, the limit copy pass. Good_metal2_xor3's straps are 200 nm wide and pass; the first strap rect exactly M2.a wide and clear of any Via1 (x1) with a long edge 5 nm in (195 nm) prints the M2.a line. Also ctest metal2 damage 5 (40 nm past) |
| engine.EQ-M2edge | Metal2 at least ceil(M2.b/2) inside the cell's left and right edges | src/tests/test_metal2.cpp (ctest metal2, `inside`) | >= 105 nm | lower | 5 nm | **none** | **none** | a ctest assertion on the built good_metal2_xor3 (its Metal2 is 3170 nm or more inside), no pytest node; not one of the quick checks main.cpp runs (swarl --quick-check runs only those): a case needs a stick whose Metal2 the router puts at the edge |
| engine.EQ-M2rail | Metal2 at least M2.b from a rail-wide pad on either rail | src/tests/test_metal2.cpp (ctest metal2, `clear_of_rails`) | y0 >= rail/2 + M2.b = 360 nm, y1 <= H - 360 = 2580 nm | lower, upper | 5 nm | **none** | **none** | a ctest assertion on the built good_metal2_xor3 (drawn 590 and 2190 nm, far inside), no pytest node; the router keeps the bound by construction (src/cell.cpp lo/hi) |
| engine.EQ-M2use | the Metal2 case uses Via1 and Metal2 | src/tests/test_metal2.cpp (ctest metal2) | Via1 >= 2, Metal2 shapes >= 1 | lower | one count | **none** | **none** | a guard that the ctest case still exercises Metal2 (6 Via1, 29 Metal2 rects today), not a figure of the cells; tests/test_metal2.py::build guards the same for pytest. No case one count under |
| engine.EQ-open | every net in one piece (build_cell's connectivity check) | src/cell.cpp:check_connectivity | no open net | rule | one defect | **none** | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | past: ctest cell_connectivity damage 1 (diffusion Cont of an output removed) and ctest metal2 damage 1 (Via1 removed), not pytest nodes; no stick builds an open net (the router fails first, EQ-route) |
| engine.EQ-short | no two nets joined (build_cell's connectivity check) | src/cell.cpp:check_connectivity | no short | rule | one defect | **none** | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | past: ctest cell_connectivity damage 2 (a Metal1 sheet over the cell), not a pytest node; no stick builds a short |
| engine.EQ-route | every net routed | src/router.cpp (build_cell) | no unroutable net | rule | one defect | `tests/test_engine.py::test_unroutable_cell_names_its_nets` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | also ctest router (tests/cases/stick/unroutable_wall.stick) |
| engine.EQ-M2strap | the router's Metal2 strap and hop | src/tests/test_router.cpp (ctest router) | strap area >= M2.d = 0.144 um2; a hop uses exactly 2 Via1 | lower, exact | 5 nm | **none** | **none** | ctest-only assertions on the router's own output, no pytest node and no damaged case |
| engine.EQ-det | the same stick gives the same GDS | tests/test_engine.py::test_same_stick_same_gds; src/tests/test_router.cpp | byte-identical | rule | one defect | **none** | `tests/test_engine.py::test_same_stick_same_gds` | a nondeterministic build cannot be provoked from outside the engine: no failing case |
| engine.stick.bad_name | stick rule: '3x' is not a net name | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_bad_name) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_bad_name]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_bad_name.stick; the good sticks obey every stick rule |
| engine.stick.break_one_row | stick rule: 6:4: error: a break in one row only, after column 1 | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_break_one_row) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_break_one_row]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_break_one_row.stick; the good sticks obey every stick rule |
| engine.stick.gate_on_break | stick rule: 5:10: error: a gate on a break | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_gate_on_break) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_gate_on_break]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_gate_on_break.stick; the good sticks obey every stick rule |
| engine.stick.join_nets | stick rule: '=' joins one diffusion, but the nets differ: VSS = Z | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_join_nets) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_join_nets]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_join_nets.stick; the good sticks obey every stick rule |
| engine.stick.lengths | stick rule: p and n rows have different lengths | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_lengths) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_lengths]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_lengths.stick; the good sticks obey every stick rule |
| engine.stick.metal2_no_net | stick rule: 5:1: error: 'metal2' with no net name | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_metal2_no_net) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_metal2_no_net]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_metal2_no_net.stick; the good sticks obey every stick rule |
| engine.stick.metal2_not_in_row | stick rule: net n1 given to 'metal2' is in no row | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_metal2_not_in_row) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_metal2_not_in_row]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_metal2_not_in_row.stick; the good sticks obey every stick rule |
| engine.stick.metal2_rail | stick rule: 5:8: error: the rail VDD cannot use Metal2 inside a cell | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_metal2_rail) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_metal2_rail]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_metal2_rail.stick; the good sticks obey every stick rule |
| engine.stick.metal2_series | stick rule: net x is an uncontacted series node: it has no wire to put on Metal2 | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_metal2_series) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_metal2_series]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_metal2_series.stick; the good sticks obey every stick rule |
| engine.stick.metal2_tap | stick rule: 4:8: error: a tap cell has no wires: 'metal2' does not apply | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_metal2_tap) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_metal2_tap]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_metal2_tap.stick; the good sticks obey every stick rule |
| engine.stick.metal2_twice | stick rule: 5:10: error: net m given to 'metal2' twice | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_metal2_twice) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_metal2_twice]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_metal2_twice.stick; the good sticks obey every stick rule |
| engine.stick.missing_join | stick rule: the row ends with gate Z | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_missing_join) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_missing_join]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_missing_join.stick; the good sticks obey every stick rule |
| engine.stick.no_cell | stick rule: error: no 'cell' line | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_no_cell) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_no_cell]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_no_cell.stick; the good sticks obey every stick rule |
| engine.stick.one_terminal | stick rule: net Q has one terminal | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_one_terminal) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_one_terminal]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_one_terminal.stick; the good sticks obey every stick rule |
| engine.stick.pin_no_name | stick rule: 3:1: error: 'input' with no pin name | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_pin_no_name) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_pin_no_name]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_pin_no_name.stick; the good sticks obey every stick rule |
| engine.stick.rail_gate | stick rule: the rail VDD is used as a gate | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_rail_gate) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_rail_gate]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_rail_gate.stick; the good sticks obey every stick rule |
| engine.stick.rail_row | stick rule: 6:4: error: VDD on the N row | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_rail_row) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_rail_row]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_rail_row.stick; the good sticks obey every stick rule |
| engine.stick.undriven_gate | stick rule: net G drives a gate but nothing drives it | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_undriven_gate) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_undriven_gate]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_undriven_gate.stick; the good sticks obey every stick rule |
| engine.stick.unknown_statement | stick rule: 3:1: error: unknown statement 'inptu' | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_unknown_statement) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_unknown_statement]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_unknown_statement.stick; the good sticks obey every stick rule |
| engine.stick.unused_pin | stick rule: pin C is declared but in no row | src/stick.cpp:parse_stick (swarl; also ctest stick_bad_unused_pin) | refused with file:line:col, the error and a hint | rule | one defect | `tests/test_engine_rules.py::test_bad_stick_refused[bad_unused_pin]` | `tests/test_engine_rules.py::test_good_stick_accepted[good_break_join]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_p_row]`<br>`tests/test_engine_rules.py::test_good_stick_accepted[good_join_same_net]` | tests/cases/stick/bad_unused_pin.stick; the good sticks obey every stick rule |

### grader (tests/thresholds/grader.toml)

| id | what | where | limit | sides | one step | fails one step past | passes at the limit | note |
|---|---|---|---|---|---|---|---|---|
| grader.area | cell area (prBoundary 189/4, else the bounding box) not above area_max_um2 (GR-area) | flow/grade.py:prepare (measures) and finish (area <= limit + 1e-9) | area_max_um2 of labs/LAB/check.spec (inv_x1: 5.6448 um2, its reference area) | upper | 1 in the last digit of area_max_um2 (0.0001 um2); 5 nm of bounding-box width (no prBoundary); one site (0.48 um) of prBoundary width (a prBoundary 5 nm wider is rejected before: grader.prboundary_x) | `tests/test_grader_limits.py::test_area_one_step_over_fails[limit-one-digit-under]`<br>`tests/test_grader_limits.py::test_area_one_step_over_fails[prboundary-one-site-wider]`<br>`tests/test_grader_limits.py::test_area_one_step_over_fails[no-prboundary-bbox-one-step-wider]` | `tests/test_grader_limits.py::test_area_at_the_limit_passes[reference]`<br>`tests/test_grader_limits.py::test_area_at_the_limit_passes[no-prboundary-bbox-at-the-limit]`<br>`tests/test_grader.py::test_reference_passes[inv_x1]` | inv_x1's reference (1.92 x 2.94 um) against a check.spec copy stating 5.6447, and its prBoundary one site wider (2.40 x 2.94 = 7.056 um2) against 5.6448: area FAIL; without a prBoundary, every shape cut to the reference's prBoundary box (bounding box 1.92 x 2.94 um: passes) and one Metal1 shape 5 nm further right (1.925 x 2.94 = 5.6595 um2: FAIL). The reference at 5.6448 passes (in full, DRC and LVS run, in test_reference_passes). The area cases hand finish() a clean DRC and an LVS not run: they read only the area row |
| grader.delay | worst of rise and fall of the graded arc, post-layout, not above delay_max_ns (GR-delay) | flow/grade.py:finish (max(rise, fall) <= delay_max_ns) | delay_max_ns of labs/LAB/check.spec, stated to 0.001 ns (inv_x1: 0.107 ns at typ, slew 0.1 ns, load 0.01 pF) | upper | 0.001 ns (the last digit delay_max_ns is stated in) | `tests/test_grader_limits.py::test_delay_one_digit_under_the_measured_fails` | `tests/test_grader_limits.py::test_delay_at_or_one_digit_over_the_measured_passes[measured]`<br>`tests/test_grader_limits.py::test_delay_at_or_one_digit_over_the_measured_passes[one-digit-over]` | inv_x1's reference measured once (LVS, klayout-pex, ngspice: worst 0.0931 ns); check.spec copies with delay_max_ns 0.093 (fails), the measured value itself and 0.094 (pass), each judged by finish() on that one measurement |
| grader.delay-skip | no delay without an LVS match (a fail); a lab with no delay_arc (tie cells) passes the delay row (GR-delayskip) | flow/grade.py:finish | LVS match and pin binding before the delay is measured | rule | LVS not matched | `tests/test_grader_limits.py::test_delay_not_measured_when_lvs_fails` | `tests/test_grader_limits.py::test_tie_cell_grades_no_delay`<br>`tests/test_grader.py::test_reference_passes[inv_x1]` |  |
| grader.pass | the verdict: every check (DRC, LVS, copy, area, delay) passes, exit 0, else exit 1 (GR-pass) | flow/grade.py:finish (all checks pass) and grade_one | all five rows pass | rule | one row failing | `tests/test_grader.py::test_spacing_cut_fails_drc[xor2_x1]`<br>`tests/test_grader_limits.py::test_area_one_step_over_fails[limit-one-digit-under]` | `tests/test_grader.py::test_reference_passes[inv_x1]` |  |
| grader.copy | no kit cell copied: the submitted cell does not equal a sg13g2_stdcell cell in Activ, GatPoly and Metal1, moved, turned, mirrored or renamed (copy row of the report) | flow/grade.py:finish (nocopy.find on the submission: any equal cell fails) | XOR area above 0 with every kit cell | rule | a copy (XOR area 0) against one edge of it moved 5 nm | `tests/test_grader_limits.py::test_kit_cell_fails_the_copy_row` | `tests/test_grader.py::test_reference_passes[inv_x1]` | the kit's sg13g2_inv_1 renamed to the lab's cell fails the copy row through grade.py's own prepare/finish; the reference passes every row. One edge 5 nm off a kit cell is not a copy: views.copy.* (flow/nocopy.py's rule is exact equality) |
| grader.far | bounding box of the submitted cell at most 4 x area_max_um2, else rejected as far too large (GR-far) | flow/grade.py:load (top.bbox() width x height in integer nm2 > round(4 * area_max_um2 * 1e6)) | 4 x area_max_um2 (inv_x1: 22.5792 um2 = 22579200 nm2) | upper | 5 nm of bounding-box width | `tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[bbox-one-step-over-4x]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[bbox-at-4x]` | a Metal1 square at the far corner makes the bounding box 3.84 x 5.88 um from the reference's corner (-0.075, -0.15) um: exactly 4 x 5.6448 um2, accepted; 5 nm wider (3.845 x 5.88 um) rejected. Before issue 13 load() compared floats in um2 and rejected the box at the limit too (3.84 * 5.88 came out as 22.579200000000004) |
| grader.dbu | database unit of the GDS is the kit's 0.001 um (GR-dbu) | flow/grade.py:load (abs(dbu - 0.001) > 1e-12: rejected) | 0.001 um (1 nm), within 1e-12 | upper, lower | 0.001 um upward (the last digit it is stated in); 0.0005 um downward (0.000 is no unit) | `tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[dbu-0.002]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[dbu-0.0005]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[reference]` |  |
| grader.tops | exactly one top cell holding shapes (GR-tops) | flow/grade.py:load (len(tops) > 1: rejected; 0 is grader.input) | 1 top cell | upper | one more top cell | `tests/test_grader.py::test_bad_input_gets_one_clear_line[two_tops-2 top cells]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[reference]` |  |
| grader.input | the input is a readable, non-empty GDS file holding shapes (GR-empty) | flow/grade.py:load | a file that exists, is no folder, is not empty, reads as GDS and holds shapes | rule | one defect | `tests/test_grader.py::test_bad_input_gets_one_clear_line[<lambda>-no such file]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[folder]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[empty-file]`<br>`tests/test_grader.py::test_bad_input_gets_one_clear_line[<lambda>-not a readable GDS file]`<br>`tests/test_grader.py::test_bad_input_gets_one_clear_line[empty_gds-no shapes]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[reference]` |  |
| grader.name | the top cell is named as check.spec's cell (GR-name) | flow/grade.py:load | top.name == cell (inv_x1: swarl_inv_x1) | exact | another name | `tests/test_grader.py::test_bad_input_gets_one_clear_line[renamed-the top cell is my_xor, expected swarl_inv_x1]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[reference]` |  |
| grader.label-missing | every schematic pin but VPB, VNB has a label on Metal1 text 8/25 (GR-label-missing) | flow/grade.py:load | all required pins labelled | rule | one label removed | `tests/test_grader.py::test_bad_input_gets_one_clear_line[make-no pin label Y]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[reference]` |  |
| grader.label-layer | a pin label found on another text layer is named as on the wrong layer (GR-label-layer) | flow/grade.py:load | pin labels on 8/25 | rule | one label moved to Metal2 text 10/25 | `tests/test_grader.py::test_bad_input_gets_one_clear_line[make-label A is on the wrong layer]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[reference]` |  |
| grader.label-on-metal1 | each pin label's point touches Metal1 (8/0 or 8/2) (GR-label-onM1) | flow/grade.py:load (Metal1 interacting a 1 nm box at the label) | the label on Metal1 or on its edge | rule | 5 nm | `tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[label-one-step-off-metal1]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[label-one-step-off-metal1-in-a-subcell]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[label-on-the-metal1-edge]`<br>`tests/test_grader_limits.py::test_load_accepts_at_the_limit[reference]`<br>`tests/test_grader_limits.py::test_load_accepts_at_the_limit[in-a-subcell]`<br>`tests/test_grader_limits.py::test_load_accepts_at_the_limit[label-on-the-metal1-edge-in-a-subcell]` | label A of inv_x1 moved right along its y onto the right edge of its Metal1 (accepted) and one grid step past it (rejected, the line naming where the label is). The same with the cell's contents in a subcell placed at x 1 um (translated back inside it, so that flattened it is the same cell): before issue 13 load() dropped the instance's offset and rejected the reference arranged so as 'label A at (-0.520, 1.630) um is not on Metal1' |
| grader.label-extra | no Metal1 text label other than the pins (GR-label-extra) | flow/grade.py:load (found - required) | exactly the schematic's pins but VPB, VNB | upper | one extra label | `tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[extra-label]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[reference]` |  |
| grader.row | a drawn prBoundary is one row: y from 0 to the taps' height (new in issue 13: a shorter prBoundary passed the area check) | flow/grade.py:load | prBoundary bottom 0, top 2.940 um (the height of build/geo/tap.geo) | exact | 5 nm of either edge, up and down | `tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[prboundary-top-one-step-up]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[prboundary-top-one-step-down]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[prboundary-bottom-one-step-up]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[prboundary-bottom-one-step-down]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[reference]` | before this check inv_x1 with its prBoundary cut to 1.0 um tall was graded PASS with 1.92 um2 against 5.6448 (neither the kit's DRC nor LVS reads 189/4); a cell without a prBoundary is still measured by its bounding box |
| grader.prboundary_x | a drawn prBoundary starts at x 0 and is a whole number of sites wide (new in issue 13: a prBoundary with its left or right edge moved in by 5 nm passed with a smaller area) | flow/grade.py:load (pr.bbox().left != 0 or pr.bbox().width() % SITE_NM: rejected) | left edge x 0; width a multiple of 0.48 um (tech/swarl7t.tech row.site_width) | exact | 5 nm of either edge, in and out | `tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[prboundary-left-one-step-in]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[prboundary-left-one-step-out]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[prboundary-right-one-step-in]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[prboundary-right-one-step-out]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[reference]`<br>`tests/test_grader_limits.py::test_area_one_step_over_fails[prboundary-one-site-wider]` | inv_x1's prBoundary (x 0 to 1.92 um, 4 sites) with its left edge 5 nm in or out, its right edge 5 nm in or out: rejected in one line through the command line; the reference is accepted, and so is a prBoundary one whole site wider (load() takes it; the area check then fails it, which is what that case shows) |
| grader.reserved-name | no cell of the submission is named as a cell the grader builds around it: swarl_grade, swarl_batch, swarl_batch_<n>, and the tap's swarl_tap unless the lab is the tap (new in issue 13) | flow/grade.py:load (RESERVED and the name in build/geo/tap.geo, less the lab's own cell) | no such name | rule | one subcell so named | `tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[subcell-named-swarl_grade]`<br>`tests/test_grader_limits.py::test_load_rejects_the_graders_cell_names[swarl_batch]`<br>`tests/test_grader_limits.py::test_load_rejects_the_graders_cell_names[swarl_batch_3]`<br>`tests/test_grader_limits.py::test_load_rejects_the_graders_cell_names[swarl_tap]` | `tests/test_grader_limits.py::test_load_accepts_at_the_limit[in-a-subcell]` | inv_x1's contents in a subcell placed at x 1 um: named swarl_grade, rejected through the command line in one line; named swarl_batch, swarl_batch_3 or swarl_tap, rejected by load(); named swarl_inv_x1_core, accepted. The exemption of the tap lab is not exercised: labs/tap has no cell.cdl, so load() cannot grade it |
| grader.spec | check.spec (the lab's or a --spec copy) exists and states cell, area_max_um2 and, with a delay_arc, delay_max_ns, delay_slew_ns, delay_load_pf as numbers (GR-spec) | flow/grade.py:main and prepare | every key present and a number | rule | one key left out, or stated with a unit | `tests/test_grader.py::test_unknown_lab`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[spec-no-such-file]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[spec-without-delay_max_ns]`<br>`tests/test_grader_limits.py::test_bad_input_rejected_in_one_line[spec-area-not-a-number]` | `tests/test_grader_limits.py::test_delay_at_or_one_digit_over_the_measured_passes[one-digit-over]`<br>`tests/test_grader.py::test_reference_passes[inv_x1]` | a number stated with a unit ('5.6448 um2') crashed prepare() with a traceback before issue 13 |
| grader.class | grade.py --class: exit 0 only when every file of the folder passes (GR-class) | flow/grade.py:main | all rows pass | rule | one file failing | `tests/test_grader.py::test_class_folder_csv` | **none** | one step past: alice.gds (the reference) passes, bob.gds (not a GDS) fails, and the exit is 1. No case at the limit yet (a folder in which every file passes, exit 0): it needs a real grade of at least one file through --class (DRC, LVS and, for a lab with an arc, the delay: about 26 s on 2 cores for tiehi alone), too dear for CI's budget; the one case used to be listed on both sides, which the register does not allow (tests/test_thresholds.py) |
| grader.batch-gap | submissions of a batch DRC run are placed GAP apart, farther than any rule that can reach across empty space (GR-batch) | flow/grade.py:batch_drc (GAP = 10000 nm) | 10 um | lower | none yet | **none** | **none** | checked for issue 13, no case: the kit's LU.a reaches 20 um but grows the NWell tie only inside NWell (ext_enlarge_inside), which cannot cross the empty gap, and no LU.b is in the deck; the rules reaching past 10 um across space are pad, passivation and LBE rules (Passiv, dfpad, LBE), layers no cell draws. fatg_x1 with a P+Activ 20.7 um from its tap (NWell stretched 22 um right) gets the same markers (LU.a, NW.c, Act.d, pSD.c) alone and with a neighbour 10 um away. test_grader.py::test_single_file_grade_equals_batch compares one damaged xor2_x1 alone and in the batch |
| grader.nowrite | the grader writes nothing into the student's folder but the report it is asked for (GR-nowrite) | flow/grade.py:grade_one | the folder holds the submission only after grading with --json elsewhere | rule | one file written | **none** | `tests/test_grader.py::test_reference_passes[inv_x1]` | a property of the grader, not of an input: no submission can step past it, so no failing case |

### lvs (tests/thresholds/lvs.toml)

| id | what | where | limit | sides | one step | fails one step past | passes at the limit | note |
|---|---|---|---|---|---|---|---|---|
| lvs.cell | a cell between two taps, flat, against its schematic's tied view: the circuits match (no open, no short, no device missing or extra) | flow/lvs.py:run_lvs (kit deck sg13g2.lvs, flat mode); tests/test_grader.py::test_reference_passes (every lab: the grader LVS of its reference) | match: no circuit-pair problem | rule | one defect: a Metal1 wire cut, a Metal1 bar between two nets, one transistor removed, one contact removed | `tests/test_lvs_cases.py::test_metal1_cut_is_an_open_of_that_net`<br>`tests/test_lvs_cases.py::test_metal1_bar_is_a_short_of_both_nets`<br>`tests/test_lvs_cases.py::test_transistor_removed_from_layout_is_named`<br>`tests/test_signoff.py::test_lvs_catches_missing_contact` | `tests/test_lvs_cases.py::test_as_built_copy_matches`<br>`tests/test_grader.py::test_reference_passes[xor2_x1]` | Each failing case must also name the defect: the open names net Y split in 2, the short names both nets, the removed NMOS is the one schematic device without a layout partner. |
| lvs.bind | every pin label sits on the schematic net of its own name (the deck pairs nets by topology and would match a swap) | flow/lvs.py:run_lvs (pin-binding loop after a match) | exact: label == paired schematic net | rule | two pin labels exchanged | `tests/test_lvs_cases.py::test_swapped_pin_labels_fail`<br>`tests/test_signoff.py::test_deep_lvs_binds_pin_labels_inside_cells` | `tests/test_lvs_cases.py::test_as_built_copy_matches` | xor2_x1 A and B exchanged (flat): match true, pin_binding_ok false, both labels named; inv_x1 A and Y exchanged (deep). |
| lvs.params.W | MOS width W, layout against schematic | kit deck sg13g2.lvs (rule_decks/custom_reader.lvs: a plain DeviceClassMOS4Transistor, no tolerance set: KLayout compares W exactly), through flow/lvs.py:run_lvs | equal (0 nm difference) | exact | 5 nm | `tests/test_lvs_cases.py::test_layout_width_one_step_off_is_named[narrower]`<br>`tests/test_lvs_cases.py::test_layout_width_one_step_off_is_named[wider]`<br>`tests/test_lvs_cases.py::test_schematic_parameter_one_step_off_is_named[MP0]`<br>`tests/test_lvs_cases.py::test_schematic_parameter_one_step_off_is_named[MN0]` | `tests/test_lvs_cases.py::test_as_built_copy_matches` | Layout: one PMOS Activ notched 5 nm (0.815 vs 0.82 um), one NMOS Activ grown 5 nm (0.645 vs 0.64 um), each named at its position. Schematic copy: MP0 w 825n, MN0 w 635n. W is the length of the gate's edges on source and drain: Activ grown 5 nm under the gate alone leaves W and changes L (0.131). |
| lvs.params.L | MOS length L, layout against schematic | kit deck sg13g2.lvs (no MOS tolerance: KLayout compares L exactly), through flow/lvs.py:run_lvs | equal (0 nm difference) | exact | 5 nm | `tests/test_lvs_cases.py::test_schematic_parameter_one_step_off_is_named[MP1]`<br>`tests/test_lvs_cases.py::test_schematic_parameter_one_step_off_is_named[MN1]` | `tests/test_lvs_cases.py::test_as_built_copy_matches` | A schematic copy with MP1 l 135n and MN1 l 125n; each named with both figures. |
| lvs.deep | every cell alone between taps in the deck's deep mode, against its schematic with body pins: every circuit matches, pins bound, no top problem | flow/lvs_deep.py:check; tests/test_signoff.py::test_deep_lvs_cells_between_taps | match, pins bound | rule | one defect per schematic copy (VPB/VNB swapped; one PMOS bulk on VDD; one NMOS dropped) | `tests/test_signoff.py::test_deep_lvs_catches_damaged_schematics` | `tests/test_signoff.py::test_deep_lvs_cells_between_taps` |  |
| lvs.array | the mirrored-row abutment array against its assembled schematic (flat) | flow/lvs.py:run_lvs; tests/test_signoff.py::test_drc_lvs_abutment_array | match | rule | one defect in the array | **none** | `tests/test_signoff.py::test_drc_lvs_abutment_array` | No damaged array: the checker is the flat run_lvs of lvs.cell, whose defects are covered on a cell; a damaged array copy would cost one more array-sized LVS run. |
| lvs.tiedview | schematics carry body pins last, PMOS bulks on VPB and NMOS bulks on VNB; the tied view has the same devices with VPB, VNB on VDD, VSS | tests/test_signoff.py::test_schematics_have_body_pins_and_tied_views (flow/lvs.py:tied_cdl) | exact structure | rule | one bulk on a rail | **none** | `tests/test_signoff.py::test_schematics_have_body_pins_and_tied_views` | The check is written inside the test over labs/*/cell.cdl; a damaged copy cannot be given to it. Proposed: a function in flow/lvs.py (body_pin_problems(cdl, cell)) that the test calls, so a copy with one bulk on VDD can be shown failing. (Deep LVS already fails such a copy: lvs.deep.) |
| lvs.metal2 | a cell with Via1/Metal2 (good_metal2_xor3.stick) matches, pins bound, alone and in an abutment array | flow/lvs.py:run_lvs; tests/test_metal2.py | match, pins bound | rule | one defect on Metal2 | **none** | `tests/test_metal2.py::test_metal2_cell_passes_kit_drc_and_lvs`<br>`tests/test_metal2.py::test_metal2_cell_in_abutment_array` | No damaged Metal2 copy; the checker is lvs.cell's. The block's Metal2 short (lvs.block_deep) shows the deck sees Metal2. |
| lvs.grader | the grader's LVS verdict on a student cell: match and pins bound | flow/grade.py:finish (lvs.pass = match and pin_binding_ok) | match, pins bound | rule | one contact removed; two inputs swapped; an inner net's wires cut | `tests/test_grader.py::test_removed_contact_or_swapped_inputs_fail_lvs[contact-xor2_x1]`<br>`tests/test_grader.py::test_removed_contact_or_swapped_inputs_fail_lvs[swap-xor2_x1]`<br>`tests/test_grader.py::test_cut_inner_node_fails_lvs_and_names_it[xor2_x1]` | `tests/test_grader.py::test_reference_passes[xor2_x1]` | Existing cases (every lab has them; xor2_x1 listed). |
| lvs.block_deep | the routed block in the deck's deep mode against build/block/swarl_block.cdl: match, pins bound | block/run.py stage lvs (flow/lvs.py --mode deep) | match, pins bound | rule | one Metal2 bar joining two routed signal nets | `tests/test_block_stages.py::test_block_lvs_metal2_bar_is_a_short[deep]` | `tests/test_block.py::test_every_stage_passed` | The short is named: layout net a[0],a[1] joins schematic nets A[0], A[1] (the nets depend on the routing). |
| lvs.block_flat | the routed block's LVS copy (no cell pin labels), flat, against swarl_block.cdl: match, pins bound | block/run.py stage lvs_flat (flow/lvs.py, flat) | match, pins bound | rule | one Metal2 bar joining two routed signal nets | `tests/test_block_stages.py::test_block_lvs_metal2_bar_is_a_short[flat]` | `tests/test_block.py::test_every_stage_passed` |  |
| lvs.block_body | every instance of the block's schematic has VPB on VDD and VNB on VSS; the deck logs name deep and flat mode | tests/test_block.py::test_lvs_stages_ran_deep_and_flat (on build/block) | exact | rule | one instance's body pin on a signal net | **none** | `tests/test_block.py::test_lvs_stages_ran_deep_and_flat` | The check reads the built files inside the test; a damaged CDL cannot be given to it. Proposed: the same check as a function of block/netlist2cdl.py (or flow/lvs.py) that the test calls on build/block/swarl_block.cdl and on a copy with one VPB moved. |

### unmet (tests/thresholds/unmet.toml)

| id | what | where | limit | sides | one step | fails one step past | passes at the limit | note |
|---|---|---|---|---|---|---|---|---|
| unmet.area-arith | targets.toml area-arith: area_ratio of each arithmetic cell beside its kit reference | flow/unmet.py:m_compare (v <= max) | ≤ 0.80 | upper | 0.01 (the list states the figure in hundredths) | `tests/test_judge_limits.py::test_compare_aim_one_step_past_is_unmet[area-arith]` | `tests/test_judge_limits.py::test_compare_aim_at_the_limit_is_met[area-arith]`<br>`tests/test_unmet.py::test_compare_rows_move_both_ways` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.delay-arith | targets.toml delay-arith: delay_ratio of each arithmetic cell beside its kit reference | flow/unmet.py:m_compare (v <= max) | ≤ 1.10 | upper | 0.01 (the list states the figure in hundredths) | `tests/test_judge_limits.py::test_compare_aim_one_step_past_is_unmet[delay-arith]` | `tests/test_judge_limits.py::test_compare_aim_at_the_limit_is_met[delay-arith]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.energy-arith | targets.toml energy-arith: energy_ratio of each arithmetic cell beside its kit reference | flow/unmet.py:m_compare (v <= max) | ≤ 1.00 | upper | 0.01 (the list states the figure in hundredths) | `tests/test_judge_limits.py::test_compare_aim_one_step_past_is_unmet[energy-arith]` | `tests/test_judge_limits.py::test_compare_aim_at_the_limit_is_met[energy-arith]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.area-row | targets.toml area-row: area_ratio of each row cell beside its kit reference | flow/unmet.py:m_compare (v <= max) | ≤ 1.00 | upper | 0.01 (the list states the figure in hundredths) | `tests/test_judge_limits.py::test_compare_aim_one_step_past_is_unmet[area-row]`<br>`tests/test_unmet.py::test_compare_rows_move_both_ways` | `tests/test_judge_limits.py::test_compare_aim_at_the_limit_is_met[area-row]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.spot-every-cell | targets.toml spot-every-cell: each cell of lib/swarl_typ.lib with a schematic re-simulated by this run's spot (build/char/<lab>/spot_typ.json) | flow/unmet.py:m_spot_cells | spot file written at or after build/test/started | lower, rule | 2 s before the run's start; the file absent (a cell of SPOT_NOT_IN_TEST); no start stamp | `tests/test_judge_limits.py::test_spot_older_than_the_run_is_unmet`<br>`tests/test_judge_limits.py::test_spot_of_a_cell_left_out_is_unmet`<br>`tests/test_judge_limits.py::test_spot_without_a_run_start_is_no_figure` | `tests/test_judge_limits.py::test_spot_written_at_the_run_start_is_met`<br>`tests/test_judge_limits.py::test_spot_every_cell_met_when_this_run_simulated_each` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.char-time | targets.toml char-time: full characterization, minutes on two cores (reports/char.md) | flow/unmet.py:m_char_time | ≤ 10.0 min (CPU seconds summed over jobs / 2) | upper | 1 s of the summed seconds | `tests/test_judge_limits.py::test_char_time_one_step_past_is_unmet`<br>`tests/test_judge_limits.py::test_char_time_of_wall_time_is_no_figure` | `tests/test_judge_limits.py::test_char_time_at_the_limit_is_met` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.test-time | targets.toml test-time: make test, minutes on two cores (reports/ci_time.md; and this run's clock on a machine of two cores) | flow/unmet.py:m_test_time | ≤ 30.0 min | upper | 1 s | `tests/test_judge_limits.py::test_test_time_one_step_past_is_unmet[report]`<br>`tests/test_judge_limits.py::test_test_time_one_step_past_is_unmet[clock]` | `tests/test_judge_limits.py::test_test_time_at_the_limit_is_met[report]`<br>`tests/test_judge_limits.py::test_test_time_at_the_limit_is_met[clock]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); the clock case fakes two cores and the time |
| unmet.test-time.run | targets.toml test-time: the timed run is of two cores and exited 0 | flow/unmet.py:m_test_time | cores == 2 and exit code 0 | exact | one core; exit code 2 | `tests/test_judge_limits.py::test_test_time_one_step_past_is_unmet[exit-code]`<br>`tests/test_judge_limits.py::test_test_time_one_step_past_is_unmet[cores]` | `tests/test_judge_limits.py::test_test_time_at_the_limit_is_met[report]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.block-slack | targets.toml block-slack: the routed block's worst slack per corner (sta_<corner>.log WORST) | flow/unmet.py:m_block_slack (slack >= min) | ≥ 0.0 ns | lower | 1 ps (the log states ns to 3 decimals) | `tests/test_judge_limits.py::test_block_slack_one_step_past_is_unmet[typ]`<br>`tests/test_judge_limits.py::test_block_slack_one_step_past_is_unmet[slow]`<br>`tests/test_judge_limits.py::test_block_slack_one_step_past_is_unmet[fast]`<br>`tests/test_unmet.py::test_block_slack_row_moves_both_ways` | `tests/test_judge_limits.py::test_block_slack_at_the_limit_is_met[typ]`<br>`tests/test_judge_limits.py::test_block_slack_at_the_limit_is_met[slow]`<br>`tests/test_judge_limits.py::test_block_slack_at_the_limit_is_met[fast]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.block-limits | targets.toml block-slack: max_transition, max_capacitance and max_fanout violations per corner (LIMITS line) | flow/unmet.py:m_block_slack | 0 violations | upper | one violation | `tests/test_judge_limits.py::test_block_limits_one_violation_is_unmet[typ-max_transition]`<br>`tests/test_judge_limits.py::test_block_limits_one_violation_is_unmet[typ-max_capacitance]`<br>`tests/test_judge_limits.py::test_block_limits_one_violation_is_unmet[typ-max_fanout]`<br>`tests/test_judge_limits.py::test_block_limits_one_violation_is_unmet[slow-max_transition]`<br>`tests/test_judge_limits.py::test_block_limits_one_violation_is_unmet[slow-max_capacitance]`<br>`tests/test_judge_limits.py::test_block_limits_one_violation_is_unmet[slow-max_fanout]`<br>`tests/test_judge_limits.py::test_block_limits_one_violation_is_unmet[fast-max_transition]`<br>`tests/test_judge_limits.py::test_block_limits_one_violation_is_unmet[fast-max_capacitance]`<br>`tests/test_judge_limits.py::test_block_limits_one_violation_is_unmet[fast-max_fanout]` | `tests/test_judge_limits.py::test_block_limits_none_is_met` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.lvs-deep | targets.toml lvs-deep: the block's LVS in deep mode, matched, pins bound | flow/unmet.py:m_block_lvs_deep | deep and match and pins bound | rule | one of the three | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[lvs-deep-flat]`<br>`tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[lvs-deep-nomatch]`<br>`tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[lvs-deep-pins]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[lvs-deep]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.tapcell | targets.toml tapcell: tapcell inserted the taps and the kit's DRC is clean | flow/unmet.py:m_block_tapcell | taps > 0 and 0 markers | lower, upper | 0 taps; one marker | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[tapcell-none]`<br>`tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[tapcell-marker]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[tapcell]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.antenna | targets.toml antenna: ANTENNAGATEAREA on every signal input, ANTENNADIFFAREA on every output (lib/swarl.lef) | flow/unmet.py:m_lef_antenna | 0 pins without | upper | one pin | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[antenna-gate]`<br>`tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[antenna-diff]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[antenna]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.abc-maps | targets.toml abc-maps: Yosys's plain synth + abc -liberty maps each tests/cases/synth module onto Swarl cells only, and Icarus finds the mapped netlist equal to the RTL | tests/test_synth.py:check (synth, netlist_problems, equivalence); flow/unmet.py:m_abc reads its cases from build/test/junit.xml | yosys exit 0, 0 foreign cells (every instance a cell of the Liberty named swarl_*, no logic outside cells), ≥ 1 Swarl cell, 0 mismatching vectors | upper | one foreign cell, one assign or always block of logic, or one gate swapped (a mismatching vector) | `tests/test_synth.py::test_checker_fails_on_one_foreign_cell[sg13g2_nand2_1]`<br>`tests/test_synth.py::test_checker_fails_on_one_foreign_cell[$_NAND_]`<br>`tests/test_synth.py::test_checker_fails_on_one_foreign_cell[swarl_nand3_x1]`<br>`tests/test_synth.py::test_checker_fails_on_one_foreign_cell[kit_nand2]`<br>`tests/test_synth.py::test_checker_fails_on_logic_outside_cells[assign-logic]`<br>`tests/test_synth.py::test_checker_fails_on_logic_outside_cells[always]`<br>`tests/test_synth.py::test_checker_fails_on_logic_outside_cells[reg]`<br>`tests/test_synth.py::test_checker_fails_on_a_netlist_without_cells`<br>`tests/test_synth.py::test_checker_fails_without_and_class_gates`<br>`tests/test_synth.py::test_checker_fails_on_one_gate_swapped[add4]`<br>`tests/test_synth.py::test_checker_fails_on_one_gate_swapped[alu4]`<br>`tests/test_synth.py::test_checker_fails_on_one_gate_swapped[cmp8]`<br>`tests/test_synth.py::test_checker_fails_on_one_gate_swapped[mux_and]`<br>`tests/test_synth.py::test_checker_fails_on_one_gate_swapped[parity8]`<br>`tests/test_unmet.py::test_abc_rows_move_both_ways` | `tests/test_synth.py::test_checker_passes_on_scratch_library[add4]`<br>`tests/test_synth.py::test_checker_passes_on_scratch_library[alu4]`<br>`tests/test_synth.py::test_checker_passes_on_scratch_library[cmp8]`<br>`tests/test_synth.py::test_checker_passes_on_scratch_library[mux_and]`<br>`tests/test_synth.py::test_checker_passes_on_scratch_library[parity8]` | the checker's cases run on a scratch Liberty written by the test (hand-made swarl_nand2_x1 ... cells carrying swarl_inv_x1's tables, hand-written models): at the limit every module maps and simulates equal; one step past, one instance replaced by a kit cell, a Yosys gate, an absent swarl_ name or a non-Swarl Liberty cell, logic left outside cells, no cell, a library without an AND-class gate, or a gate swapped for its complement (or a same-pin cell) at an output. The committed Liberty's own cases (test_abc_maps_onto_swarl_and_equals_rtl) are the abc-maps row itself, not listed here |
| unmet.blocks-built | targets.toml blocks-built: each design of block/rtl x script (plain, arith) has a Swarl and a kit run in reports/blocks.json, and every stage of both passed | flow/unmet.py:m_blocks (field built) | both runs present, stages_ok on both | rule | one stage failed (Swarl or kit); the kit's run missing; a design of block/rtl absent from the report | `tests/test_unmet.py::test_blocks_built_row_names_what_is_missing[swarl-failed]`<br>`tests/test_unmet.py::test_blocks_built_row_names_what_is_missing[kit-failed]`<br>`tests/test_unmet.py::test_blocks_built_row_names_what_is_missing[kit-missing]`<br>`tests/test_unmet.py::test_blocks_built_row_names_what_is_missing[design-absent]` | `tests/test_unmet.py::test_blocks_built_row_off_when_both_runs_passed` | on the fake root of tests/test_unmet.py: block/rtl copied, reports/blocks.json written by the test (every design, both scripts and libraries, every stage passed); one step past, only the changed design's row is on, naming the failed stage |
| unmet.blocks-area | targets.toml blocks-area: cell area of each RTL block on Swarl / on the kit (reports/blocks.json ratio.cell_area) | flow/unmet.py:m_blocks (v <= max) | ≤ 0.80 | upper | 0.0001 (the report's ratios have 4 decimals) | `tests/test_unmet.py::test_blocks_ratio_one_step_past_is_unmet[blocks-area]` | `tests/test_unmet.py::test_blocks_ratio_at_the_aim_is_met[blocks-area]` | on the fake root of tests/test_unmet.py (reports/blocks.json written by the test): one design's arith run at 0.80 / 0.8001 |
| unmet.blocks-delay | targets.toml blocks-delay: worst path delay of each routed RTL block on Swarl / on the kit, per corner (reports/blocks.json ratio.delay) | flow/unmet.py:m_blocks (v <= max, one row per corner) | ≤ 1.10 at each corner | upper | 0.0001 (the report's ratios have 4 decimals) | `tests/test_unmet.py::test_blocks_ratio_one_step_past_is_unmet[blocks-delay]` | `tests/test_unmet.py::test_blocks_ratio_at_the_aim_is_met[blocks-delay]` | on the fake root of tests/test_unmet.py (reports/blocks.json written by the test): one design's arith run at the slow corner only, 1.10 / 1.1001; only that corner's row is on |
| unmet.swing-restored | targets.toml swing-restored: xor3pg_x1's high and low at slow, after 2 ns and settled (DC) | flow/unmet.py:m_swing (band) | high ≥ 0.90 VDD, low ≤ 0.10 VDD | lower, upper | 1 mV (the list states the levels in mV) | `tests/test_judge_limits.py::test_swing_one_step_past_is_unmet[high-worst]`<br>`tests/test_judge_limits.py::test_swing_one_step_past_is_unmet[high-settled]`<br>`tests/test_judge_limits.py::test_swing_one_step_past_is_unmet[low-worst]`<br>`tests/test_judge_limits.py::test_swing_one_step_past_is_unmet[low-settled]`<br>`tests/test_judge_limits.py::test_swing_without_settled_levels_is_unmet`<br>`tests/test_unmet.py::test_swing_row_moves_both_ways` | `tests/test_judge_limits.py::test_swing_at_the_limit_is_met[high-worst]`<br>`tests/test_judge_limits.py::test_swing_at_the_limit_is_met[high-settled]`<br>`tests/test_judge_limits.py::test_swing_at_the_limit_is_met[low-worst]`<br>`tests/test_judge_limits.py::test_swing_at_the_limit_is_met[low-settled]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.chain-sta | targets.toml chain-sta: STA / ngspice delay of each cell's chain (8 stages, or its own), per corner and edge (a missing figure or a fault is a row) | flow/unmet.py:m_chain_ratio (lo <= r <= hi) | 0.95 to 1.25 | lower, upper | 0.001 (the list states thousandths) | `tests/test_judge_limits.py::test_chain_ratio_one_step_past_is_unmet[hi-typ-c0_cn_rise]`<br>`tests/test_judge_limits.py::test_chain_ratio_one_step_past_is_unmet[hi-typ-c0_cn_fall]`<br>`tests/test_judge_limits.py::test_chain_ratio_one_step_past_is_unmet[hi-slow-c0_cn_rise]`<br>`tests/test_judge_limits.py::test_chain_ratio_one_step_past_is_unmet[hi-slow-c0_cn_fall]`<br>`tests/test_judge_limits.py::test_chain_ratio_one_step_past_is_unmet[lo-typ-c0_cn_rise]`<br>`tests/test_judge_limits.py::test_chain_ratio_one_step_past_is_unmet[lo-typ-c0_cn_fall]`<br>`tests/test_judge_limits.py::test_chain_ratio_one_step_past_is_unmet[lo-slow-c0_cn_rise]`<br>`tests/test_judge_limits.py::test_chain_ratio_one_step_past_is_unmet[lo-slow-c0_cn_fall]`<br>`tests/test_judge_limits.py::test_chain_without_a_figure_or_with_a_fault_is_unmet`<br>`tests/test_unmet.py::test_block_and_bench_rows_follow_their_verdicts` | `tests/test_judge_limits.py::test_chain_ratio_at_the_limit_is_met[hi-typ-c0_cn_rise]`<br>`tests/test_judge_limits.py::test_chain_ratio_at_the_limit_is_met[hi-typ-c0_cn_fall]`<br>`tests/test_judge_limits.py::test_chain_ratio_at_the_limit_is_met[hi-slow-c0_cn_rise]`<br>`tests/test_judge_limits.py::test_chain_ratio_at_the_limit_is_met[hi-slow-c0_cn_fall]`<br>`tests/test_judge_limits.py::test_chain_ratio_at_the_limit_is_met[lo-typ-c0_cn_rise]`<br>`tests/test_judge_limits.py::test_chain_ratio_at_the_limit_is_met[lo-typ-c0_cn_fall]`<br>`tests/test_judge_limits.py::test_chain_ratio_at_the_limit_is_met[lo-slow-c0_cn_rise]`<br>`tests/test_judge_limits.py::test_chain_ratio_at_the_limit_is_met[lo-slow-c0_cn_fall]` | on a fake build folder holding only the files the measure reads: two cells of a fake Liberty, each corner and edge the single item off (tests/test_judge_limits.py) |
| unmet.lib-maxcap | targets.toml lib-maxcap: the Liberty's own transition at each output's max_capacitance and largest slew | flow/unmet.py:m_liberty_maxcap (tr > limit) | ≤ max_transition (default_max_transition) | upper | 0.1 ps (the Liberty's last digit) | `tests/test_judge_limits.py::test_lib_maxcap_one_step_past_is_unmet`<br>`tests/test_judge_limits.py::test_lib_maxcap_without_max_capacitance_is_unmet` | `tests/test_judge_limits.py::test_lib_maxcap_at_the_limit_is_met` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); a synthetic Liberty at each corner |
| unmet.lib-benches | targets.toml lib-benches: comparisons off per corner and entry type (tests/benches/judge.py) | flow/unmet.py:m_liberty_bench | 0 comparisons off | upper | one comparison one step past its tolerance | `tests/test_judge_limits.py::test_lib_benches_one_comparison_one_step_past_is_unmet`<br>`tests/test_liberty_benches.py::test_unmet_list_follows_the_benches` | `tests/test_judge_limits.py::test_lib_benches_at_the_limit_is_met` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); the judge's synthetic cell with one cell_rise at 1.051 / at 1.05 |
| unmet.report-benches | targets.toml report-benches: report figures that differ from the bench | flow/unmet.py:m_report_bench | 0 figures off | upper | one figure one step past its tolerance | `tests/test_judge_limits.py::test_report_benches_one_figure_one_step_past_is_unmet` | `tests/test_judge_limits.py::test_report_benches_at_the_limit_is_met` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); the judge's synthetic reports with one area 0.007 µm² off / 0.006 |
| unmet.lab-cmp42 | targets.toml lab-cmp42: labs/cmp42_* built, in the Liberty, and every test naming it passed | flow/unmet.py:m_lab_built | exact | rule | one test failed; the cell missing from the Liberty | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[lab-cmp42-one-failed]`<br>`tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[lab-cmp42-not-in-liberty]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[lab-cmp42-all-passed]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); a junit.xml written here |
| unmet.lab-rca | targets.toml lab-rca: labs/rca* built, in the Liberty, and every test naming it passed | flow/unmet.py:m_lab_built | exact | rule | one test failed; the cell missing from the Liberty | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[lab-rca-one-failed]`<br>`tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[lab-rca-not-in-liberty]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[lab-rca-all-passed]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); a junit.xml written here |
| unmet.view-cdl | targets.toml view-cdl: every labs/*/cell.cdl subcircuit in lib/swarl.cdl | flow/unmet.py:m_cdl_view | 0 missing | upper | one subcircuit | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[view-cdl-one-missing]`<br>`tests/test_unmet.py::test_view_and_lef_rows_move_both_ways` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[view-cdl]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py) |
| unmet.check-abutment | targets.toml check-abutment: tests/test_abutment.py ran and every test of it passed (build/test/junit.xml) | flow/unmet.py:m_tests | 0 failed, ≥ 1 ran | upper | one failed test | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[check-abutment-one-failed]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[check-abutment-all-passed]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); a junit.xml written here |
| unmet.check-benches | targets.toml check-benches: tests/test_liberty_benches.py ran and every test of it passed (build/test/junit.xml) | flow/unmet.py:m_tests | 0 failed, ≥ 1 ran | upper | one failed test | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[check-benches-one-failed]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[check-benches-all-passed]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); a junit.xml written here |
| unmet.check-limits | targets.toml check-limits: tests/test_thresholds.py ran and every test of it passed (build/test/junit.xml) | flow/unmet.py:m_tests | 0 failed, ≥ 1 ran | upper | one failed test | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[check-limits-one-failed]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[check-limits-all-passed]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); a junit.xml written here |
| unmet.check-constraints | targets.toml check-constraints: tests/test_constraints.py ran and every test of it passed (build/test/junit.xml) | flow/unmet.py:m_tests | 0 failed, ≥ 1 ran | upper | one failed test | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[check-constraints-one-failed]`<br>`tests/test_unmet.py::test_junit_rows_move_both_ways` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[check-constraints-all-passed]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); a junit.xml written here |
| unmet.check-blocks | targets.toml check-blocks: tests/test_blocks.py ran and every test of it passed (build/test/junit.xml) | flow/unmet.py:m_tests | 0 failed, ≥ 1 ran | upper | one failed test | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[check-blocks-one-failed]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[check-blocks-all-passed]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); a junit.xml written here |
| unmet.check-cycle-energy | targets.toml check-cycle-energy: tests/test_cycle_energy.py ran and every test of it passed (build/test/junit.xml) | flow/unmet.py:m_tests | 0 failed, ≥ 1 ran | upper | one failed test | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[check-cycle-energy-one-failed]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[check-cycle-energy-all-passed]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); a junit.xml written here |
| unmet.check-chains | targets.toml check-chains: tests/test_chains.py ran and every test of it passed (build/test/junit.xml) | flow/unmet.py:m_tests | 0 failed, ≥ 1 ran | upper | one failed test | `tests/test_judge_limits.py::test_rule_aim_one_defect_is_unmet[check-chains-one-failed]` | `tests/test_judge_limits.py::test_rule_aim_without_defect_is_met[check-chains-all-passed]` | on a fake build folder holding only the files the measure reads (tests/test_judge_limits.py); a junit.xml written here |
| unmet.limits-covered | targets.toml limits-covered: every registered threshold has both cases and they ran and passed | flow/unmet.py:m_thresholds | 0 entries short | upper | one entry without a case; one case failed | `tests/test_thresholds.py::test_unmet_row_for_a_threshold_without_cases` | `tests/test_thresholds.py::test_unmet_rows_follow_the_cases` |  |
| unmet.missing | a target whose figure cannot be read is a row (never met by absence) | flow/unmet.py:measure | rule | rule | the source file removed | `tests/test_judge_limits.py::test_missing_figure_is_unmet`<br>`tests/test_unmet.py::test_compare_rows_move_both_ways`<br>`tests/test_unmet.py::test_blocks_rows_without_the_report_are_no_figure` | `tests/test_judge_limits.py::test_char_time_at_the_limit_is_met` |  |
| unmet.release | --release exits 1 while a row is left | flow/unmet.py:main | 0 rows | upper | one row | `tests/test_unmet.py::test_release_refuses_while_a_row_is_left` | `tests/test_judge_limits.py::test_release_goes_ahead_when_every_row_is_met` |  |
| unmet.targets-file | targets.toml: ids unique and present, what/measure/aim/source in each target (else exit 2) | flow/unmet.py:load_targets | exact | rule | one field missing | `tests/test_unmet.py::test_bad_targets_file_is_one_line` | `tests/test_unmet.py::test_targets_file_names_every_field_and_a_known_measure` |  |
| unmet.ci.limit-120 | CI's wall-time limit for `make test` on 2 cores | the CI service (stated in reports/ci_time.md, flow/ci_time.sh); not in the repository's code | 120 min | upper | 1 s | **none** | **none** | no code in the repository decides it: the CI service stops the job. The 30-minute aim (unmet.test-time) is checked one second past and at the limit, well inside it |
| unmet.ci.tools | the tools make and make test need are on PATH (the first missing stops the run, exit 1) | flow/deps.sh check | every tool present | rule | one tool missing | `tests/test_judge_limits.py::test_deps_check_one_tool_missing_fails` | `tests/test_judge_limits.py::test_deps_check_every_tool_present_passes` | PATH narrowed to links of every tool but yosys |
| unmet.ci.python | Debian's /usr/bin/python3 is at least 3.12 with venv and ensurepip | flow/deps.sh check | ≥ 3.12 | lower | one minor version | **none** | **none** | an absolute path: a case needs another interpreter installed there; none |
| unmet.ci.klayout | KLayout version the kit's DRC accepts | the kit's run_drc.py (check_klayout_version) | ≥ 0.29.11 | lower | one patch version | **none** | **none** | the kit's own check on the installed KLayout; no case |
| unmet.cmp42-area | targets.toml cmp42-area: area of swarl_cmp42_x1 / two swarl_mfa_x1 (build/compare/figures.json own_area_ratio) | flow/unmet.py:m_compare (v <= max) | ≤ 1.00 | upper | 0.0001 (the figures' ratios have 4 decimals) | `tests/test_unmet.py::test_compressor_one_step_past_is_unmet[cmp42-area]` | `tests/test_unmet.py::test_compressor_at_the_aim_is_met[cmp42-area]` | on the fake root of tests/test_unmet.py: a cmp42_x1 entry written into figures.json at 1.00 / 1.0001; before it, the row says not built |
| unmet.cmp42-delay | targets.toml cmp42-delay: X1 -> S delay of swarl_cmp42_x1 / two swarl_mfa_x1 in series (own_delay_ratio) | flow/unmet.py:m_compare (v <= max) | ≤ 0.9999 (below 1) | upper | 0.0001 | `tests/test_unmet.py::test_compressor_one_step_past_is_unmet[cmp42-delay]` | `tests/test_unmet.py::test_compressor_at_the_aim_is_met[cmp42-delay]` | on the fake root of tests/test_unmet.py: 0.9999 / 1.00 |

### views (tests/thresholds/views.toml)

| id | what | where | limit | sides | one step | fails one step past | passes at the limit | note |
|---|---|---|---|---|---|---|---|---|
| views.logic.half-vdd | each functional vector reads its expected level: a high above VDD/2, a low at or below it | tests/test_views.py:test_function_after_extraction (volts > vdd/2 == expect); flow/char.py:do_func writes func.json | VDD/2 (0.6 V typ, 0.54 V slow), strict for highs | upper, lower | 0.0001 V | `tests/test_view_limits.py::test_logic_on_the_wrong_side_of_half_vdd_fails[high-typ]`<br>`tests/test_view_limits.py::test_logic_on_the_wrong_side_of_half_vdd_fails[high-slow]`<br>`tests/test_view_limits.py::test_logic_on_the_wrong_side_of_half_vdd_fails[low-typ]`<br>`tests/test_view_limits.py::test_logic_on_the_wrong_side_of_half_vdd_fails[low-slow]` | `tests/test_view_limits.py::test_logic_at_half_vdd_passes[high-typ]`<br>`tests/test_view_limits.py::test_logic_at_half_vdd_passes[high-slow]`<br>`tests/test_view_limits.py::test_logic_at_half_vdd_passes[low-typ]`<br>`tests/test_view_limits.py::test_logic_at_half_vdd_passes[low-slow]` | inv_x1's func.json copy with one check's volts changed: a high read exactly at VDD/2 fails (the rule is strict), VDD/2 + 0.0001 passes; a low at VDD/2 passes, VDD/2 + 0.0001 fails |
| views.swing.rail.high.typ | worst high of a static cell's output or a rail output (check.spec swing: rail) at typ | flow/char.py:swing_kept via tests/test_views.py:test_function_after_extraction | high >= 0.9 VDD = 1.0800 V | lower | 0.0001 V | `tests/test_view_limits.py::test_swing_one_step_past_fails[inv_x1-Y-high-typ]`<br>`tests/test_view_limits.py::test_swing_one_step_past_fails[xnorxor7t_x1-X-high-typ]` | `tests/test_view_limits.py::test_swing_at_the_promise_passes[inv_x1-Y-high-typ]`<br>`tests/test_view_limits.py::test_swing_at_the_promise_passes[xnorxor7t_x1-X-high-typ]` | 1.0799 V fails, 1.0800 V (the promise as func.json states levels, 4 decimals) passes (inv_x1 Y static; xnorxor7t_x1 X a pass-gate cell's rail output). char.swing_kept compares with its limits rounded to 0.1 mV (round(f * vdd, 4)), so a level stated exactly at the promise passes |
| views.swing.rail.high.slow | worst high of a static cell's output or a rail output at slow | flow/char.py:swing_kept via tests/test_views.py:test_function_after_extraction | high >= 0.9 VDD = 0.9720 V | lower | 0.0001 V | `tests/test_view_limits.py::test_swing_one_step_past_fails[inv_x1-Y-high-slow]`<br>`tests/test_view_limits.py::test_swing_one_step_past_fails[xnorxor7t_x1-X-high-slow]` | `tests/test_view_limits.py::test_swing_at_the_promise_passes[inv_x1-Y-high-slow]`<br>`tests/test_view_limits.py::test_swing_at_the_promise_passes[xnorxor7t_x1-X-high-slow]` | 0.9719 V fails, 0.9720 V (the promise as func.json states levels, 4 decimals) passes (inv_x1 Y static; xnorxor7t_x1 X a pass-gate cell's rail output). char.swing_kept compares with its limits rounded to 0.1 mV (round(f * vdd, 4)), so a level stated exactly at the promise passes |
| views.swing.rail.low.typ | worst low of a static cell's output or a rail output at typ | flow/char.py:swing_kept via tests/test_views.py:test_function_after_extraction | low <= 0.1 VDD = 0.1200 V | upper | 0.0001 V | `tests/test_view_limits.py::test_swing_one_step_past_fails[inv_x1-Y-low-typ]`<br>`tests/test_view_limits.py::test_swing_one_step_past_fails[xnorxor7t_x1-X-low-typ]` | `tests/test_view_limits.py::test_swing_at_the_promise_passes[inv_x1-Y-low-typ]`<br>`tests/test_view_limits.py::test_swing_at_the_promise_passes[xnorxor7t_x1-X-low-typ]` | 0.1201 V fails, 0.1200 V (the promise as func.json states levels, 4 decimals) passes (inv_x1 Y static; xnorxor7t_x1 X a pass-gate cell's rail output). char.swing_kept compares with its limits rounded to 0.1 mV (round(f * vdd, 4)), so a level stated exactly at the promise passes |
| views.swing.rail.low.slow | worst low of a static cell's output or a rail output at slow | flow/char.py:swing_kept via tests/test_views.py:test_function_after_extraction | low <= 0.1 VDD = 0.1080 V | upper | 0.0001 V | `tests/test_view_limits.py::test_swing_one_step_past_fails[inv_x1-Y-low-slow]`<br>`tests/test_view_limits.py::test_swing_one_step_past_fails[xnorxor7t_x1-X-low-slow]` | `tests/test_view_limits.py::test_swing_at_the_promise_passes[inv_x1-Y-low-slow]`<br>`tests/test_view_limits.py::test_swing_at_the_promise_passes[xnorxor7t_x1-X-low-slow]` | 0.1081 V fails, 0.1080 V (the promise as func.json states levels, 4 decimals) passes (inv_x1 Y static; xnorxor7t_x1 X a pass-gate cell's rail output). char.swing_kept compares with its limits rounded to 0.1 mV (round(f * vdd, 4)), so a level stated exactly at the promise passes |
| views.swing.promise.high.typ | worst high of an output whose check.spec promises 55 % (xor3pg_x1 Y, xnorxor7t_x1 XN) at typ | flow/char.py:swing_floor/swing_kept via tests/test_views.py:test_function_after_extraction | high >= 0.55 VDD = 0.6600 V | lower | 0.0001 V | `tests/test_view_limits.py::test_swing_one_step_past_fails[xor3pg_x1-Y-high-typ]`<br>`tests/test_view_limits.py::test_swing_one_step_past_fails[xnorxor7t_x1-XN-high-typ]` | `tests/test_view_limits.py::test_swing_at_the_promise_passes[xor3pg_x1-Y-high-typ]`<br>`tests/test_view_limits.py::test_swing_at_the_promise_passes[xnorxor7t_x1-XN-high-typ]` | 0.6599 V fails, 0.6600 V (the promise as func.json states levels, 4 decimals) passes (xor3pg_x1 Y, xnorxor7t_x1 XN). char.swing_kept compares with its limits rounded to 0.1 mV (round(f * vdd, 4)), so a level stated exactly at the promise passes |
| views.swing.promise.high.slow | worst high of an output promising 55 % at slow | flow/char.py:swing_floor/swing_kept via tests/test_views.py:test_function_after_extraction | high >= 0.55 VDD = 0.5940 V | lower | 0.0001 V | `tests/test_view_limits.py::test_swing_one_step_past_fails[xor3pg_x1-Y-high-slow]`<br>`tests/test_view_limits.py::test_swing_one_step_past_fails[xnorxor7t_x1-XN-high-slow]` | `tests/test_view_limits.py::test_swing_at_the_promise_passes[xor3pg_x1-Y-high-slow]`<br>`tests/test_view_limits.py::test_swing_at_the_promise_passes[xnorxor7t_x1-XN-high-slow]` | 0.5939 V fails, 0.5940 V (the promise as func.json states levels, 4 decimals) passes (xor3pg_x1 Y, xnorxor7t_x1 XN). char.swing_kept compares with its limits rounded to 0.1 mV (round(f * vdd, 4)), so a level stated exactly at the promise passes |
| views.swing.promise.low.typ | worst low of an output promising 55 % (lows under 45 %) at typ | flow/char.py:swing_floor/swing_kept via tests/test_views.py:test_function_after_extraction | low <= 0.45 VDD = 0.5400 V | upper | 0.0001 V | `tests/test_view_limits.py::test_swing_one_step_past_fails[xor3pg_x1-Y-low-typ]`<br>`tests/test_view_limits.py::test_swing_one_step_past_fails[xnorxor7t_x1-XN-low-typ]` | `tests/test_view_limits.py::test_swing_at_the_promise_passes[xor3pg_x1-Y-low-typ]`<br>`tests/test_view_limits.py::test_swing_at_the_promise_passes[xnorxor7t_x1-XN-low-typ]` | 0.5401 V fails, 0.5400 V (the promise as func.json states levels, 4 decimals) passes (xor3pg_x1 Y, xnorxor7t_x1 XN). char.swing_kept compares with its limits rounded to 0.1 mV (round(f * vdd, 4)), so a level stated exactly at the promise passes |
| views.swing.promise.low.slow | worst low of an output promising 55 % at slow | flow/char.py:swing_floor/swing_kept via tests/test_views.py:test_function_after_extraction | low <= 0.45 VDD = 0.4860 V | upper | 0.0001 V | `tests/test_view_limits.py::test_swing_one_step_past_fails[xor3pg_x1-Y-low-slow]`<br>`tests/test_view_limits.py::test_swing_one_step_past_fails[xnorxor7t_x1-XN-low-slow]` | `tests/test_view_limits.py::test_swing_at_the_promise_passes[xor3pg_x1-Y-low-slow]`<br>`tests/test_view_limits.py::test_swing_at_the_promise_passes[xnorxor7t_x1-XN-low-slow]` | 0.4861 V fails, 0.4860 V (the promise as func.json states levels, 4 decimals) passes (xor3pg_x1 Y, xnorxor7t_x1 XN). char.swing_kept compares with its limits rounded to 0.1 mV (round(f * vdd, 4)), so a level stated exactly at the promise passes |
| views.swing.spec | check.spec `swing:` is `rail`, `NN %` or `OUT rail\|NN %` | flow/char.py:swing_promise (ValueError) | the stated forms | rule | one form | `tests/test_view_limits.py::test_swing_spec_that_cannot_be_read_is_refused` | `tests/test_views.py::test_function_after_extraction[xor3pg_x1]` | `swing: Y 55` (no %) is refused; `Y 55 %` reads 0.55 (inside the failing case too); the committed `55 %` of xor3pg_x1 is read by the at-limit path |
| views.spot.cell_rise | Liberty cell_rise against the spot run (xor2_x1, typ) | flow/libspot.py:compare, off() with TOL["delay"]; tests/test_views.py:test_liberty_repeats_the_spot_runs | \|sim - lib\| <= 1 % of \|lib\| + 0.0005 ns | upper, lower | one unit of the Liberty's 6th significant digit (liberty.fmt) | `tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[cell_rise-up]`<br>`tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[cell_rise-down]` | `tests/test_view_limits.py::test_spot_figure_just_inside_its_tolerance_passes[cell_rise]` | Today: arc A->Y when !B, slew 0.0966 ns, load 0.001 pF: sim 0.1178684 ns; inside 0.119564 / 0.116207 pass, 0.119565 / 0.116206 fail. The edges are computed exactly (Fraction) from TOL and the spot JSON; the exact edge is not a 6-digit figure, so at the limit means the last 6-digit figure inside |
| views.spot.cell_fall | Liberty cell_fall against the spot run (xor2_x1, typ) | flow/libspot.py:compare, off() with TOL["delay"]; tests/test_views.py:test_liberty_repeats_the_spot_runs | \|sim - lib\| <= 1 % of \|lib\| + 0.0005 ns | upper, lower | one unit of the Liberty's 6th significant digit (liberty.fmt) | `tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[cell_fall-up]`<br>`tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[cell_fall-down]` | `tests/test_view_limits.py::test_spot_figure_just_inside_its_tolerance_passes[cell_fall]` | Today: same point: sim 0.1379775 ns; 0.139876 / 0.136117 pass, 0.139877 / 0.136116 fail. The edges are computed exactly (Fraction) from TOL and the spot JSON; the exact edge is not a 6-digit figure, so at the limit means the last 6-digit figure inside |
| views.spot.rise_transition | Liberty rise_transition against the spot run (xor2_x1, typ) | flow/libspot.py:compare, off() with TOL["delay"]; tests/test_views.py:test_liberty_repeats_the_spot_runs | \|sim - lib\| <= 1 % of \|lib\| + 0.0005 ns | upper, lower | one unit of the Liberty's 6th significant digit (liberty.fmt) | `tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[rise_transition-up]`<br>`tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[rise_transition-down]` | `tests/test_view_limits.py::test_spot_figure_just_inside_its_tolerance_passes[rise_transition]` | Today: same point: sim 0.04419513 ns; 0.0451465 / 0.0432626 pass, 0.0451466 / 0.0432625 fail. The edges are computed exactly (Fraction) from TOL and the spot JSON; the exact edge is not a 6-digit figure, so at the limit means the last 6-digit figure inside |
| views.spot.fall_transition | Liberty fall_transition against the spot run (xor2_x1, typ) | flow/libspot.py:compare, off() with TOL["delay"]; tests/test_views.py:test_liberty_repeats_the_spot_runs | \|sim - lib\| <= 1 % of \|lib\| + 0.0005 ns | upper, lower | one unit of the Liberty's 6th significant digit (liberty.fmt) | `tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[fall_transition-up]`<br>`tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[fall_transition-down]` | `tests/test_view_limits.py::test_spot_figure_just_inside_its_tolerance_passes[fall_transition]` | Today: same point: sim 0.03005826 ns; 0.0308669 / 0.0292657 pass, 0.0308670 / 0.0292656 fail. The edges are computed exactly (Fraction) from TOL and the spot JSON; the exact edge is not a 6-digit figure, so at the limit means the last 6-digit figure inside |
| views.spot.rise_power | Liberty rise_power against the spot run (xor2_x1, typ) | flow/libspot.py:compare, off() with TOL["power"]; tests/test_views.py:test_liberty_repeats_the_spot_runs | \|sim - lib\| <= 1 % of \|lib\| + 0.00002 pJ + 0.2 % x load x VDD^2 | upper, lower | one unit of the Liberty's 6th significant digit (liberty.fmt) | `tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[rise_power-up]`<br>`tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[rise_power-down]` | `tests/test_view_limits.py::test_spot_figure_just_inside_its_tolerance_passes[rise_power]` | Today: arc A->Y when !B, slew 0.3294 ns, load 0.108 pF (abs 0.000331 pJ with the load share): sim 0.0076278 pJ; 0.00803923 / 0.00722452 pass, 0.00803924 / 0.00722451 fail. The edges are computed exactly (Fraction) from TOL and the spot JSON; the exact edge is not a 6-digit figure, so at the limit means the last 6-digit figure inside |
| views.spot.fall_power | Liberty fall_power against the spot run (xor2_x1, typ) | flow/libspot.py:compare, off() with TOL["power"]; tests/test_views.py:test_liberty_repeats_the_spot_runs | \|sim - lib\| <= 1 % of \|lib\| + 0.00002 pJ + 0.2 % x load x VDD^2 | upper, lower | one unit of the Liberty's 6th significant digit (liberty.fmt) | `tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[fall_power-up]`<br>`tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[fall_power-down]` | `tests/test_view_limits.py::test_spot_figure_just_inside_its_tolerance_passes[fall_power]` | Today: same point: sim 0.0091734 pJ; 0.00960044 / 0.00875482 pass, 0.00960045 / 0.00875481 fail. The edges are computed exactly (Fraction) from TOL and the spot JSON; the exact edge is not a 6-digit figure, so at the limit means the last 6-digit figure inside |
| views.spot.leakage | Liberty leakage against the spot run (xor2_x1, typ) | flow/libspot.py:compare, off() with TOL["leakage"]; tests/test_views.py:test_liberty_repeats_the_spot_runs | \|sim - lib\| <= 2 % of \|lib\| + 0.01 pW | upper, lower | one unit of the Liberty's 6th significant digit (liberty.fmt) | `tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[leakage-up]`<br>`tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[leakage-down]` | `tests/test_view_limits.py::test_spot_figure_just_inside_its_tolerance_passes[leakage]` | Today: state !A&!B: sim 155.4227 pW; 158.604 / 152.366 pass, 158.605 / 152.365 fail. The edges are computed exactly (Fraction) from TOL and the spot JSON; the exact edge is not a 6-digit figure, so at the limit means the last 6-digit figure inside |
| views.spot.capacitance | Liberty capacitance against the spot run (xor2_x1, typ) | flow/libspot.py:compare, off() with TOL["cap"]; tests/test_views.py:test_liberty_repeats_the_spot_runs | \|sim - lib\| <= 1 % of \|lib\| + 0.00001 pF | upper, lower | one unit of the Liberty's 6th significant digit (liberty.fmt) | `tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[capacitance-up]`<br>`tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[capacitance-down]` | `tests/test_view_limits.py::test_spot_figure_just_inside_its_tolerance_passes[capacitance]` | Today: pin A (mean of the edges): sim 0.00537375 pF; 0.00543813 / 0.00531065 pass, 0.00543814 / 0.00531064 fail. The edges are computed exactly (Fraction) from TOL and the spot JSON; the exact edge is not a 6-digit figure, so at the limit means the last 6-digit figure inside |
| views.spot.rise_capacitance | Liberty rise_capacitance against the spot run (xor2_x1, typ) | flow/libspot.py:compare, off() with TOL["cap"]; tests/test_views.py:test_liberty_repeats_the_spot_runs | \|sim - lib\| <= 1 % of \|lib\| + 0.00001 pF | upper, lower | one unit of the Liberty's 6th significant digit (liberty.fmt) | `tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[rise_capacitance-up]`<br>`tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[rise_capacitance-down]` | `tests/test_view_limits.py::test_spot_figure_just_inside_its_tolerance_passes[rise_capacitance]` | Today: pin A: sim 0.005468611 pF; 0.00553395 / 0.00540457 pass, 0.00553396 / 0.00540456 fail. The edges are computed exactly (Fraction) from TOL and the spot JSON; the exact edge is not a 6-digit figure, so at the limit means the last 6-digit figure inside |
| views.spot.fall_capacitance | Liberty fall_capacitance against the spot run (xor2_x1, typ) | flow/libspot.py:compare, off() with TOL["cap"]; tests/test_views.py:test_liberty_repeats_the_spot_runs | \|sim - lib\| <= 1 % of \|lib\| + 0.00001 pF | upper, lower | one unit of the Liberty's 6th significant digit (liberty.fmt) | `tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[fall_capacitance-up]`<br>`tests/test_view_limits.py::test_spot_figure_one_digit_past_its_tolerance_fails[fall_capacitance-down]` | `tests/test_view_limits.py::test_spot_figure_just_inside_its_tolerance_passes[fall_capacitance]` | Today: pin A: sim 0.005278889 pF; 0.00534231 / 0.00521673 pass, 0.00534232 / 0.00521672 fail. The edges are computed exactly (Fraction) from TOL and the spot JSON; the exact edge is not a 6-digit figure, so at the limit means the last 6-digit figure inside |
| views.spot.structure | the Liberty holds what the spot run compares: the cell, one timing and one internal_power group per arc, each table, a leakage_power per state, each pin capacitance | flow/libspot.py:compare | present, once | rule | one piece removed or doubled | `tests/test_view_limits.py::test_spot_structure_missing_piece_is_named[leakage_state_removed]`<br>`tests/test_view_limits.py::test_spot_structure_missing_piece_is_named[rise_capacitance_removed]`<br>`tests/test_view_limits.py::test_spot_structure_missing_piece_is_named[cell_fall_table_removed]`<br>`tests/test_view_limits.py::test_spot_structure_missing_piece_is_named[cell_renamed]`<br>`tests/test_view_limits.py::test_spot_structure_duplicate_group_is_named` | `tests/test_views.py::test_liberty_repeats_the_spot_runs[typ]` |  |
| views.spot.run | libspot.py exits 0 and prints one ': ok' per cell | flow/libspot.py:main; tests/test_views.py:test_liberty_repeats_the_spot_runs | exit 0; ': ok' count == cells | exact | one figure one digit past its tolerance | `tests/test_view_limits.py::test_spot_main_counts_ok_cells[past-fails]` | `tests/test_view_limits.py::test_spot_main_counts_ok_cells[inside-ok]`<br>`tests/test_views.py::test_liberty_repeats_the_spot_runs[typ]`<br>`tests/test_views.py::test_liberty_repeats_the_spot_runs[slow]`<br>`tests/test_views.py::test_liberty_repeats_the_spot_runs[fast]` | a copy holding xor2_x1 alone with cell_rise at the last 6-digit figure inside (exit 0, one ok) and one digit past (exit 1, no ok) |
| views.liberty_stamp | every characterized cell of each corner's Liberty states (sha256) the layout, tap, schematic and model it was made from, and they are this build's files | flow/liberty.py:made_from, stamp_problems; tests/test_views.py:test_liberty_made_from_the_cells_as_they_are | exact (16 hex digits of each sha256) | exact | one byte of one cell's layout or schematic, or one cell's stamp removed | `tests/test_views.py::test_stale_liberty_is_found[layout]`<br>`tests/test_views.py::test_stale_liberty_is_found[schematic]`<br>`tests/test_views.py::test_stale_liberty_is_found[stamp-removed]` | `tests/test_views.py::test_liberty_made_from_the_cells_as_they_are[typ]`<br>`tests/test_views.py::test_liberty_made_from_the_cells_as_they_are[slow]`<br>`tests/test_views.py::test_liberty_made_from_the_cells_as_they_are[fast]` | The spot runs simulate every cell at typ and three cells (Makefile SPOT_EVERY_CORNER) at slow and fast; the stamps find a Liberty left behind by a changed cell at every corner. Each damage is made on a copy of the build's files under tmp_path: the named cell, and no other, is reported. |
| views.verify.ratio | one arc re-simulated between grid points (slew 0.25 ns, load 0.05 pF) against the Liberty's interpolated cell_rise / cell_fall | flow/char.py:main verify (round(abs(r - 1), 3) <= 0.10: the ratio as printed), do_verify; tests/test_views.py:test_one_arc_matches_its_table | simulated / table within 1 +- 0.10 | upper, lower | 0.001 of the ratio (printed with 3 decimals) | `tests/test_view_limits.py::test_verify_ratio_one_step_past_ten_percent_fails[rise-1.101]`<br>`tests/test_view_limits.py::test_verify_ratio_one_step_past_ten_percent_fails[rise-0.899]`<br>`tests/test_view_limits.py::test_verify_ratio_one_step_past_ten_percent_fails[fall-1.101]`<br>`tests/test_view_limits.py::test_verify_ratio_one_step_past_ten_percent_fails[fall-0.899]`<br>`tests/test_view_limits.py::test_verify_ratio_stated_exactly[1.101-fails]`<br>`tests/test_view_limits.py::test_verify_ratio_stated_exactly[0.899-fails]` | `tests/test_view_limits.py::test_verify_ratio_at_ten_percent_passes[rise_hi-fall_lo]`<br>`tests/test_view_limits.py::test_verify_ratio_at_ten_percent_passes[rise_lo-fall_hi]`<br>`tests/test_view_limits.py::test_verify_ratio_stated_exactly[1.100-passes]`<br>`tests/test_view_limits.py::test_verify_ratio_stated_exactly[0.900-passes]` | inv_x1 at typ: the arc simulated once (char.arc_delays, the real deck), then char.main verify on Liberty copies whose cell_rise / cell_fall tables are scaled (6 digits) to put the ratio at 1.100 / 0.900 (within 6e-6: pass) or 1.101 / 0.899 (fail); and char.main verify on a ratio that is exactly the float 1.1 / 0.9 (pass: abs(1.1 - 1) is 0.10000000000000009 in binary, the check rounds it to the 3 printed digits) or 1.101 / 0.899 (fail), do_verify replaced by its row |
| views.maxcap.equal | each output's max_capacitance equals liberty.max_capacitance of its own transition tables | tests/test_views.py:test_max_capacitance_from_own_tables (pytest.approx abs 1e-6) | \|written - recomputed\| <= 1e-6 pF | upper, lower | 0.0001 pF (the written figure's last digit, 0.1 fF) | `tests/test_view_limits.py::test_max_capacitance_moved_by_its_last_digit_fails[up]`<br>`tests/test_view_limits.py::test_max_capacitance_moved_by_its_last_digit_fails[down]` | `tests/test_view_limits.py::test_max_capacitance_unmoved_copy_passes`<br>`tests/test_views.py::test_max_capacitance_from_own_tables[typ]` | swarl_inv_x1/Y's figure moved by +-0.0001 pF in a typ Liberty copy (test_views' ROOT pointed at it). The tolerance (1e-6) is finer than the written digit (1e-4), so the only figure within it is the recomputed one |
| views.maxcap.transition | every transition table interpolated at max_capacitance stays within default_max_transition | tests/test_views.py:test_max_capacitance_from_own_tables | <= 2.5074 ns x (1 + 1e-6) | upper | - | **none** | `tests/test_views.py::test_max_capacitance_from_own_tables[typ]` | not reachable on its own: the figure is the rounded-down first crossing of the same tables at the same limit (liberty.max_capacitance), so any table or limit change that moves the interpolated transition also moves the recomputed figure, and the equality (views.maxcap.equal, asserted first) fails first |
| views.maxcap.rule | liberty.max_capacitance: first crossing, extrapolation, 4x cap, rows over at the first load ignored, rounded down to 0.1 fF | flow/liberty.py:max_capacitance | rules (a computation that writes the figure; it judges nothing) | rule | - | **none** | `tests/test_char.py::test_max_capacitance_rule` | unit cases of each rule in test_char (the rounding case 3.0003 -> 0.1499 sits at the limit); a written figure that breaks the rule is caught by views.maxcap.equal |
| views.liberty.sta | OpenSTA reads the Liberty without a warning or an error | tests/test_views.py:test_sta_reads_liberty_cleanly | rc 0, no 'warning', no 'error' | rule | one defect | `tests/test_view_limits.py::test_liberty_row_one_value_short_is_caught` | `tests/test_views.py::test_sta_reads_liberty_cleanly[typ]`<br>`tests/test_views.py::test_sta_reads_liberty_cleanly[slow]`<br>`tests/test_views.py::test_sta_reads_liberty_cleanly[fast]` | swarl_inv_x1's first cell_rise row one value short: OpenSTA Warning 1259 |
| views.lef.macro | every GDS top cell has a MACRO | flow/lefcheck.py:main | present | rule | one MACRO renamed | `tests/test_view_limits.py::test_lef_one_step_off_fails[macro-missing]` | `tests/test_views.py::test_lef_matches_gds` |  |
| views.lef.size | MACRO SIZE equals the cell's prBoundary | flow/lefcheck.py:main | equal, in nm | exact | 5 nm (and one site, 0.48 um) | `tests/test_view_limits.py::test_lef_one_step_off_fails[size-w+5nm]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[size-w-5nm]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[size-h+5nm]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[size-h-5nm]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[size-w+site]` | `tests/test_view_limits.py::test_lef_committed_copy_passes[inv_x1]`<br>`tests/test_views.py::test_lef_matches_gds` |  |
| views.lef.obs-metal2 | OBS LAYER Metal2 equals the cell's Metal2 (10/0) | flow/lefcheck.py:main | XOR area 0 | exact | 5 nm | `tests/test_view_limits.py::test_lef_one_step_off_fails[obs-m2-out-5nm]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[obs-m2-in-5nm]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[obs-m2-dropped]`<br>`tests/test_metal2.py::test_lef_carries_cell_metal2_as_obs` | `tests/test_view_limits.py::test_lef_committed_copy_passes[mfa_x1]` | mfa_x1's first OBS Metal2 rectangle: right edge 5 nm out, 5 nm in, dropped |
| views.lef.obs-metal1 | OBS LAYER Metal1 equals the cell's Metal1 (8/0) minus its pin shapes (8/2) | flow/lefcheck.py:main | XOR area 0 | exact | 5 nm | `tests/test_view_limits.py::test_lef_one_step_off_fails[obs-m1-out-5nm]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[obs-m1-in-5nm]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[obs-m1-dropped]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[obs-dropped]` | `tests/test_view_limits.py::test_lef_committed_passes_every_macro`<br>`tests/test_view_limits.py::test_lef_committed_copy_passes[inv_x1]`<br>`tests/test_views.py::test_lef_matches_gds` | inv_x1's second OBS Metal1 rectangle (0.125 0.34 0.385 0.5) with its left edge 5 nm out and 5 nm in (0.0008 um2 named), its first rectangle dropped (0.0304 um2), its whole OBS dropped (0.1440 um2); the committed LEF against every lab's GDS: 0 problems |
| views.lef.ports | the union of every PIN port equals the GDS pin shapes (8/2), and each pin is whole GDS shapes holding its label | flow/lefcheck.py:main (lef_all ^ every; per pin) | XOR area 0 | exact | 5 nm | `tests/test_view_limits.py::test_lef_one_step_off_fails[pin-moved-5nm]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[pin-edge-out-5nm]`<br>`tests/test_view_limits.py::test_lef_one_step_off_fails[pin-edge-in-5nm]` | `tests/test_view_limits.py::test_lef_committed_copy_passes[inv_x1]`<br>`tests/test_views.py::test_lef_matches_gds` | inv_x1's first PIN A rectangle moved 5 nm right, its left edge 5 nm out, 5 nm in: both the union line and 'pin A' are printed |
| views.antenna.figure | ANTENNAGATEAREA, ANTENNADIFFAREA, ANTENNAPARTIALMETALAREA (Metal1, Metal2) equal the GDS figures | tests/test_antenna.py:problems (abs(have - want) > TOL + 1e-9, TOL 50e-6 um2) | \|LEF - GDS\| <= 0.00005 um2 (half a unit of the 4th decimal) | upper, lower | 0.0001 um2 (the LEF's 4th decimal) | `tests/test_view_limits.py::test_antenna_figure_one_digit_off_fails[gate-up]`<br>`tests/test_view_limits.py::test_antenna_figure_one_digit_off_fails[gate-down]`<br>`tests/test_view_limits.py::test_antenna_figure_one_digit_off_fails[diff-up]`<br>`tests/test_view_limits.py::test_antenna_figure_one_digit_off_fails[diff-down]`<br>`tests/test_view_limits.py::test_antenna_figure_one_digit_off_fails[metal1-up]`<br>`tests/test_view_limits.py::test_antenna_figure_one_digit_off_fails[metal1-down]`<br>`tests/test_view_limits.py::test_antenna_figure_one_digit_off_fails[metal2-up]`<br>`tests/test_view_limits.py::test_antenna_figure_one_digit_off_fails[metal2-down]`<br>`tests/test_view_limits.py::test_antenna_tie_at_half_a_digit[0.3807-fails]`<br>`tests/test_view_limits.py::test_antenna_tie_at_half_a_digit[0.3804-fails]` | `tests/test_view_limits.py::test_antenna_tie_at_half_a_digit[0.3806-passes]`<br>`tests/test_view_limits.py::test_antenna_tie_at_half_a_digit[0.3805-passes]`<br>`tests/test_antenna.py::test_lef_antenna_equals_gds` | at the limit exactly: xor2_x1 B's Metal1 is 0.38055 um2 in the GDS, so 0.3806 (written, half up) and 0.3805 both sit exactly 0.00005 away and pass, 0.3807 / 0.3804 fail. Only Metal1 figures of the library are such ties; for gate, diff and Metal2 the 4-decimal LEF cannot state a figure at the limit (their rounding errors are under half a unit), so their at-limit case is this same comparison on the Metal1 tie |
| views.antenna.need | an input reaches a gate, an output a diffusion | tests/test_antenna.py:problems | > 0 | lower | the figure 0 | `tests/test_view_limits.py::test_antenna_pin_without_its_need_fails[input-gate]`<br>`tests/test_view_limits.py::test_antenna_pin_without_its_need_fails[output-diff]` | `tests/test_antenna.py::test_lef_antenna_equals_gds` | inv_x1's extracted GDS figure set to 0 (the LEF unchanged) |
| views.antenna.present | an antenna line present exactly when the GDS figure is not zero | tests/test_antenna.py:problems | present iff non-zero | rule | one line | `tests/test_antenna.py::test_removed_line_fails[swarl_inv_x1-Y-ANTENNADIFFAREA-None]`<br>`tests/test_antenna.py::test_removed_line_fails[swarl_mfa_x1-CI-ANTENNAGATEAREA-None]`<br>`tests/test_antenna.py::test_removed_line_fails[swarl_xor2_x1-B-ANTENNAPARTIALMETALAREA-Metal1]` | `tests/test_antenna.py::test_lef_antenna_equals_gds` |  |
| views.antenna.model | ANTENNAGATEAREA only after ANTENNAMODEL OXIDE1 | tests/test_antenna.py:lef_pins | rule | rule | the model line removed | `tests/test_antenna.py::test_gate_area_without_its_model_fails` | `tests/test_antenna.py::test_lef_antenna_equals_gds` |  |
| views.antenna.power | no antenna data on POWER / GROUND pins | tests/test_antenna.py:problems | none | rule | one line | `tests/test_view_limits.py::test_antenna_data_on_a_power_pin_fails` | `tests/test_antenna.py::test_lef_antenna_equals_gds` |  |
| views.antenna.count | antenna lines == non-zero GDS figures == ANTENNA*AREA lines in the text; LEF macros == GDS cells | tests/test_antenna.py:test_lef_antenna_equals_gds, test_every_macro_is_a_cell | equal counts | exact | one line / one macro | **none** | `tests/test_antenna.py::test_lef_antenna_equals_gds`<br>`tests/test_antenna.py::test_every_macro_is_a_cell` | no damaged case of the counts themselves (a removed or duplicated line is named by problems() first: views.antenna.present); a macro renamed is views.lef.macro |
| views.lef.source-drain | a source/drain piece under Cont of one net only | flow/lef.py:antenna (SystemExit) | one net per piece | rule | 5 nm | `tests/test_view_limits.py::test_lef_source_drain_of_two_nets_is_refused[sd_one_piece]` | `tests/test_view_limits.py::test_lef_source_drain_of_two_nets_is_refused[sd_two_pieces]` | tests/cases/views/sd_*.geo: a gate flush with the Activ's edge splits X from Y; 5 nm short of it a 5 nm bridge makes one piece under X and Y, refused |
| views.commit | the regenerated LEF, Verilog, CDL, reports and block netlist equal the committed ones | tests/test_views.py:test_committed_views_equal_regenerated (git status) | no difference | rule | one byte | **none** | `tests/test_views.py::test_committed_views_equal_regenerated` | no damaged case: it would have to change a committed file in the working tree (git status is the check); the comparison is git's |
| views.pin.min | Metal2 tracks that reach each signal pin | flow/pinaccess.py:main (len(tracks) >= --min; make test: --min 2) | >= 2 tracks | lower | one track | `tests/test_view_limits.py::test_pin_access_at_and_one_step_past[pin_m1_space_175]`<br>`tests/test_engine.py::test_pin_access_check_can_fail` | `tests/test_view_limits.py::test_pin_access_at_and_one_step_past[pin_m1_space_180]`<br>`tests/test_engine.py::test_every_pin_reachable_from_metal2` | tests/cases/views/pin_m1_space_*.geo: a pin on two tracks (passes --min 2); one track lost (1 < 2) fails |
| views.pin.m1-space | the Via1's Metal1 patch keeps M1.b from every other net's Metal1 | flow/pinaccess.py:pin_tracks (via.sized(M1.b - 1) & others) | >= 180 nm | lower | 5 nm | `tests/test_view_limits.py::test_pin_access_at_and_one_step_past[pin_m1_space_175]` | `tests/test_view_limits.py::test_pin_access_at_and_one_step_past[pin_m1_space_180]` | another net's Metal1 180 nm from Via1_YY's patch keeps the track, 175 nm loses it. Off the 5 nm grid, 179 nm would also pass (sized by M1.b - 1) |
| views.pin.m2-space | the Via1's Metal2 and the track's wire to an edge keep M2.b from the cell's Metal2 | flow/pinaccess.py:pin_tracks.m2_clear | >= 210 nm | lower | 5 nm | `tests/test_view_limits.py::test_pin_access_at_and_one_step_past[pin_m2_space_205]`<br>`tests/test_metal2.py::test_pin_access_loses_tracks_blocked_by_cell_metal2` | `tests/test_view_limits.py::test_pin_access_at_and_one_step_past[pin_m2_space_210]` |  |
| views.pin.edge | the Via1 inside the cell's width | flow/pinaccess.py:pin_tracks (via.left < 0 or via.right > width) | within [0, width] | upper | 5 nm | `tests/test_view_limits.py::test_pin_access_at_and_one_step_past[pin_edge_1540]` | `tests/test_view_limits.py::test_pin_access_at_and_one_step_past[pin_edge_1545]` | right edge: a cell 1.545 um wide keeps the track at 1.44 (Via1_YY to 1.545), 1.540 loses it. The left side cannot be reached: the first track is one site (0.48 um) in, the via's half width 0.145 um; in real cells (whole sites) neither side binds |
| views.pin.centre | the Via1's centre sits on the pin's Metal1 | flow/pinaccess.py:pin_tracks | centre on the pin (touching counts) | rule | 5 nm | `tests/test_view_limits.py::test_pin_access_at_and_one_step_past[pin_centre_5]` | `tests/test_view_limits.py::test_pin_access_at_and_one_step_past[pin_centre_0]` | a pad whose left edge is on the track keeps it; 5 nm off the track, none |
| views.pin.way | the track's Metal2 leaves the via up or down clear of the cell's Metal2 | flow/pinaccess.py:pin_tracks.m2_clear | one way free | rule | one strap | `tests/test_metal2.py::test_pin_access_loses_tracks_blocked_by_cell_metal2` | `tests/test_engine.py::test_every_pin_reachable_from_metal2` | test_metal2's case: a strap above only keeps the track, above and below loses it (both inside the failing case); at the limit: the real cells with Metal2 (mfa_x1, xor3_x1) keep their tracks |
| views.copy.xor | no Swarl cell equals a kit cell (Activ, GatPoly, Metal1 XOR, both cells' three layers' bounding box moved to the origin, the kit cell in each of 8 orientations) | flow/nocopy.py:main (diff == 0) | XOR area 0 fails | exact | 5 nm | `tests/test_view_limits.py::test_nocopy_catches_each_orientation[as_is]`<br>`tests/test_grader.py::test_nocopy_catches_a_copy` | `tests/test_view_limits.py::test_nocopy_passes_a_cell_one_step_from_a_copy[swarl_edge_out_5nm]`<br>`tests/test_view_limits.py::test_nocopy_passes_a_cell_one_step_from_a_copy[swarl_edge_in_5nm]`<br>`tests/test_grader.py::test_no_kit_cell_copied` | sg13g2_inv_1 renamed: caught; the same copy with its tie's Activ right edge moved 5 nm out or in: not a copy, exit 0, the closest pair 0.001500 um2 away (the check is equality, no closeness margin: that is its stated rule); every committed Swarl cell passes (test_no_kit_cell_copied) |
| views.copy.moved | a kit cell moved (and renamed) is still a copy | flow/nocopy.py:normalized (the three layers' bounding box's lower-left to the origin) | XOR area 0 at any position fails | rule | 5 nm (and one site, 0.48 um) | `tests/test_view_limits.py::test_nocopy_catches_each_orientation[moved_site]`<br>`tests/test_view_limits.py::test_nocopy_catches_each_orientation[moved_5nm_x]`<br>`tests/test_view_limits.py::test_nocopy_catches_each_orientation[moved_5nm_y]`<br>`tests/test_view_limits.py::test_nocopy_catches_each_orientation[own_boundary]` | `tests/test_view_limits.py::test_nocopy_passes_a_cell_one_step_from_a_copy[swarl_edge_out_5nm]`<br>`tests/test_view_limits.py::test_nocopy_passes_a_cell_one_step_from_a_copy[swarl_edge_in_5nm]`<br>`tests/test_grader.py::test_no_kit_cell_copied` | sg13g2_inv_1 moved by 0.48 um, by 5 nm in x, by 5 nm in y, and moved by a site inside a prBoundary of its own one site wider (the normalization is the compared layers' bounding box, not the prBoundary, so a redrawn boundary does not hide a copy): each caught; the at-limit side is the closest non-copy (one Activ edge 5 nm off) |
| views.copy.orientation | a kit cell turned or mirrored (and renamed) is still a copy | flow/nocopy.py:main (ORIENTATIONS: R0, R90, R180, R270, M90, M0, M45, M135) | XOR area 0 in any of the 8 orientations fails | rule | one orientation | `tests/test_view_limits.py::test_nocopy_catches_each_orientation[rotated_90]`<br>`tests/test_view_limits.py::test_nocopy_catches_each_orientation[rotated_180]`<br>`tests/test_view_limits.py::test_nocopy_catches_each_orientation[rotated_270]`<br>`tests/test_view_limits.py::test_nocopy_catches_each_orientation[mirrored_x]`<br>`tests/test_view_limits.py::test_nocopy_catches_each_orientation[mirrored_y]`<br>`tests/test_view_limits.py::test_nocopy_catches_each_orientation[mirrored_45]`<br>`tests/test_view_limits.py::test_nocopy_catches_each_orientation[mirrored_135]` | `tests/test_view_limits.py::test_nocopy_passes_a_cell_one_step_from_a_copy[swarl_edge_out_5nm]`<br>`tests/test_view_limits.py::test_nocopy_passes_a_cell_one_step_from_a_copy[swarl_edge_in_5nm]`<br>`tests/test_grader.py::test_no_kit_cell_copied` | sg13g2_inv_1 rotated 90, 180, 270, mirrored in x, in y and on both diagonals, each placed at some offset: caught and named with its orientation |
| views.rails.apart | VDD and VSS on different nets in tap and fill cells (Metal1, Cont, GatPoly, Activ conduct) | flow/railcheck.py:rails_apart | no conducting path | rule | 5 nm | `tests/test_view_limits.py::test_rails_apart_at_and_one_step_past[metal1-touching]`<br>`tests/test_view_limits.py::test_rails_apart_at_and_one_step_past[activ-touching]`<br>`tests/test_views.py::test_tap_and_fill_keep_the_rails_apart` | `tests/test_view_limits.py::test_rails_apart_at_and_one_step_past[metal1-5nm-gap]`<br>`tests/test_view_limits.py::test_rails_apart_at_and_one_step_past[activ-5nm-gap]` | a tap copy with Metal1 (or Activ) from the VSS side to the VDD side: touching both joins them; 5 nm short of one, apart |
| views.abut.attribution | DRC markers between abutted library cells are attributed to exactly the damaged pairs and rules | tests/test_abutment.py:test_attribution_names_the_pair (flow/abut.py) | exactly the damaged pairs, culprit first | rule | 5 nm | `tests/test_abutment.py::test_attribution_names_the_pair` | `tests/test_abutment.py::test_abutment_drc[0]`<br>`tests/test_abutment.py::test_abutment_drc[1]` | existing case: two placements one grid step off (a 5 nm overlap beside, a cell lowered 5 nm across VSS); the undamaged covering is clean |

<!-- end of thresholds table -->
