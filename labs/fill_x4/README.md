# Lab fill_x4: filler, 4 columns (`swarl_fill_x4`)

A filler closes the gaps a placer leaves in a row: it carries the VDD and VSS
rails and the NWell across, so the rails and the well stay continuous, and
holds nothing else. Its width is 4 x 0.48 µm (the row's column pitch), so
fillers of 1, 2, 4 and 8 columns fill any gap on the grid.

```
 VDD =========================  (Metal1 rail, NWell below)

 VSS =========================  (Metal1 rail)
```

No transistors, no signal pins; 1.92 x 2.94 = 5.64 µm².
Nearest kit cell: `sg13g2_fill_4`, 1.92 x 3.78 = 7.26 µm²; this cell is 1.92 x 2.94 = 5.64 µm² (0.78x).

## Your task

The stick is two lines (`cell swarl_fill_x4` / `fill 4`). Check that the filler
abuts cleanly on both sides: the strip test places it between taps and runs
the kit's DRC.

## Grading

- DRC: the kit's DRC is clean on your cell alone and abutted between taps (`DRC clean: strips`).
- Area: at most 5.6448 µm² (`area_max_um2` in `check.spec`, the reference cell's 1.92 µm x 2.94 µm).

## Commands (from the repository root, after `make`)

    L=fill_x4; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
