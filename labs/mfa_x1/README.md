# Lab mfa_x1: full adder, 28-transistor mirror form (`swarl_mfa_x1`)

Cell `swarl_mfa_x1`, inputs `A B CI` (CI is the carry in), outputs
`S = A ^ B ^ CI` and `CO = A·B + CI·(A + B)`, 28 transistors (14 PMOS + 14 NMOS).
Kind: **static**: every output is driven by a powered inverter, rail to rail.
The first lab whose stick does not route in Metal1 alone: it needs Metal2 inside
the cell (`metal2` line, docs/stick.md).

## The circuit

The paper that opens "In this paper, a Systematic cell Design" (its section II, Literature review)
compares its hybrid adder against the "conventional" CMOS
full adder, which is this circuit; its figure is not in the text, so this is the
textbook form (the mirror adder):

```
  carry stage, 10T:  cn = !(A·B + CI·(A + B))
    P: VDD -A- x1, VDD -B- x1, x1 -CI- cn      (A, B in parallel, then CI)
       VDD -A- x2 -B- cn                        (A, B in series)
    N: the same network between VSS and cn (y1, y2): the "mirror"
  sum stage, 14T:    sn = !(A·B·CI + cn·(A + B + CI))
    P: VDD -A/B/CI- x3 (in parallel), x3 -cn- sn
       VDD -A- x4 -B- x5 -CI- sn                (A, B, CI in series)
    N: the same network between VSS and sn (y3, y4, y5)
  output inverters, 4T:  CO = !cn,  S = !sn
```

Why the sum stage works: if at least two inputs are 1, cn = 0 and
sn = !(A·B·CI), so S = 1 only when all three are; if at most one input is 1,
cn = 1 and sn = !(A + B + CI), so S = 1 when exactly one is. Both stages are their
own mirror (the N network has the P network's shape, not its dual), which lets
one row hold them with the same gate over P and N in every column.

| A | B | CI | cn | sn | CO | S |
|---|---|----|----|----|----|---|
| 0 | 0 | 0 | 1 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 | 0 | 1 | 1 |

`cell.cdl` keeps the series order of the drawing (A at the rail in both stacks);
keep it in your stick or change both.

## Sizing

Every transistor uses the full Activ of the 7-track row: Wn = 0.64 µm,
Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos at 1.2 V, bulks on the body pins VPB /
VNB, which the taps tie to VDD / VSS), one finger each. The series stacks (two in the carry stage, three in the
sum stage) make the P side slow; a faster cell would widen them with more
columns, not wider devices.

## Your task

1. Write `cell.stick` for `swarl_mfa_x1` (inputs A B CI, outputs S CO, internal
   nets cn, sn, x1..x5, y1..y5). Each stage is one diffusion strip if you find an
   Euler path through its P network (the N path is the same with VSS and y*):
   x1 and x3 then appear twice in their row and get a Metal1 wire.
2. Wherever the two stages meet, several of A, B, CI, cn and sn must pass side by
   side; past a column of contacts this row has four Metal1 levels free, so the
   stick must let some of them use Metal2 (a `metal2` line). Metal2 runs along x
   and y inside the cell and costs a Via1 at each end (docs/stick.md, docs/row.md).
   All of it is an obstruction for the block's router, and every pin needs two
   Metal2 tracks that leave its Via1 up or down clear of the cell's Metal2: give
   Metal2 to as few nets as will route.
3. Keep `cell.cdl` consistent with your layout's devices (never write it from
   your layout). Build, look at the picture, run DRC and LVS, then grade.

The reference (`cell.stick`): the carry stage as one Euler path from x1 to VDD
(`x1 CI cn B x2 A VDD A x1 B VDD`), the sum stage as an Euler circuit from that VDD
back to VDD (`B x3 A VDD A x4 B x5 CI sn cn x3 CI VDD`), the S inverter on its last
VDD, a break, and the CO inverter turned so that CO is the last column; the same
order in the N row; `metal2 CI cn`. It came out of a search of about 2,300 column
orders and `metal2` sets (orders ranked by how many nets must cross each column):
with all five nets allowed on Metal2 none routed with two Metal2 tracks per pin;
with only CI and cn this one does, and only just (the router's first pass settles
in round 134 of 150; swapping the order of the inputs on the `input` line loses
it). CI runs on the Metal2 line at y = 1.565 µm, cn on the one at 2.045 µm and
then in the gap; A, B and sn stay in Metal1 and GatPoly. The pins reach A 2, B 3,
CI 3, S 2 and CO 2 Metal2 tracks (`reports/area.md`).

Reference: 8.16 µm × 2.94 µm = 23.99 µm² (the engine prints the size; building it
takes about 35 s). The kit has no full adder; the counterpart (`kit:` in
`check.spec`) is two `sg13g2_xor2_1` and one `sg13g2_mux2_1`, (3.84 + 3.84 + 4.80) ×
3.78 = 47.17 µm² (0.51×). The 16-transistor transmission-gate adder of
`labs/fatg_x1` is 29.64 µm² but passes the carry through transmission gates;
this one restores every output.

## Grading (check.spec)

- the kit's DRC clean with the cell between two taps;
- LVS match against `cell.cdl` with pins A, B, CI, S, CO bound by name; the
  grader's tests also cut the inner net `cn` (`inner_net:` in `check.spec`);
- function `S = A ^ B ^ CI`, `CO = (A & B) | (CI & (A | B))`, kind `static`,
  swing `rail`;
- area ≤ 23.9904 µm²;
- post-layout delay CI → S with A = 1, B = 0 (the longest path: CI flips cn in
  the carry stage, cn drives the sum stage, the S inverter follows; slew, load,
  corner and limit in `check.spec`, written by `flow/set_limits.py` from the
  reference cell).

## Commands (from the repository root, after `make`)

    L=mfa_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds      # all four checks

Add `--debug` to the engine line if the stick does not route: the output then
holds the best partial routing (the message ends with the number of pairs of
nets still too close); look at its picture.
