# Lab xor3tg_x1: three-input XOR, 12-transistor transmission-gate form (`swarl_xor3tg_x1`)

Cell `swarl_xor3tg_x1`, inputs `A B C`, output `Y = A ^ B ^ C`, 12 transistors
(6 PMOS + 6 NMOS). Kind: **pass-gate** (inputs and inner nodes drive
diffusions), but every level is passed by a full transmission gate or driven by
a powered inverter, so the lab promises **rail-to-rail** swing.

## The circuit

Kommu and Daisy Rani, "The Design of Low-Power High-Speed Two-Level Three input XOR gate",
section III (Design of three input Exclusive-OR gate), builds
the three-input XOR from two two-input XNORs, `Y = (A xnor B) xnor C` (its
eq. 3). Its "method 1" (Pass_gate, 8 transistors) is `labs/xor3pg_x1`; its
"method 2" (Modified_Pass_gate) replaces the NMOS pass devices by transmission
gates so that the bad high of method 1 (its Table II, input `11`) is gone, and
the abstract gives 12 transistors for the three-input gate. C is the propagate
input of level 2, as in the paper.

The schematic figures (Fig. 2.3 b, Fig. 2.4 b) are missing from the paper's
text, and its text is not consistent on the count (it gives 10 transistors for
one method-2 two-input XNOR, but 12 for the whole three-input gate). This lab
therefore uses the textbook 6-transistor transmission-gate XNOR twice, which
makes the paper's 12. Each stage has a control input K and a propagate input P:

- an inverter makes `!K`;
- a transmission gate (NMOS gate K, PMOS gate !K) passes P when K = 1;
- an inverter on P, powered by `!K` (PMOS source) and `K` (NMOS source),
  gives `!P` when K = 0 (then its rails are VDD and VSS); when K = 1 it is
  powered "upside down" and the transmission gate sets the output.

So the stage output is `K ? P : !P = K xnor P`.

```
 stage 1 (K = A, P = B)                 stage 2 (K = x1, P = C)

  A --[INV]-- An                         x1 --[INV]-- xn

        +--[TG: N gate A, P gate An]--+         +--[TG: N gate x1, P gate xn]--+
  B ----+                             +-- x1  C-+                              +-- Y
        +--[INV on B, P src An,       +         +--[INV on C, P src xn,        +
             N src A]                                N src x1]

  x1 = A ? B : !B = A xnor B              Y = x1 ? C : !C = x1 xnor C = A ^ B ^ C
```

Devices (see `cell.cdl`): MP0/MN0 the A inverter; MN1/MP1 the transmission
gate B → x1; MP2 (x1, gate B, source An) and MN2 (x1, gate B, source A) the
powered inverter; MP3/MN3 the x1 inverter (xn); MN4/MP4 the transmission gate
C → Y; MP5 (Y, gate C, source xn) and MN5 (Y, gate C, source x1).

`x1` is the first-level node (A xnor B): the drain of four stage-1 devices,
the gate of MP3, MN3 and MN4, and the source of MN5, so it needs contacted
diffusion in both rows and Metal1 to the stage-2 gates.

Note that input A drives a diffusion (the source of MN2) and x1 drives one
(MN5): the stage that drives A, and stage 1 for x1, supply current, not only
gate charge.

## Truth table

| A | B | C | An | x1 | xn | Y | Y driven by |
|---|---|---|----|----|----|---|---|
| 0 | 0 | 0 | 1 | 1 | 0 | 0 | TG passes C |
| 0 | 0 | 1 | 1 | 1 | 0 | 1 | TG passes C |
| 0 | 1 | 0 | 1 | 0 | 1 | 1 | powered inverter, !C |
| 0 | 1 | 1 | 1 | 0 | 1 | 0 | powered inverter, !C |
| 1 | 0 | 0 | 0 | 0 | 1 | 1 | powered inverter, !C |
| 1 | 0 | 1 | 0 | 0 | 1 | 0 | powered inverter, !C |
| 1 | 1 | 0 | 0 | 1 | 0 | 0 | TG passes C |
| 1 | 1 | 1 | 0 | 1 | 0 | 1 | TG passes C |

