# Lab xnor2_x1: static XNOR2 (`swarl_xnor2_x1`)

Y = !(A ⊕ B) as a static CMOS gate of 10 transistors. It is the **dual** of
`labs/xor2_x1` (NOR2 + AOI21): swap NMOS and PMOS networks and you get
NAND2 + OAI21. "A SURVEY ON DIFFERENT ARCHITECTURE FOR XOR GATE", section II, surveys the XOR/XNOR family (3T, 4T, 6T, 8T
pass-transistor rivals); this is the static form they are compared with.

## Circuit

```
  n2 = NAND2(A, B)                 Y = OAI21(A, B, n2) = !((A + B) · n2)

  VDD ─[A]─┬─ n2                    VDD ─[n2]───────────┬─ Y
  VDD ─[B]─┘                        VDD ─[A]─ t ─[B]────┘        (PMOS)
  n2 ─[B]─ x ─[A]─ VSS              Y ─[n2]─ u ─┬─[A]─ VSS
                                                └─[B]─ VSS      (NMOS)
```

Why it works without input inverters: when A = B = 1, n2 = 0 turns the n2 PMOS on
and Y = 1; when A = B = 0 the A–B PMOS stack pulls Y up; when A ≠ B, n2 = 1 and
one of A, B is 1, so the NMOS path Y–n2–u–(A or B)–VSS pulls Y down. Why 10
transistors rather than the textbook 12 (AOI22 plus two inverters): n2 is both the
"A·B" term and, through the OAI, its complement.

| A | B | n2 | Y |
|---|---|----|---|
| 0 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## Sizing

Every transistor has the full Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm,
L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos, bulks on the body pins VPB / VNB, which the taps tie to VDD / VSS). The row has no room
for wider devices; a stronger drive would be more columns. One finger per device
is an x1 cell: the worst paths are the two-high stacks (PMOS A–B in the OAI21,
NMOS B–A in the NAND2), which the graded delay limit allows for.

## Your task

1. Write `cell.stick` for `swarl_xnor2_x1` (inputs A B, output Y, internal nets
   n2, t, u, x). The column order decides whether the cell routes in one Metal1
   layer; start from the xor2_x1 stick and think about what the dual changes.
2. Keep `cell.cdl` consistent with your series orders (LVS compares them): the
   reference has the NAND2 pull-down n2–B–x–A–VSS and the OAI21 pull-up
   VDD–A–t–B–Y.
3. Build, look at the picture, run DRC and LVS (commands below).

Reference: 3.84 µm × 2.94 µm = 11.29 µm² (kit `sg13g2_xnor2_1`: 3.84 × 3.78 =
14.52 µm², so 0.78×).

## Grading (check.spec)

- the kit's DRC clean with the cell between two taps; LVS match against
  `cell.cdl` with the pins bound by name;
- function `Y = !(A ^ B)`, static, rail to rail;
- area ≤ 11.2896 µm²;
- post-layout delay A → Y with B = 0 (limit in `check.spec`).

## Commands (from the repository root, after `make`)

    L=xnor2_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds      # all four checks
