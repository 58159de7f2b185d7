# A lab folder

Adding a cell means adding a folder `labs/<lab>/` — no code changes. `make` finds every
`labs/*/cell.stick`; `make test` runs DRC on every cell and LVS on every cell that has a
`cell.cdl`.

| file | what |
|---|---|
| `cell.stick` | the stick (docs/stick.md). Its `cell` line names the cell: `swarl_<lab>` |
| `cell.cdl` | the reference schematic, written by hand from the circuit (never from the layout). Pins in the order inputs, outputs, VDD, VSS; bulks on VDD (PMOS) and VSS (NMOS); devices `sg13_lv_nmos` / `sg13_lv_pmos` with `w=640.00n` (N) and `w=820.00n` (P) per column, `l=130.00n`, `m=1 ng=1` |
| `cell.v` | a behavioural Verilog model: `module swarl_<lab> (inputs..., outputs...);` with `assign` statements only (no supplies) |
| `check.spec` | what the grader checks (format below) |
| `README.md` | the student handout |

## check.spec

Plain `key: value` lines, `#` comments.

```
cell: swarl_xor2_x1
function: Y = A ^ B            # one line per output, Verilog expression syntax
kind: static                   # static | passgate | row  (passgate: outputs may not swing rail to rail)
area_max_um2: 11.3             # the reference cell's area; a student's cell may not be larger
delay_arc: A -> Y              # the graded post-layout arc (input -> output)
delay_when: B=0                # the other inputs during that arc
swing: rail                    # passgate cells: the swing the lab promises, e.g. "rail" or "vdd-vtn"
```

## The handout (README.md)

For a student who has only the lab folder and the top README: the circuit (with the
reference paper from docs/references where there is one; where the paper's figure is
missing from its text, the textbook form, and say so), the truth table, the sizing and
why (every transistor uses the full N or P Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm,
L = 0.13 µm; wider drive = more columns), what the student must do, how it is graded,
and the commands to build and check their own attempt.
