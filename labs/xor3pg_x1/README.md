# Lab xor3pg_x1 — three-input XOR, 8-transistor pass-gate form

Cell `swarl_xor3pg_x1`, inputs `A B C`, output `Y = A ^ B ^ C`, 8 transistors.
Kind: **pass-gate**; the output high level is only `VDD - Vtn` for some inputs
(see *Swing*).

## The circuit

Kommu and Daisy Rani, "The Design of Low-Power High-Speed Two-Level Three input XOR gate", section III,
builds the three-input XOR from two two-input XNORs, `Y = (A xnor B) xnor C`
(its eq. 3), each one the 4-transistor "method 1" XNOR of its Table II:
a series PMOS pair from VDD that gives a strong high when both inputs are low,
and two NMOS pass devices, each gated by one input and passing the other.
The schematic figures (Fig. 2.3, 2.4) are missing from the paper's text; the
circuit below is the textbook form that matches Table II and the paper's
8-transistor count. C is the propagate input of level 2, as in the paper.

```
            VDD                         VDD
             |                           |
        A -o[P]                     x1 -o[P]
             | p1                        | p2
        B -o[P]                      C -o[P]
             |                           |
  A ---[N:B]-+- x1           x1 ---[N:C]-+- Y
  B ---[N:A]-+               C  ---[N:x1]+

  x1 = A xnor B                 Y = x1 xnor C = A ^ B ^ C
```

`x1` is the first-level node: contacted drains in both rows and Metal1 to the
level-2 gates and pass device.

## Truth table and levels

| A | B | C | x1 | Y | Y driven by |
|---|---|---|----|---|---|
| 0 | 0 | 0 | 1 (VDD)       | 0 | NMOS gate x1 passes C = 0 |
| 0 | 0 | 1 | 1 (VDD)       | 1 (VDD - Vtn) | NMOS pass devices |
| 0 | 1 | 0 | 0             | 1 (VDD) | PMOS pair |
| 0 | 1 | 1 | 0             | 0 | NMOS gate C passes x1 = 0 |
| 1 | 0 | 0 | 0             | 1 (VDD) | PMOS pair |
| 1 | 0 | 1 | 0             | 0 | NMOS gate C passes x1 = 0 |
| 1 | 1 | 0 | 1 (VDD - Vtn) | 0 | NMOS gate x1 passes C = 0 |
| 1 | 1 | 1 | 1 (VDD - Vtn) | 1 (VDD - Vtn) | NMOS pass devices |

## Swing

Lows are full (NMOS pass a 0 well). A high reached through an NMOS stops at
`VDD - Vtn` (with body effect): `x1` for A = B = 1 and `Y` whenever x1 = C = 1.
The PMOS series pair restores a full VDD only for "both inputs low". A weak
x1 high also leaves the PMOS gated by x1 slightly on (static current while
Y = 0), and in a slow corner the weak highs shrink further: that is the price
of 8 transistors. The lab promises `swing: 55 %` (`check.spec`): every high
at least 55 % of VDD and every low at most 45 %, measured at the slow corner
(see `reports/swing.md`).

## What the cell promises (and why the library does not offer it)

- Logic: `Y = A ^ B ^ C` on every input vector, after extraction, at typ and slow.
- Levels: lows within 10 % of VSS; highs at least 55 % of VDD at the end of a 2 ns vector at the
  slow corner (the `swing` promise above). Left alone, a weak high keeps creeping up by leakage for
  microseconds; `reports/swing.md` gives both the 2 ns level and where it settles (DC).
- Not promised: a fall delay that a table can hold. The weak high's level, and with it the next
  falling edge's delay, depend on how long the output was high. In a parity chain OpenSTA reads the
  tables well above ngspice (`reports/chains.md`), and the energy the inputs deliver into Y is in no
  table. The Liberty marks the cell `dont_use` with that reason (`check.spec` `dont_use:`): it keeps
  its tables and views, and synthesis and the blocks leave it out.

## Sizing

Every transistor uses the full Activ of the 7-track row: Wn = 0.64 µm,
Wp = 0.82 µm, L = 0.13 µm. There is no output buffer: Y is driven through
one pass device from x1 or C, so its strength depends on the previous stage.

## Your task

Write `cell.stick` for `swarl_xor3pg_x1` matching `cell.cdl` (series order of
the PMOS pairs: `VDD - A - p1 - B - x1` and `VDD - x1 - p2 - C - Y`). The two
NMOS of an XNOR cross each other (the diffusion of one is the gate of the
other): try breaking the N row between them so that one pair nests inside
the other, and note that the inputs may sit on diffusion. The reference is
3.84 µm wide (11.29 µm²; the kit has no XOR3, and two `sg13g2_xor2_1` take
29.03 µm², so 0.39x).

## Grading (`check.spec`)

- DRC clean (kit deck) alone and between taps; LVS match with pins bound;
- area at most 11.2896 µm²;
- function `Y = A ^ B ^ C`, kind passgate, swing `55 %` (slow corner);
- post-layout delay of C -> Y with A = 0, B = 0.

## Commands (from the repository root)

    L=xor3pg_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/sv.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
