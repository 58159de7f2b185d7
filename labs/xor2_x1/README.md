# Lab: static XOR2 (`swarl_xor2_x1`)

## The circuit
Y = A ⊕ B as a static CMOS gate of 10 transistors ("A SURVEY ON DIFFERENT ARCHITECTURE FOR XOR GATE", section II, surveys the XOR family; this
is the static form it compares the 3T/4T/6T/8T rivals with):

```
 n1 = NOR2(A, B)                Y = AOI21(A, B, n1) = !(A·B + n1)

 VDD ─┬─[A]─ x ─[B]─┬─ n1       VDD ─┬─[A]─┐
      │             │                └─[B]─┴─ u ─[n1]─ Y
 n1 ──┴─[A]─ VSS    │           Y ─[B]─ t ─[A]─ VSS
 n1 ────[B]─ VSS ───┘           Y ─[n1]─ VSS
```
No input inverters are needed: when A = B = 0, n1 = 1 pulls Y low; when A = B = 1 the A·B stack does.

| A | B | n1 | Y |
|---|---|----|---|
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 0 |

## Sizing
Every transistor uses the full Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm, L = 0.13 µm
(sg13_lv_nmos / sg13_lv_pmos, 1.2 V). The 7-track row leaves no room for wider devices; the series
stacks (two PMOS in the NOR, two NMOS in the AOI) make the cell slower than an inverter of the same
width, which is what the graded delay limit allows for.

## Your task
Draw `swarl_xor2_x1` on the Swarl row (docs/row.md): 2.94 µm high, width a multiple of 0.48 µm,
VDD/VSS rails on Metal1 (0.30 µm) on the top and bottom edges, pins A, B, Y on Metal1 with labels on
Metal1 text (8/25), no taps in the cell. Either write a stick (docs/stick.md; the reference is
`cell.stick`) and let the engine draw it, or draw the layout yourself in KLayout.

## How it is graded
`flow/grade.py xor2_x1 your.gds` (see the top README):
1. the kit's DRC, main and extra rules, with your cell between two Swarl tap cells — zero errors;
2. the kit's LVS against `cell.cdl` (note the pull-down order Y–B–t–A–VSS), pins bound by name;
3. area ≤ `area_max_um2` in `check.spec`;
4. the delay A→Y with B = 0 after extraction (klayout-pex) at the typical corner, slew and load
   from `check.spec`, ≤ `delay_max_ns`.

## Commands
    build/engine/swarl --tech tech/swarl7t.tech my.stick -o my.geo && .venv/bin/python flow/geo2gds.py my.gds my.geo
    .venv/bin/python flow/grade.py xor2_x1 my.gds
