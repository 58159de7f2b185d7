# Lab and2_x1: two-input AND, drive x1 (`swarl_and2_x1`)

## The circuit
Y = A · B. CMOS gates invert, so the AND is a NAND2 followed by an inverter: the textbook form
(Weste & Harris, *CMOS VLSI Design*, ch. 1), the same topology as the kit's sg13g2_and2_1; none of
docs/references covers it.

```
 n1 = NAND2(A, B)                          Y = !n1

     VDD        VDD                            VDD
      |          |                              |
A --o| P0  B --o| P1                    n1 --o| P2
      |          |                              |
      +----+-----+---- n1 ----------------------+---- Y
           |                                    |
     A ---| N0      pull-down stack:      n1 ---| N2
           | t      n1 - A - t - B - VSS        |
     B ---| N1                                 VSS
           |
          VSS
```

The inverter also decouples the series stack from the load: the output sees one PMOS or one NMOS,
as an inverter's output does, and the inputs see one gate pair each.

| A | B | n1 | Y |
|---|---|----|---|
| 0 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## Sizing
The row: 7 tracks, 2.94 µm high, VDD rail on top, VSS at the bottom. Every transistor uses the full
Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos), PMOS bulks
on the body pin VPB, NMOS bulks on VNB (the taps tie them to VDD and VSS). A stronger drive is more
columns (fingers), never a wider device. Transistors: 6.

x1 is one finger per device: the output inverter has the drive of `inv_x1`, the NAND stage only
drives that inverter's gates, so a single finger is enough there too. The slower input is B, next
to VSS in the NAND's stack (when it rises last, the stack also discharges t); the graded arc is
B → Y with A = 1.

## Your task
Write `cell.stick` for `swarl_and2_x1` (inputs `A B`, output `Y`, the NAND's output `n1`) so that it
routes, is DRC clean and matches `cell.cdl` (note the pull-down order n1–A–t–B–VSS: LVS compares
series order). Hints: the NAND and the inverter can share a rail diffusion, so the cell needs no
diffusion break; keep `n1` next to the inverter's gate. Reference solution (hide it from yourself):
`p: VDD A n1 B VDD n1 Y` / `n: n1 A t B VSS n1 Y`, 2.88 µm wide: the columns fit in 2.40 µm, but
there none of the four break-free column orders (with or without Metal2 for any net) gives A, B and
Y two Metal2 tracks each (the pin-access rule: two Metal2 tracks per pin), so the engine adds a site. Nearest kit cell: `sg13g2_and2_1`,
2.40 x 3.78 = 9.07 µm²; this cell is 2.88 x 2.94 = 8.47 µm² (0.93x).

## Grading
`flow/grade.py and2_x1 your.gds` (see the top README):
1. the kit's DRC, main and extra rules, with your cell between two Swarl tap cells — zero errors;
2. the kit's LVS against `cell.cdl`, pins bound by name;
3. area ≤ `area_max_um2` in `check.spec` (8.4672 µm², the reference's 2.88 µm x 2.94 µm), and no kit
   cell copied;
4. the delay B → Y with A = 1 after extraction (klayout-pex) at the typical corner, slew 0.1 ns and
   load 0.01 pF, ≤ `delay_max_ns` (1.15 x the reference's slower edge).

## Commands (from the repository root, after `make`)

    L=and2_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/pinaccess.py /tmp/$L/c.geo --min 2
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds
