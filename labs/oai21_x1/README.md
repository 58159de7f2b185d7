# Lab oai21_x1: OR-AND-invert, drive x1 (`swarl_oai21_x1`)

## The circuit
Y = !((A1 + A2) · B1), the textbook static CMOS OAI21 compound gate (Weste & Harris, *CMOS VLSI
Design*, ch. 1, compound gates); none of docs/references covers it. The pin names are the kit's
(`sg13g2_o21ai_1`: A1, A2, B1), the output is Y as in every Swarl cell. It is the dual of the AOI21
(`labs/aoi21_x1`): the pull-down is A1 and A2 in parallel, then B1 in series; the pull-up is A1
and A2 in series, B1 beside them:

```
   VDD ──┬──[A1]── p ──[A2]── Y          Y ──[B1]── n ──┬──[A1]── VSS
         └──[B1]─────────────  Y                        └──[A2]── VSS

   pull-up: A1·A2 stack beside B1        pull-down: B1 then (A1 || A2)
```
One stage, 6 transistors (an OR2 + NAND2 would take 10 and two stages).

| A1 | A2 | B1 | Y |
|----|----|----|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Sizing
The row: 7 tracks, 2.94 µm high, VDD rail on top, VSS at the bottom. Every transistor uses the full
Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos), PMOS bulks
on the body pin VPB, NMOS bulks on VNB (the taps tie them to VDD and VSS). A stronger drive is more
columns (fingers), never a wider device. Transistors: 6, one finger each.

The slow network is the pull-up: two PMOS in series (A1, A2) raise Y when both are low. A1 is next
to VDD (VDD–A1–p–A2–Y, as in the kit's schematic): when A1 falls last the stack must also charge
the node p, so A1 → Y with A2 = 0, B1 = 1 is the slowest arc (rise 0.164 ns, fall 0.121 ns at typ,
0.1 ns slew, 10 fF) and the graded one. The kit's o21ai_1 has wider (1.12 µm) but longer
(L = 0.15 µm) PMOS; on this arc it is within 2 % of this cell.

## Your task
Write `cell.stick` for `swarl_oai21_x1` (inputs `A1 A2 B1`, output `Y`) so that it routes, is DRC
clean, matches `cell.cdl` (LVS compares series order: VDD–A1–p–A2–Y) and gives every pin Via1
landings on two Metal2 tracks (`flow/pinaccess.py --min 2`). Walk each network as an Euler path
with the same gate order in both rows; B1 has to be at one end. Reference solution (hide it from
yourself): `p: VDD A1 p A2 Y B1 VDD` / `n: n A1 VSS A2 n B1 Y`, 2.88 µm wide (6 sites). The columns
fit in 2.40 µm, but there, in every order, a pin reaches only one Metal2 track; the engine then
builds the cell one site wider. Nearest kit cell: `sg13g2_o21ai_1`, 2.40 x 3.78 = 9.07 µm²; this
cell is 2.88 x 2.94 = 8.47 µm² (0.93x).

## Grading
`flow/grade.py oai21_x1 your.gds` (see the top README):
1. the kit's DRC, main and extra rules, with your cell between two Swarl tap cells — zero errors;
2. the kit's LVS against `cell.cdl`, pins bound by name;
3. area ≤ `area_max_um2` in `check.spec` (8.4672 µm², the reference's 2.88 µm x 2.94 µm), and no kit
   cell copied;
4. the delay A1 → Y with A2 = 0, B1 = 1 after extraction (klayout-pex) at the typical corner, slew
   0.1 ns and load 0.01 pF, ≤ `delay_max_ns` (1.15 x the reference's slower edge).

## Commands (from the repository root, after `make`)

    L=oai21_x1; mkdir -p /tmp/$L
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
