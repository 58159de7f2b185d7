# Lab aoi21_x1: AND-OR-invert, drive x1 (`swarl_aoi21_x1`)

## The circuit
Y = !((A1 · A2) + B1), the textbook static CMOS AOI21 compound gate (Weste & Harris, *CMOS VLSI
Design*, ch. 1, compound gates); none of docs/references covers it. The pin names are the kit's
(`sg13g2_a21oi_1`: A1, A2, B1), the output is Y as in every Swarl cell. The pull-down is the
function itself (A1 and A2 in series, B1 beside them); the pull-up is its dual (A1 and A2 in
parallel, then B1 in series):

```
   VDD ──┬──[A1]──┐                      Y ──┬──[A1]── n ──[A2]── VSS
         └──[A2]──┴── x ──[B1]── Y           └──[B1]──────────── VSS

   pull-up: (A1 || A2) then B1            pull-down: A1·A2 stack beside B1
```
One stage, 6 transistors; it is the cheapest way to compute an AND-OR, which is why synthesis uses
it so often (an AND2 + NOR2 would take 10 transistors and two stages).

| A1 | A2 | B1 | Y |
|----|----|----|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

## Sizing
The row: 7 tracks, 2.94 µm high, VDD rail on top, VSS at the bottom. Every transistor uses the full
Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos), PMOS bulks
on the body pin VPB, NMOS bulks on VNB (the taps tie them to VDD and VSS). A stronger drive is more
columns (fingers), never a wider device. Transistors: 6, one finger each.

Every input has a two-device stack on one side: A1 and A2 pull Y down through two NMOS, and when
one of them falls Y is pulled up through two PMOS (the one that fell, then B1). The PMOS stack is the
slow one (holes are slower, and the kit's a21oi_1 has 1.12 µm PMOS against our 0.82 µm). Of A1 and
A2, A2 is next to the rail in the pull-down (Y–A1–n–A2–VSS, as in the kit's schematic): when A2
switches last the stack must also move the node n, so A2 → Y with A1 = 1, B1 = 0 is the slowest arc
(rise 0.163 ns, fall 0.119 ns at typ, 0.1 ns slew, 10 fF) and the graded one.

## Your task
Write `cell.stick` for `swarl_aoi21_x1` (inputs `A1 A2 B1`, output `Y`) so that it routes, is DRC
clean, matches `cell.cdl` (LVS compares series order: Y–A1–n–A2–VSS) and gives every pin Via1
landings on two Metal2 tracks (`flow/pinaccess.py --min 2`). With the same gate order in both
rows, each network is one diffusion strip if you walk it as an Euler path; B1 has to be at one end
(the P network has no Euler path with B1 in the middle). Reference solution (hide it from yourself):
`p: Y B1 x A1 VDD A2 x` / `n: VSS B1 Y A1 n A2 VSS`, 2.88 µm wide (6 sites). The columns fit in
2.40 µm, but there, in every order, one input reaches only one Metal2 track; the engine then builds
the cell one site wider. Nearest kit cell: `sg13g2_a21oi_1`, 2.40 x 3.78 = 9.07 µm²; this cell is
2.88 x 2.94 = 8.47 µm² (0.93x).

## Grading
`flow/grade.py aoi21_x1 your.gds` (see the top README):
1. the kit's DRC, main and extra rules, with your cell between two Swarl tap cells — zero errors;
2. the kit's LVS against `cell.cdl`, pins bound by name;
3. area ≤ `area_max_um2` in `check.spec` (8.4672 µm², the reference's 2.88 µm x 2.94 µm), and no kit
   cell copied;
4. the delay A2 → Y with A1 = 1, B1 = 0 after extraction (klayout-pex) at the typical corner, slew
   0.1 ns and load 0.01 pF, ≤ `delay_max_ns` (1.15 x the reference's slower edge).

## Commands (from the repository root, after `make`)

    L=aoi21_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/pinaccess.py /tmp/$L/c.geo --min 2
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds

A stick that does not route names the failed nets; add `--debug` to get the best partial routing
and look at its picture.
