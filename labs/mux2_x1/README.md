# Lab mux2_x1: two-input multiplexer, drive x1 (`swarl_mux2_x1`)

## The circuit
Y = S ? A1 : A0 (Y = A0 when S = 0, A1 when S = 1). The pin names are the kit's (`sg13g2_mux2_1`:
A0, A1, S), the output is Y as in every Swarl cell.

Kumar & Ravinder, "Two Transistor XOR Gate Based Single Bit-Full Adder Design for Embedded Applications", section 3 (Proposed Design), builds its full adder's carry from a
transmission-gate 2:1 multiplexer: two gates, cheap, but the output is the selected input's own
node passed through a switch: it is not restored, the input has to drive the load through the
switch, and a chain of such stages slows down quadratically. The library keeps pass-gate outputs
out of its cells for now, so this lab builds the static CMOS form (Weste & Harris, *CMOS VLSI
Design*, the multiplexer as an inverting AOI22 plus an inverter), whose output swings rail to rail
from its own inverter whatever drives the inputs:

```
 Sb = !S                      (inverter)
 m  = !(A0·Sb + A1·S)         (AOI22: the inverting multiplexer)
 Y  = !m                      (inverter)

 AOI22 pull-up (the dual):              AOI22 pull-down:
   VDD ─┬─[A1]─┐                          m ─[A0]─ c ─[Sb]─ VSS
        └─[S ]─┴─ x ─┬─[A0]─┐             m ─[A1]─ d ─[S ]─ VSS
                     └─[Sb]─┴─ m
```
12 transistors. Why this form:

- the inverting stage alone (the AOI22 with its select inverter, 10 transistors) gives !Y; a library
  mux must be non-inverting, and the output inverter also keeps the load off the series stacks;
- the kit's mux2_1 builds the same function with the same 12 devices, but its inverting stage is two
  separate stacks per network (VDD–S–A0–m and VDD–Sb–A1–m over m–A0–Sb–VSS and m–A1–S–VSS), so
  the S and Sb gates swap between the P and N rows: two split-gate columns where S and Sb cross.
  On our row, with one Metal1 layer, none of its column orders with at most one break routes
  (all tried), nor did any of the orders with two breaks that were screened;
- the AOI22 with the exact dual pull-up (series of parallel pairs) has the same gate on the P and
  N side of every column, so the GatPoly runs straight through and only the diffusion nets have
  to be wired;
- a NAND2–NAND2 form (Y = NAND(NAND(A0, Sb), NAND(A1, S)), plus the select inverter) takes 14
  transistors.

| S | A1 | A0 | Y |
|---|----|----|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Sizing
The row: 7 tracks, 2.94 µm high, VDD rail on top, VSS at the bottom. Every transistor uses the full
Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos), PMOS bulks
on the body pin VPB, NMOS bulks on VNB (the taps tie them to VDD and VSS). A stronger drive is more
columns (fingers), never a wider device. Transistors: 12, one finger each; the output inverter
gives Y the drive of `inv_x1`.

The slowest path is the select's when it has to go through its inverter: with A0 = 1, A1 = 0, a
change of S reaches m only once Sb has switched (S → Sb → m → Y, three stages). With A0 = 0,
A1 = 1 the S devices themselves switch m (two stages). The graded arc is therefore S → Y with
A0 = 1, A1 = 0 (rise 0.184 ns, fall 0.198 ns at typ, 0.1 ns slew, 10 fF; the kit's mux2_1 on its
own schematic 0.173 / 0.199 ns). In the pull-up, the pair (A0 || Sb) sits next to m and
(A1 || S) next to VDD; the other way round the S arc measured 6 to 7 % slower.

## Your task
Write `cell.stick` for `swarl_mux2_x1` (inputs `A0 A1 S`, output `Y`, internal nets `Sb`, `m`,
`x`, `c`, `d`) so that it routes, is DRC clean, matches `cell.cdl` (LVS compares series order:
m–A0–c–Sb–VSS, m–A1–d–S–VSS, and the pull-up VDD–(A1 || S)–x–(A0 || Sb)–m) and gives every pin Via1
landings on two Metal2 tracks (`flow/pinaccess.py --min 2`). Hints: the AOI22's pull-up is one
strip with x at both ends and in the middle (an Euler path of the series-of-parallel network); put
the two inverters in islands of their own; keep both S gates next to each other and m next to the
output inverter. Reference solution (hide it from yourself):
`p: VDD S Sb | VDD S x Sb m A0 x A1 VDD = VDD m Y` /
`n: Sb S VSS | d S VSS Sb c A0 m A1 d | VSS m Y`, 4.80 µm wide (10 sites). Nearest kit cell:
`sg13g2_mux2_1`, 4.80 x 3.78 = 18.14 µm²; this cell is 4.80 x 2.94 = 14.11 µm² (0.78x).

## Grading
`flow/grade.py mux2_x1 your.gds` (see the top README):
1. the kit's DRC, main and extra rules, with your cell between two Swarl tap cells — zero errors;
2. the kit's LVS against `cell.cdl`, pins bound by name;
3. area ≤ `area_max_um2` in `check.spec` (14.112 µm², the reference's 4.80 µm x 2.94 µm), and no kit
   cell copied;
4. the delay S → Y with A0 = 1, A1 = 0 after extraction (klayout-pex) at the typical corner, slew
   0.1 ns and load 0.01 pF, ≤ `delay_max_ns` (1.15 x the reference's slower edge).

## Commands (from the repository root, after `make`)

    L=mux2_x1; mkdir -p /tmp/$L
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
