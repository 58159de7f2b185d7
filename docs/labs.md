# A lab folder

Adding a cell means adding a folder `labs/<lab>/` — no code changes. `make` finds every
`labs/*/cell.stick`; `make test` runs DRC on every cell and LVS on every cell that has a
`cell.cdl`.

| file | what |
|---|---|
| `cell.stick` | the stick (docs/stick.md). Its `cell` line names the cell: `swarl_<lab>` |
| `cell.cdl` | the reference schematic, written by hand from the circuit (never from the layout). Pins in the order inputs, outputs, VDD, VSS, VPB, VNB: the body pins as sky130 names them, VPB the PMOS bulks (NWell), VNB the NMOS bulks (substrate); every PMOS bulk on VPB, every NMOS bulk on VNB (`*.PININFO ... VDD:B VSS:B VPB:B VNB:B`); devices `sg13_lv_nmos` / `sg13_lv_pmos` with `w=640.00n` (N) and `w=820.00n` (P) per column, `l=130.00n`, `m=1 ng=1`. The cell has no taps: `swarl_tap` ties NWell and substrate to VDD and VSS, so checks of the cell in flat mode (LVS between taps, the grader, extraction) compare its *tied view* (`flow/lvs.py` `tied_cdl`: VPB, VNB dropped from the ports and renamed VDD, VSS inside), a block ties VPB to VDD and VNB to VSS at every instance, and the kit's deep (hierarchical) LVS compares the schematic as written (`flow/lvs_deep.py`: each cell alone between taps) |
| `cell.v` | a behavioural Verilog model: `module swarl_<lab> (inputs..., outputs...);` with `assign` statements only (no supplies) |
| `check.spec` | what the grader checks (format below) |
| `README.md` | the student handout |

## check.spec

Plain `key: value` lines, `#` comments.

```
cell: swarl_xor2_x1
function: Y = A ^ B            # one line per output, Verilog expression syntax
kind: static                   # static | passgate | row
swing: rail                    # rail: within 10 % of each rail; "60 %": highs >= 60 % of VDD, lows <= 40 %;
                               # per output: "XN 55 %, X rail" (kind static always means rail)
area_max_um2: 11.2896          # the grader's area limit (flow/set_limits.py: the reference cell's area)
delay_arc: A -> Y              # the graded post-layout arc (input -> output)
delay_when: B=0                # the other inputs during that arc
delay_corner: typ              # delay_*: written by flow/set_limits.py from the reference cell
delay_slew_ns: 0.1             #   (slew 20-80 %, load, and the limit = 1.15 x the reference's
delay_load_pf: 0.01            #   slower edge); run it after changing the reference, commit the diff
delay_max_ns: 0.123
kit: sg13g2_xor2_1             # nearest kit cell, or the smallest combination (names joined by +)
kit_wiring: sg13g2_xor2_1 A=A B=B X=Y   # how that combination computes our pins (kit pin=our net; ';' between cells)
inner_net: n1                  # the inner node the grader's tests cut (default: the inner net with most Metal1)
own_wiring: swarl_mfa_x1 A=X2 B=X3 CI=X1 S=s1 CO=CO; swarl_mfa_x1 A=X4 B=CI CI=s1 S=S CO=C
                               # optional: the same function in the library's own cells (their pin=our net),
                               # measured on the same arc and bench beside the cell (reports/compare.md)
dont_use: REASON               # optional: the Liberty marks the cell dont_use with REASON beside it (a cell
                               # its tables cannot model honestly: reports/chains.md); it keeps its lab, its
                               # tables and views, and synthesis and the blocks leave it out. No '#' in REASON.
```

## The handout (README.md)

For a student who has only the lab folder and the top README: the circuit (with the
reference paper from docs/references where there is one; where the paper's figure is
missing from its text, the textbook form, and say so), the truth table, the sizing and
why (every transistor uses the full N or P Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm,
L = 0.13 µm; wider drive = more columns), what the student must do, how it is graded,
and the commands to build and check their own attempt. A pass-gate or transmission-gate lab
also says what the cell promises: its levels at the end of a 2 ns vector and where they settle
(reports/swing.md), and why the library does or does not offer it (its chain, reports/chains.md).
