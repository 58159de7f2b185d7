# Lab fatg_x1: full adder, 16-transistor transmission-gate form (`swarl_fatg_x1`)

Cell `swarl_fatg_x1`, inputs `A B C` (C is the carry in), outputs
`S = A ^ B ^ C` and `CO = A·B + C·(A ^ B)`, 16 transistors (8 PMOS + 8 NMOS).
Kind: **pass-gate** (inputs and inner nodes drive diffusions), built from
transmission gates and powered inverters, so the lab promises **rail-to-rail**
swing on both outputs.

## The circuit

Kumar & Ravinder, "Two Transistor XOR Gate Based Single Bit-Full Adder Design for Embedded
Applications", section 3 (Proposed Design), builds a full adder from two XOR gates and a
transmission-gate 2:1 multiplexer for the carry (its Figures 8 and 9): the
first XOR makes `x = A ^ B`, the second `S = x ^ C`, and the multiplexer,
steered by x, gives the carry. Its XOR is a 2-transistor gate, which does not
swing rail to rail (a PMOS passes a weak 0, an NMOS a weak 1), and the paper's
figures are missing from its text. This lab keeps the paper's structure (XOR,
XOR, transmission-gate multiplexer) but uses the textbook full-swing
transmission-gate XOR: an inverter, a transmission gate and an inverter powered
by the control and its complement.

```
  An = !A                                   2T  inverter
  x  = A ? !B : B            = A ^ B        4T  TG passes B (A = 0),
                                                inverter on B powered by A / An (A = 1)
  xn = !x                                   2T  inverter
  S  = x ? !C : C            = x ^ C        4T  TG passes C (x = 0),
                                                inverter on C powered by x / xn (x = 1)
  CO = x ? C : A                            4T  two TGs: a 2:1 multiplexer

        +-------------+  x, xn  +--------------+
  A,B --| TG XOR (6T) |----+----| TG XOR (4T)  |---- S
        +-------------+    |  C-|  + INV x     |
                           |    +--------------+
                           |    +--------------+
                           +----| TG MUX 2:1   |---- CO
                           C,A -|  x=1: C      |
                                |  x=0: A      |
                                +--------------+
```

Why the multiplexer gives the carry: if A ≠ B (x = 1) the carry is the carry
in C; if A = B (x = 0) then A = B = A·B, and the carry is A.

Devices (see `cell.cdl`): MP0/MN0 the A inverter (An); MN1 (gate An) and MP1
(gate A) the transmission gate B → x; MP2 (source A) and MN2 (source An), both
gated by B, the powered inverter; MP3/MN3 the x inverter (xn); MN4 (gate xn)
and MP4 (gate x) the transmission gate C → S; MP5 (source x) and MN5 (source
xn), gated by C; MN6 (gate x) and MP6 (gate xn) pass C to CO; MN7 (gate xn)
and MP7 (gate x) pass A to CO.

`x` (A xor B) is the inner node that steers both outputs: it is the drain of
the four stage-1 devices, the gate of five (MP3, MN3, MP4, MN6, MP7) and the
source of MP5, so it needs contacted diffusion in both rows and Metal1 across
most of the cell. It
is safe to call it `x` here because the cell has no pin `X` (SPICE names are
case-insensitive; see `labs/xnorxor_x1`).

Inputs A, B and C all drive diffusions (A feeds MP2 and the carry
multiplexer, B and C the transmission gates): whatever drives them supplies
current, not only gate charge. In a ripple adder C comes from the previous
cell's CO, itself a transmission-gate output.

## Truth table

| A | B | C | An | x | xn | S | CO | S from | CO from |
|---|---|---|----|---|----|---|----|---|---|
| 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | TG passes C | TG passes A |
| 0 | 0 | 1 | 1 | 0 | 1 | 1 | 0 | TG passes C | TG passes A |
| 0 | 1 | 0 | 1 | 1 | 0 | 1 | 0 | inverter, !C | TG passes C |
| 0 | 1 | 1 | 1 | 1 | 0 | 0 | 1 | inverter, !C | TG passes C |
| 1 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | inverter, !C | TG passes C |
| 1 | 0 | 1 | 0 | 1 | 0 | 0 | 1 | inverter, !C | TG passes C |
| 1 | 1 | 0 | 0 | 0 | 1 | 0 | 1 | TG passes C | TG passes A |
| 1 | 1 | 1 | 0 | 0 | 1 | 1 | 1 | TG passes C | TG passes A |

