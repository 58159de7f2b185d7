# Lab buf_x1: buffer, drive x1 (`swarl_buf_x1`)

Y = A: two inverters in series, An = !A, Y = !An. First stage 1 finger,
output stage 1 finger. Textbook circuit (Weste & Harris, logical effort,
ch. 4); none of docs/references covers it.

```
            VDD           VDD
             |             |
  A --------o| P1    +----o| P2
             |       |     |
             +-- An -+     +---- Y
             |       |     |
  A ---------| N1    +-----| N2
             |             |
            VSS           VSS
```

P1, N1: 1 finger each; P2, N2: 1 finger each.

| A | An | Y |
|---|----|---|
| 0 | 1  | 0 |
| 1 | 0  | 1 |

## Sizing

The row: 7 tracks, 2.94 µm high, VDD rail on top, VSS at the bottom. Every
transistor uses the full Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm,
L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos), PMOS bulks on the body pin VPB, NMOS bulks on VNB
(the taps tie them to VDD and VSS).
A stronger drive is more columns (fingers), never a wider device.

x1 is 1 + 1 finger: the smallest buffer; its output drive equals inv_x1, its input load equals inv_x1. Transistors: 4.
The two stages share a rail diffusion where they meet, so no diffusion
break is needed.

## Your task

Write `cell.stick` for `swarl_buf_x1`: place the two stages so that An (a diffusion
of stage 1 and the gate of stage 2) reaches its gates without crossing A or Y
in Metal1. Reference solution: `p: An A VDD An Y` / `n: An A VSS An Y`, 2.40 µm wide: the columns fit in
1.92 µm, but there An walls A and Y off their second Metal2 track (the pin-access rule: two Metal2 tracks per pin), so the engine adds a
site. Nearest kit cell: `sg13g2_buf_1`, 1.92 x 3.78 = 7.26 µm²; this cell is 2.40 x 2.94 = 7.06 µm² (0.97x).

## Grading

- DRC: the kit's DRC is clean on your cell alone and abutted between taps (`DRC clean: strips`).
- LVS: your layout matches `cell.cdl`, with the pins bound by name (`LVS match: swarl_buf_x1`).
- Area: at most 7.056 µm² (`area_max_um2` in `check.spec`, the reference cell's 2.40 µm x 2.94 µm).
- Function: `check.spec` / `cell.v` state the function your schematic must implement.

## Commands (from the repository root, after `make`)

    L=buf_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_buf_x1 --run-dir /tmp/$L/lvs
