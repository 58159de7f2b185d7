# Lab ha_x1: half adder (`swarl_ha_x1`)

S = A ⊕ B, CO = A · B, static CMOS, 14 transistors.

## Circuit

Kumar & Ravinder, "Two Transistor XOR Gate Based Single Bit-Full Adder Design for Embedded Applications", section 3 (Proposed Design), builds adders from a 2-transistor XOR and
transmission-gate multiplexers. Its 2T XOR does not swing rail to rail (a PMOS
passes a weak 0, an NMOS a weak 1), and its figures are missing from the text, so
this lab uses the static form and keeps the paper as the counter-example: count
what the 2T XOR saves and what it costs in swing.

The trick is to share the NAND2: n2 = !(A·B) is both the carry (after an inverter)
and an input of the XNOR stage (the OAI21 of `labs/xnor2_x1`).

```
  n2 = NAND2(A, B)            CO = INV(n2)            = A · B
  XN = OAI21(A, B, n2) = !((A + B) · n2)             = !(A ⊕ B)
  S  = INV(XN)                                        = A ⊕ B

        +--------+  n2   +-----+
  A,B --| NAND2  |---+---| INV |------------ CO
        +--------+   |   +-----+
                     |   +-------+  XN  +-----+
  A,B ---------------+---| OAI21 |------| INV |--- S
                         +-------+      +-----+
```

| A | B | n2 | XN | S | CO |
|---|---|----|----|---|----|
| 0 | 0 | 1 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 | 1 |

4 (NAND2) + 2 (INV) + 6 (OAI21) + 2 (INV) = 14 transistors, against 10 + 6 = 16
for a separate XOR2 and AND2, and both outputs come from an inverter (good drive,
outputs isolated from the inner stacks).

## Sizing

Every transistor has the full Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm,
L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos, bulks on the body pins VPB / VNB, which the taps tie to VDD / VSS); one finger each
(x1). The longest path A → S goes through three stages (NAND2, OAI21, INV); the
two-high stacks are the NAND2 pull-down and the OAI21 A–B pull-up.

## Your task

1. Write `cell.stick` for `swarl_ha_x1` (inputs A B, outputs S CO). Hints: put
   each inverter right beside the net it inverts; rail diffusions (VDD, VSS) can
   be shared between neighbouring groups with `=` in the row that continues.
2. Keep `cell.cdl` consistent with your series orders (reference: NAND2 pull-down
   n2–B–x–A–VSS, OAI21 pull-up XN–A–t–B–VDD).
3. Build, look at the picture, run DRC and LVS (commands below).

Reference: 5.28 µm × 2.94 µm = 15.52 µm². The kit has no half adder; its
`sg13g2_xor2_1` + `sg13g2_and2_1` take (3.84 + 2.40) × 3.78 = 23.59 µm² (0.66×).

## Grading (check.spec)

- the kit's DRC clean with the cell between two taps; LVS match against
  `cell.cdl` with the pins bound by name;
- function `S = A ^ B`, `CO = A & B`, static, rail to rail;
- area ≤ 15.5232 µm²;
- post-layout delay A → S with B = 0 (limit in `check.spec`).

## Commands (from the repository root, after `make`)

    L=ha_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds      # all four checks
