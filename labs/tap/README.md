# Lab tap: well and substrate tap (`swarl_tap`)

The tap ties the NWell to VDD and the substrate to VSS. The logic cells of
Swarl have no taps of their own (every column of the row is a transistor), so
the placer puts a tap cell at least every LU.a / LU.b = 20 µm along a row
(latch-up rules: no P+ Activ in NWell, or N+ Activ in the substrate, farther
than 20 µm from a tie). The DRC check of every lab assembles the cell between
two taps (`flow/assemble.py strips`).

```
 VDD ===[ N+ Activ in NWell, contacted ]===   NWell tie
 VSS ===[ P+ Activ in substrate, cont. ]===   substrate tie
```

No transistors, no signal pins; 0.96 x 2.94 = 2.82 µm².
The kit has no separate tap cell to compare with.

## Your task

The stick is one keyword (`cell swarl_tap` / `tap`); the engine draws the two
ties. Read the tap's rules in tech/swarl7t.tech (NW.e, NW.f, pSD.*) and
check in the picture which rule sets its width. Then check that a row
`tap | your cell | tap` is DRC clean.

## Grading

- DRC: the kit's DRC is clean on your cell alone and abutted between taps (`DRC clean: strips`).
- Area: at most 2.8224 µm² (`area_max_um2` in `check.spec`, the reference cell's 0.96 µm x 2.94 µm).

## Commands (from the repository root, after `make`)

    L=tap; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
