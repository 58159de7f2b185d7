# Lab maj_x1 — majority gate (full-adder carry)

Build the static CMOS majority cell `swarl_maj_x1`: **CO = A·B + B·CI + CI·A**,
the carry-out of a full adder.

## Circuit

Kumar & Ravinder, "Two Transistor XOR Gate Based Single Bit-Full Adder Design for Embedded Applications", section 3 (Proposed Design), writes the carry as
Cout = A·B + Cin·(A ⊕ B) and builds it from a 2-transistor XOR and a
transmission-gate multiplexer; its XOR does not swing rail to rail, which is why
this lab uses the static form instead. The static form is the textbook
*mirror* carry gate (Weste & Harris, *CMOS VLSI Design*, the mirror adder's
carry stage): pull-up and pull-down have the same shape, because the majority
function is self-dual, MAJ(!A,!B,!CI) = !MAJ(A,B,CI).

```
        VDD                 VDD                 VDD
      A-|  B-|             A-|                A-|
        +-xp-+               yp                 |
          |                B-|                  |
        CI-|                 |                  +--- CO
           +------ CON ------+-----------> inv -+
        CI-|                 |
          |                B-|
        +-xn-+               yn
      A-|  B-|             A-|
        VSS                 VSS

  CON = !( (A+B)·CI + A·B )      10 transistors (mirror carry stage)
  CO  = !CON                      2 transistors (output inverter)      12T in all
```

The inverting stage alone (10T, output CON) is the ripple-carry trick of the
mirror adder; as a library cell the non-inverting output is what users expect,
so the cell restores it with an inverter (which also decouples the series stacks
from the load).

## Truth table

| A | B | CI | CO |
|---|---|----|----|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Sizing

Every transistor has the full Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm,
L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos). The stage has at most two devices in
series in either network, so a single finger per device is enough for an x1
cell; the inverter gives the output the drive of `inv_x1`. Fewer columns keep
the cell small.

## Your task

1. Write `cell.stick` for `swarl_maj_x1` (inputs `A B CI`, output `CO`, internal
   net of the inverted carry `CON`). Ordering the columns is the whole job: the
   cell routes in one Metal1 layer plus GatPoly in the gap, so nets cannot cross.
   Hints: the five-device network is one diffusion strip if you walk it as an
   Euler path; put the inverter in a second strip; keep `CON` near the inverter.
2. Write `cell.cdl` by hand from the circuit above, with series stacks in the
   order your stick uses (LVS compares series order).
3. Build, look at the picture, run DRC and LVS (commands below).

## Grading (check.spec)

- DRC clean (the kit's deck) in a strip between taps, LVS match with pins bound;
- function `CO = (A & B) | (B & CI) | (CI & A)`, static, rail-to-rail swing;
- area at most 12.70 µm² (reference: 4.32 µm × 2.94 µm, 12 transistors). The
  kit has no majority cell; its nearest combination, o21ai_1 + 2 × nand2_1, is
  23.6 µm²;
- post-layout delay A → CO with B = 1, CI = 0.

## Commands (from the repository root)

    L=maj_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    iverilog -o /dev/null labs/$L/cell.v

A stick that does not route names the failed nets; add `--debug` to get the
best partial routing and look at its picture.