x1 comes from the B transmission gate for A = 1 and from the powered inverter
(!B) for A = 0.

## Swing

A transmission gate passes both levels (the NMOS a good 0, the PMOS a good 1),
and a powered inverter has VDD and VSS on its sources whenever it is the one
that drives; so no output should stop at VDD − Vtn as in `labs/xor3pg_x1`.
The lab promises `swing: rail` (`check.spec`). The measured levels are in
`reports/swing.md` (after `make`); do not take the promise as a measurement.

## What the cell promises (and why the library does not offer it)

- Logic: `Y = A ^ B ^ C` on every input vector, after extraction, at typ and slow.
- Levels: rail to rail (`swing: rail`), at the end of a 2 ns vector and settled (DC): `reports/swing.md`.
- Not promised: power from the tables. Y is charged from the inputs through transmission gates, so
  the energy the inputs deliver is in no table, and a parity chain of it leaves its tables
  (`reports/chains.md`). The Liberty marks the cell `dont_use` with that reason (`check.spec`
  `dont_use:`): it keeps its tables and views, and synthesis and the blocks leave it out.

## Sizing

Every transistor uses the full Activ of the 7-track row: Wn = 0.64 µm,
Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos at 1.2 V, bulks on the body pins VPB /
VNB, which the taps tie to VDD / VSS), one finger each. There is no output buffer: Y is driven through one
transmission gate from C, or by the inverter whose rails are xn and x1, so its
strength depends on the stage before (the C driver, the x1 node). A stronger
cell would add columns (fingers), not width.

## Your task

1. Write `cell.stick` for `swarl_xor3tg_x1` (inputs A B C, output Y, internal
   nets An, x1, xn). The transmission gate and the powered inverter of one
   stage share the output and the propagate input: put their columns side by
   side so the P and N rows carry the same diffusion nets (B, x1 / C, Y), with
   the gate nets differing between rows (An over A, xn over x1). Put each
   inverter next to the stage it feeds.
2. Keep `cell.cdl` consistent with your layout's devices (if you change a
   connection order, change the schematic to match; never write it from your
   layout).
3. Build, look at the picture, run DRC and LVS, then grade (commands below).

The reference stick uses joined `d = d` spacers in both rows (`An = An` in P
and N, `A = A` in N with `An = An` in P, `C = C` in both): they change no
connection and only widen the cell to give the router room between gates. You
may try to remove them to win area; in our try, removing every spacer of the
reference left nets too close to each other, so you would also need another
column order. Add `--debug` to see the best partial routing.

Reference: 6.72 µm × 2.94 µm = 19.76 µm² (the engine prints the size). The kit
has no XOR3; the counterpart (`kit:` in `check.spec`) is two `sg13g2_xor2_1`,
2 × 3.84 × 3.78 = 29.03 µm² (0.68×). Compare also with `xor3_x1` (20T static)
and `xor3pg_x1` (8T pass gate). Measured delays against the kit's are in
`reports/compare.md`.

## Grading (check.spec)

- the kit's DRC clean with the cell between two taps;
- LVS match against `cell.cdl` with pins A, B, C, Y bound by name; the
  grader's tests also cut the inner net `x1` (`inner_net:` in `check.spec`) in
  a copy of the reference, and that copy must fail LVS naming `x1`, so x1 must
  be a separate, contacted Metal1 net;
- function `Y = A ^ B ^ C`, kind `passgate`, swing `rail`;
- area ≤ 19.7568 µm²;
- post-layout delay C → Y with A = 0, B = 0 (C through the stage-2
  transmission gate; slew, load, corner and limit in `check.spec`, written by
  `flow/set_limits.py` from the reference cell).

## Commands (from the repository root, after `make`)

    L=xor3tg_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds      # all four checks

Add `--debug` to the engine line if the stick does not route: the output then
holds the best partial routing; look at its picture.