x comes from the B transmission gate for A = 0 and from the powered inverter
(!B) for A = 1.

## Swing

Transmission gates pass both levels, and each powered inverter has VDD and
VSS on its sources whenever it is the one that drives, so no output should stop
a threshold short of a rail (unlike the paper's 2T XOR). The lab promises
`swing: rail` (`check.spec`); the measured levels are in `reports/swing.md`
(after `make`). Do not take the promise as a measurement.

## What the cell promises (and why the library does not offer it)

- Logic: `S = A ^ B ^ C`, `CO = maj(A, B, C)` on every input vector, after extraction, at typ and slow.
- Levels: rail to rail (`swing: rail`), at the end of a 2 ns vector and settled (DC): `reports/swing.md`.
- Not promised: timing a ripple from its tables. The carry passes through a transmission gate per
  bit, so a ripple is an RC line: each bit's delay grows with the gates beyond it, which a table
  measured on one cell cannot see. In an 8-bit ripple OpenSTA reads about half of what ngspice
  measures (`reports/chains.md`), and the energy the inputs deliver into S and CO is in no table.
  The Liberty marks the cell `dont_use` with that reason (`check.spec` `dont_use:`): it keeps its
  tables and views, and synthesis and the blocks leave it out.

## Sizing

Every transistor uses the full Activ of the 7-track row: Wn = 0.64 µm,
Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos at 1.2 V, bulks on the body pins VPB /
VNB, which the taps tie to VDD / VSS), one finger each. Neither output has a buffer: S and CO are driven
through one transmission gate (from C or A) or by an inverter powered by x and
xn, so their strength depends on the stages before them, and a chain of these
cells passes the carry through one transmission gate per bit. A stronger cell
would add columns (fingers) or an output inverter, not width.

## Your task

1. Write `cell.stick` for `swarl_fatg_x1` (inputs A B C, outputs S CO,
   internal nets An, x, xn). Each transmission gate is one column pair whose P
   and N diffusions carry the same nets with complementary gates (x over xn, or
   xn over x); put the two multiplexer gates around their shared output CO, and
   the S transmission gate beside the inverter on C that shares S and C.
2. Keep `cell.cdl` consistent with your layout's devices (if you change a
   connection, change the schematic to match; never write it from your
   layout).
3. Build, look at the picture, run DRC and LVS, then grade (commands below).

The reference stick uses many joined `d = d` spacers in both rows (`An = An`
over `VSS = VSS`, `VDD = VDD` over `VSS = VSS`, and `xn = xn`, `A = A`,
`CO = CO`, `C = C`, `S = S` in both rows). They change no connection and only
widen the cell to give the router room between gates; they account for a
good part of its 10.08 µm width. You may try to remove some to win area; in our try,
removing every spacer of the reference left nets too close to each other, so
you would also need another column order. Add `--debug` to see the best
partial routing.

Reference: 10.08 µm × 2.94 µm = 29.64 µm² (the engine prints the size). The
kit has no full adder; the counterpart (`kit:` in `check.spec`) is two
`sg13g2_xor2_1` and one `sg13g2_mux2_1`, (3.84 + 3.84 + 4.80) × 3.78 =
47.17 µm² (0.63×). Measured delays against the kit's are in
`reports/compare.md`.

## Grading (check.spec)

- the kit's DRC clean with the cell between two taps;
- LVS match against `cell.cdl` with pins A, B, C, S, CO bound by name; the
  grader's tests also cut the inner net `x` (`inner_net:` in `check.spec`) in
  a copy of the reference, and that copy must fail LVS naming `x`, so x must be
  a separate, contacted Metal1 net;
- function `S = A ^ B ^ C`, `CO = (A & B) | (C & (A ^ B))`, kind `passgate`,
  swing `rail`;
- area ≤ 29.6352 µm²;
- post-layout delay C → S with A = 0, B = 0 (the carry-in path through one
  transmission gate; slew, load, corner and limit in `check.spec`, written by
  `flow/set_limits.py` from the reference cell).

## Commands (from the repository root, after `make`)

    L=fatg_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds      # all four checks

Add `--debug` to the engine line if the stick does not route: the output then
holds the best partial routing; look at its picture.
