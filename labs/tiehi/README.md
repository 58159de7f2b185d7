# Lab tiehi: tie-high cell (`swarl_tiehi`)

Y = 1. A tie cell gives synthesis a constant 1 without wiring a gate
input straight to a rail: a gate oxide tied directly to VDD would be
exposed to ESD events on the rail, and some flows forbid it. The output is
driven through a transistor instead. Textbook circuit; none of
docs/references covers it.

```
               VDD
                |
   n ----------o| MP0
                |
                +---- Y  (= 1)

        +-------+ n
        |       |
        +-------| MN0   (gate = drain = n: a diode)
                |
               VSS
```

MN0 is diode-connected (gate and drain on n, source on VSS): it holds n at or near VSS (at most about one threshold above it). MP0, gate n, is on and holds Y at VDD.

| Y |
|---|
| 1 |

## Sizing

The row: 7 tracks, 2.94 µm high, VDD rail on top, VSS at the bottom. Every
transistor uses the full Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm,
L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos), PMOS bulks on the body pin VPB, NMOS bulks on VNB
(the taps tie them to VDD and VSS).
A stronger drive is more columns (fingers), never a wider device.

One column: one PMOS and one NMOS, 2 transistors; speed does not matter,
so nothing is larger than one finger.

## Your task

Write `cell.stick` for `swarl_tiehi`. The output Y must be a diffusion of the
driving transistor, not a wire to the rail (LVS would then merge Y with
VDD and fail). Reference solution: `p: VDD n Y` / `n: VSS n n`,
1.44 µm wide. Nearest kit cell: `sg13g2_tiehi`, 1.92 x 3.78 = 7.26 µm²; this cell is 1.44 x 2.94 = 4.23 µm² (0.58x).

## Grading

- DRC: the kit's DRC is clean on your cell alone and abutted between taps (`DRC clean: strips`).
- LVS: your layout matches `cell.cdl`, with the pins bound by name (`LVS match: swarl_tiehi`).
- Area: at most 4.2336 µm² (`area_max_um2` in `check.spec`, the reference cell's 1.44 µm x 2.94 µm).
- Function: `check.spec` / `cell.v` state the function your schematic must implement.

## Commands (from the repository root, after `make`)

    L=tiehi; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_tiehi --run-dir /tmp/$L/lvs
