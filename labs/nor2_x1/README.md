# Lab nor2_x1: two-input NOR, drive x1 (`swarl_nor2_x1`)

## The circuit
Y = !(A + B), the textbook static CMOS NOR2 (Weste & Harris, *CMOS VLSI Design*, ch. 1); none of
docs/references covers it. It is the dual of the NAND2: two PMOS in series pull Y up only when
both inputs are low; two NMOS in parallel pull it down when either is high.

```
             VDD
              |
        A --o| P0        pull-up stack: VDD - A - t - B - Y
              | t        (A next to VDD, as in the kit's sg13g2_nor2_1)
        B --o| P1
              |
         +----+-----+---- Y
         |          |
   A ---| N0  B ---| N1
         |          |
        VSS        VSS
```

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

## Sizing
The row: 7 tracks, 2.94 µm high, VDD rail on top, VSS at the bottom. Every transistor uses the full
Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos), PMOS bulks
on the body pin VPB, NMOS bulks on VNB (the taps tie them to VDD and VSS). A stronger drive is more
columns (fingers), never a wider device. Transistors: 4.

x1 is one finger per device. The series stack is on the slow side here: two PMOS in series, each
already weaker than an NMOS of the row, so the rise is clearly the slower edge (about 1.7x the
fall). The slower input is A, the one next to VDD: when A falls last, the stack must also charge
the node t between the PMOS. The graded arc is therefore A → Y with B = 0. The kit's nor2_1 has
1.12 µm PMOS; ours, limited to the row's 0.82 µm, rise about 1.2x slower into the graded 10 fF.

## Your task
Write `cell.stick` for `swarl_nor2_x1` (inputs `A B`, output `Y`) so that it routes, is DRC clean and
matches `cell.cdl` (note the pull-up order VDD–A–t–B–Y: LVS compares series order). Reference
solution (hide it from yourself): `p: Y B t A VDD` / `n: VSS B Y A VSS`, 1.92 µm wide (4 sites, the
width its columns need), every pin on two or more Metal2 tracks. Nearest kit cell:
`sg13g2_nor2_1`, 1.92 x 3.78 = 7.26 µm²; this cell is 1.92 x 2.94 = 5.64 µm² (0.78x).

## Grading
`flow/grade.py nor2_x1 your.gds` (see the top README):
1. the kit's DRC, main and extra rules, with your cell between two Swarl tap cells — zero errors;
2. the kit's LVS against `cell.cdl`, pins bound by name;
3. area ≤ `area_max_um2` in `check.spec` (5.6448 µm², the reference's 1.92 µm x 2.94 µm), and no kit
   cell copied;
4. the delay A → Y with B = 0 after extraction (klayout-pex) at the typical corner, slew 0.1 ns and
   load 0.01 pF, ≤ `delay_max_ns` (1.15 x the reference's slower edge).

## Commands (from the repository root, after `make`)

    L=nor2_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/pinaccess.py /tmp/$L/c.geo --min 2
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds
