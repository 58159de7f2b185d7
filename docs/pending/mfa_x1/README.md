# Lab mfa_x1 (pending): full adder, 28-transistor mirror form (`swarl_mfa_x1`)

**Status: not a lab yet.** This folder holds the parts of the lab that do not depend on the layout,
written by hand from the circuit: the schematic (`cell.cdl`), the Verilog model (`cell.v`) and the
grading spec without its measured limits (`check.spec`), plus the best stick tried so far
(`attempt.stick`, which does not route). It sits outside `labs/` because `make` builds every
`labs/*/cell.stick` and checks every `labs/*/cell.cdl`. When a stick routes, the folder moves to
`labs/mfa_x1/` with it as `cell.stick`, and `flow/set_limits.py mfa_x1` writes `area_max_um2` and
`delay_max_ns` into `check.spec`.

## The circuit

Inputs `A B C` (C is the carry in), outputs `S = A ^ B ^ C` and `CO = A·B + C·(A + B)`,
28 transistors (14 PMOS + 14 NMOS). Kind **static**: every output is driven by a powered
inverter, rail to rail.

docs/references/004 compares its hybrid adder against the "traditional" CMOS full adder, which is
this circuit; the figure of it is not in the text, so this is the textbook form (the mirror adder):

```
  carry stage, 10T:  cn = !(A·B + C·(A + B))
    P: VDD -A- x1, VDD -B- x1, x1 -C- cn        (A, B in parallel, then C)
       VDD -A- x2 -B- cn                         (A, B in series)
    N: the same network between VSS and cn (y1, y2): the "mirror"
  sum stage, 14T:    sn = !(A·B·C + cn·(A + B + C))
    P: VDD -A/B/C- x3 (in parallel), x3 -cn- sn
       VDD -A- x4 -B- x5 -C- sn                  (A, B, C in series)
    N: the same network between VSS and sn (y3, y4, y5)
  output inverters, 4T:  CO = !cn,  S = !sn
```

Why the sum stage works: if at least two inputs are 1, cn = 0 and sn = !(A·B·C), so S = 1 only
when all three are; if at most one input is 1, cn = 1 and sn = !(A + B + C), so S = 1 when exactly
one is. Both stages are their own mirror (the N network has the P network's shape, not its dual),
which is what lets one row hold them with the same gate in both rows of each column.

| A | B | C | cn | sn | CO | S |
|---|---|---|----|----|----|---|
| 0 | 0 | 0 | 1 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 | 0 | 1 | 1 |

Sizing: every transistor uses the full Activ of the 7-track row, Wn = 0.64 µm, Wp = 0.82 µm,
L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos, bulks on VDD / VSS), one finger each (docs/labs.md).
The series stacks (two in the carry stage, three in the sum stage) make the P side slow; a faster
cell would widen them with more columns, not wider devices.

Graded arc (`check.spec`): C -> S with A = 1, B = 0, the longest path: C flips cn in the carry
stage, cn drives the sum stage, the S inverter follows. Kit counterpart: the kit has no full
adder; the smallest combination is the one of labs/fatg_x1, two `sg13g2_xor2_1` and one
`sg13g2_mux2_1` (47.17 µm²). An `sg13g2_a21o_1` cannot replace the multiplexer: CO = k1·C + A·B
needs A·B as its third input, one more cell.

## Why it does not route yet

Metal2 inside a cell (docs/stick.md, `metal2`) lets a net cross Metal1 wires vertically, on the
site's 0.48 Metal2 tracks; it adds no horizontal track. The mirror adder's problem is horizontal:

- A, B and C each drive gates in both stages and cn runs from the carry stage to the sum stage's
  cn gate and the CO inverter, so wherever the two stages meet, four nets must pass one x side by
  side. Past a column of diffusion contacts this row has exactly four Metal1 levels free (the free
  one of p1/p2, g1, g2, the free one of n1/n2; docs/row.md), and the parallel nodes x1, x3 (P) and
  y1, y3 (N) span a VDD or VSS column each, where the row has one level left.
- Counting the nets that must cross each column (gates of one net in neighbouring columns joined
  in GatPoly; each contact taking its level): none of the 12,960 one-break column orders stays
  within those four levels everywhere; with more breaks, and with the N row in a different order
  from the P row (same gate per column), orders exist that fit the count, but with no level to
  spare at several columns, so a net cannot change levels there.
- A Via1 landing (0.29 x 0.21, the kit's Via1_XX) on n2 comes within 0.155 of n1 and of a g1 gate
  contact, on p1 within 0.155 of a g2 gate contact: each Metal2 hop blocks more than it frees.

The engine (150 + 300 rounds of negotiated congestion) has been run on several hundred sticks from
these searches (one to six breaks, joined spacers, P and N in different orders, Metal2 allowed for
cn and sn, for all internal nets, and for the pins): the best still leaves five or more pairs of
nets too close (six without the pin-landing requirement). As measured experiments in a scratch
build (not in the engine): letting Metal2 run horizontally on the Via1 levels as well brought the
best stick down to two pairs without pin landings (five with them), still not routed, and it would
block the block router's vertical Metal2 across the cell.

What would make it fit, for the project to decide: a taller row for this cell (the kit's 9 tracks
leave room for two more levels), horizontal Metal2 inside the cell (against the kit's preferred
direction, and a pin could then only be reached from one side), or a router that plans levels
per column (the cut count above says such a plan may exist for some orders).

## Files

- `cell.cdl`: the reference schematic, by hand from the circuit above (28 devices; pins in the
  order inputs, outputs, VDD, VSS). Keep its series order (A at the rail in both stacks) when
  writing a stick, or change both.
- `cell.v`: the behavioural model (`cn`, `sn`, then the inverters).
- `check.spec`: function, kind, swing, graded arc and kit counterpart; `area_max_um2` and
  `delay_*` come from `flow/set_limits.py` once a reference cell exists.
- `attempt.stick`: the best stick tried (does not route).
