# Lab nand2_x1: two-input NAND, drive x1 (`swarl_nand2_x1`)

## The circuit
Y = !(A · B), the textbook static CMOS NAND2 (Weste & Harris, *CMOS VLSI Design*, ch. 1); none
of docs/references covers it. Two PMOS in parallel pull Y up when either input is low; two NMOS in
series pull it down only when both are high.

```
        VDD        VDD
         |          |
   A --o| P0  B --o| P1
         |          |
         +----+-----+---- Y
              |
        A ---| N0        pull-down stack: Y - A - t - B - VSS
              | t        (B next to VSS, as in the kit's sg13g2_nand2_1)
        B ---| N1
              |
             VSS
```

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Sizing
The row: 7 tracks, 2.94 µm high, VDD rail on top, VSS at the bottom. Every transistor uses the full
Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos), PMOS bulks
on the body pin VPB, NMOS bulks on VNB (the taps tie them to VDD and VSS). A stronger drive is more
columns (fingers), never a wider device. Transistors: 4.

x1 is one finger per device. The two NMOS in series conduct about half the current of one, which
the higher electron mobility partly makes up for: the fall is only a little slower than the rise.
The slower input is B, the one next to VSS: when B rises last, the stack must also discharge the
node t between the two NMOS (when A rises last, t is already at VSS). The graded arc is therefore
B → Y with A = 1.

## Your task
Write `cell.stick` for `swarl_nand2_x1` (inputs `A B`, output `Y`) so that it routes, is DRC clean
and matches `cell.cdl` (note the pull-down order Y–A–t–B–VSS: LVS compares series order). The P
pair shares one diffusion (Y between two VDD), the N pair is one series strip; put the two gates in
the same columns in both rows. Reference solution (hide it from yourself): `p: VDD A Y B VDD` /
`n: Y A t B VSS`, 1.92 µm wide (4 sites, the width its columns need), every pin on two or more
Metal2 tracks. Nearest kit cell: `sg13g2_nand2_1`, 1.92 x 3.78 = 7.26 µm²; this cell is
1.92 x 2.94 = 5.64 µm² (0.78x).

## Grading
`flow/grade.py nand2_x1 your.gds` (see the top README):
1. the kit's DRC, main and extra rules, with your cell between two Swarl tap cells — zero errors;
2. the kit's LVS against `cell.cdl`, pins bound by name;
3. area ≤ `area_max_um2` in `check.spec` (5.6448 µm², the reference's 1.92 µm x 2.94 µm), and no kit
   cell copied;
4. the delay B → Y with A = 1 after extraction (klayout-pex) at the typical corner, slew 0.1 ns and
   load 0.01 pF, ≤ `delay_max_ns` (1.15 x the reference's slower edge).

## Commands (from the repository root, after `make`)

    L=nand2_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/pinaccess.py /tmp/$L/c.geo --min 2
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds
