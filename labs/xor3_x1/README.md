# Lab xor3_x1 — three-input XOR, two-level static CMOS

Cell `swarl_xor3_x1`, inputs `A B C`, output `Y = A ^ B ^ C`, 20 transistors.

## The circuit

Kommu and Daisy Rani, "The Design of Low-Power High-Speed Two-Level Three input XOR gate",
section III (Design of three input Exclusive-OR gate), takes the
static two-level gate as its reference: a first two-input XOR of A and B, then a
second one of that result with C (its eq. 3, `Y = (A xnor B) xnor C`, is the same
function). The paper's schematic figures are missing from its text, so this lab
uses the textbook static XOR2 (the one of `labs/xor2_x1`) twice:

```
 level 1                               level 2
 n1 = !(A | B)          NOR2           n2 = !(x1 | C)         NOR2
 x1 = !(A & B | n1)     AOI21 = A^B    Y  = !(x1 & C | n2)    AOI21 = x1^C

 A,B --+--[NOR2]-- n1 --+                x1,C --+--[NOR2]-- n2 --+
       |                |                       |                 |
       +--------------[AOI21]-- x1 -------------+---------------[AOI21]-- Y
```

`x1` is the inner node (A xor B). It is a real internal net: drain contacts of
the level-1 AOI21 in both rows joined in Metal1, and Metal1 to the two level-2
gate columns.

AOI21 pull-down stacks (LVS compares series order): `x1 - B - t - A - VSS` and
`Y - C - s - x1 - VSS`; NOR2 pull-up stacks `VDD - A - x - B - n1` and
`VDD - x1 - w - C - n2` (see `cell.cdl`).

## Truth table

| A | B | C | x1 | Y |
|---|---|---|----|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 0 |
| 1 | 1 | 1 | 0 | 1 |

## Sizing

Every transistor uses the full Activ of the 7-track row: Wn = 0.64 µm,
Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos). Two PMOS in series
(NOR2 pull-up, AOI21 branch) and two NMOS in series (AOI21 stack) are therefore
weaker than one device; the x1 drive is enough to load only two gate pairs, and
Y is a 1x output. A stronger cell would add columns (fingers), not width.

## Your task

Write `cell.stick` for `swarl_xor3_x1` (the schematic is `cell.cdl`; you may
use another series order only if you change the schematic to match). Every net
is routed in one Metal1 layer, so the column order decides whether the cell
routes: put a gate next to the diffusion it is driven from, keep `x1` and `C`
gates close, and use breaks `|` (with `=` in the other row) to separate blocks.
The reference layout is 7.20 µm wide (21.17 µm²; the kit has no XOR3, and
two `sg13g2_xor2_1` take 29.03 µm², so 0.73x).

## Grading (`check.spec`)

- DRC clean (the kit's deck) alone, between taps, and abutted;
- LVS match against `cell.cdl` with pins A, B, C, Y bound;
- area at most 21.168 µm² (the reference);
- function `Y = A ^ B ^ C`, static (rail-to-rail) output;
- post-layout delay of the arc A -> Y with B = 0, C = 0;
- the grader also damages a copy of your cell by cutting `x1`; that copy must
  fail LVS, so `x1` must be a separate, contacted Metal1 net.

## Commands (from the repository root)

    L=xor3_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/sv.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs

Add `--debug` to the engine line if the stick does not route: the output then
holds the best partial routing; look at its picture.
