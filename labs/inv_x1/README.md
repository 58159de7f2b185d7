# Lab inv_x1: inverter, drive x1 (`swarl_inv_x1`)

Y = !A, the textbook static CMOS inverter: one PMOS and one NMOS. No reference paper is
needed (any VLSI textbook, e.g. Weste & Harris, ch. 1); none of
docs/references covers it.

```
        VDD
         |
   A ---o| P  (x1)
         |
         +---- Y
         |
   A ----| N  (x1)
         |
        VSS
```

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Sizing

The row: 7 tracks, 2.94 µm high, VDD rail on top, VSS at the bottom. Every
transistor uses the full Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm,
L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos), PMOS bulks on the body pin VPB, NMOS bulks on VNB
(the taps tie them to VDD and VSS).
A stronger drive is more columns (fingers), never a wider device.

x1 is the smallest inverter of the row: one column, one P and one N device. Wp/Wn = 0.82/0.64 is the row's fixed ratio; the PMOS is still weaker
than the NMOS (lower hole mobility), so the rise is the slower edge.
Transistors: 2.

## Your task

Write `cell.stick` (P row, N row, gate nets) for `swarl_inv_x1` so that it routes,
is DRC clean and matches `cell.cdl`. Reference solution (hide it from yourself):
`p: VDD A Y` / `n: VSS A Y`, 1.92 µm wide: the columns fit in 1.44 µm, but there A and Y cannot
both reach two Metal2 tracks (the pin-access rule; Y's Metal1 from the N to the P diffusion walls A off the
second track), so the engine adds a site. Nearest kit cell: `sg13g2_inv_1`, 1.44 x 3.78 = 5.44 µm²;
this cell is 1.92 x 2.94 = 5.64 µm² (1.04x).

## Grading

- DRC: the kit's DRC is clean on your cell alone and abutted between taps (`DRC clean: strips`).
- LVS: your layout matches `cell.cdl`, with the pins bound by name (`LVS match: swarl_inv_x1`).
- Area: at most 5.6448 µm² (`area_max_um2` in `check.spec`, the reference cell's 1.92 µm x 2.94 µm).
- Function: `check.spec` / `cell.v` state the function your schematic must implement.

## Commands (from the repository root, after `make`)

    L=inv_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_inv_x1 --run-dir /tmp/$L/lvs
