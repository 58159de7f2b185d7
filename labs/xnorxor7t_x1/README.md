# Lab xnorxor7t_x1: XNOR/XOR pair with 7 transistors (`swarl_xnorxor7t_x1`)

Outputs **XN = !(A ⊕ B)** and **X = A ⊕ B** from a pass-gate circuit: the
7-transistor rival of the 16-transistor static pair (`labs/xnorxor_x1`).
Expect a smaller cell whose XN output does **not** swing rail to rail.

## Circuit

Sharma & Mehra, "Area & Power Efficient Design of XNOR-XOR Logic Using 65nm Technology", section III (XNOR-XOR schematic), proposes a 7-transistor XNOR-XOR: a CMOS
inverter driving pass gates that give XNOR, and an output inverter that gives
XOR. The paper's figures (its Fig. 5 schematic) are missing from the text, so
this lab uses this 7-transistor form of that idea (the classic "inverter
powered by A and !A" plus one pass transistor):

```
  input inverter:   VDD --[MP0, gate A]-- An --[MN0, gate A]-- VSS

  pass network:     An --[MP1, PMOS, gate B]--+
                    A  --[MN2, NMOS, gate B]--+--- XN ---[MP2/MN3 inverter]--- X
                    B  --[MN1, NMOS, gate A]--+
```

- B = 0: MP1 is on and passes An = !A to XN (MN2 off). For A = 1, An = 0 passes
  through a PMOS only as |Vtp|: MN1 (gate A, on) drives XN with B = 0 instead.
- B = 1: MN2 is on and passes A to XN (MP1 off). For A = 1 the NMOS gives only
  VDD − Vtn; MN1 passes B = 1, again through an NMOS, so XN stays weak high.
- X = !XN: the output inverter restores the level for X.

| A | B | XN | X | XN comes from |
|---|---|----|---|---|
| 0 | 0 | 1 | 0 | MP1 passes An = 1 (strong) |
| 0 | 1 | 0 | 1 | MN2 passes A = 0 (strong) |
| 1 | 0 | 0 | 1 | MN1 passes B = 0 (strong) |
| 1 | 1 | 1 (weak) | 0 | MN2 passes A, MN1 passes B: VDD − Vtn |

Measured on the extracted reference (`make`, flow/char.py): XN high for A = B = 1
is 0.77 V at typ (1.2 V) and 0.66 V at the slow corner (1.08 V, 125 °C); X swings
rail to rail. The output inverter sees a weak high and draws some static current
in that state: the price of the saved transistors.

## What the cell promises (and why the library does not offer it)

- Logic: `X = A ^ B`, `XN = !(A ^ B)` on every input vector, after extraction, at typ and slow.
- Levels: X rail to rail; XN's high at least 55 % of VDD at the end of a 2 ns vector at the slow
  corner (`check.spec` `swing`), and where it settles (DC) in `reports/swing.md`.
- Not promised: static power while XN holds its weak high (it draws current its leakage tables do not
  state), nor a chain timed from its tables (`reports/chains.md`). The Liberty marks the cell
  `dont_use` with that reason (`check.spec` `dont_use:`): it keeps its tables and views, and synthesis
  and the blocks leave it out.

## Sizing

Every transistor uses the full Activ of the row: Wn = 0.64 µm, Wp = 0.82 µm,
L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos, bulks on the body pins VPB / VNB, which the taps tie to VDD / VSS). The circuit has 3
PMOS and 4 NMOS, but every column holds one PMOS and one NMOS, so one PMOS gets a
second finger: the reference doubles MP1 (MP1A, MP1B, in parallel), which makes
the strong An → XN path (A = 0, B = 0) as fast as the NMOS ones. 8 devices.

## Your task

1. Write `cell.stick` for `swarl_xnorxor7t_x1` (inputs A B, outputs X XN, internal
   net An). Inputs appear on diffusions here (A on MN2, B on MN1): give each pass
   device its own island and keep the islands where XN, A and B meet easily.
   Avoid `=` on a signal net (use it only on VDD/VSS).
2. Keep `cell.cdl` consistent with your fingers.
3. Build, look at the picture, run DRC and LVS (commands below), and compare the
   area and swing with `xnorxor_x1`.

Reference: 4.32 µm × 2.94 µm = 12.70 µm². Kit counterpart: `sg13g2_xnor2_1` +
`sg13g2_inv_1`, (3.84 + 1.44) × 3.78 = 19.96 µm² (0.64×).

## Grading (check.spec)

- the kit's DRC clean with the cell between two taps; LVS match against
  `cell.cdl` with the pins bound by name;
- function `X = A ^ B`, `XN = !(A ^ B)` (logic levels on the right side of VDD/2
  at typ and slow); kind `passgate`: XN may stay about Vtn below VDD;
- area ≤ 12.7008 µm²;
- post-layout delay A → X with B = 0 (limit in `check.spec`).

## Commands (from the repository root, after `make`)

    L=xnorxor7t_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds      # all four checks
