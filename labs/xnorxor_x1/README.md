# Lab xnorxor_x1: XNOR/XOR pair, complementary static CMOS (`swarl_xnorxor_x1`)

Outputs **X = A ⊕ B** and **XN = !(A ⊕ B)**, static CMOS, 16 transistors
(8 PMOS + 8 NMOS). Both outputs swing rail to rail. This is the conventional
pair that the 7-transistor rival (`labs/xnorxor7t_x1`) is measured against.

## Circuit

Sharma & Mehra, "Area & Power Efficient Design of XNOR-XOR Logic Using 65nm Technology"
(section III, XNOR-XOR schematic) takes a 16-transistor complementary
CMOS XNOR-XOR pair (its Figure 2, 8 PMOS and 8 NMOS) as the existing design and
compares its 7-transistor proposal against it. The paper's figures are missing
from its text, so this lab uses the textbook static form with that count: a
NOR2, an AOI21 that gives the XOR, and an OAI21 that takes the XOR and gives
the XNOR.

```
  n1 = NOR2(A, B)          = !(A + B)                 4T
  X  = AOI21(A, B, n1)     = !(A·B + n1)    = A ⊕ B   6T
  XN = OAI21(A, B, X)      = !((A + B)·X)   = !(A ⊕ B) 6T

        +--------+  n1   +-------+  X
  A,B --| NOR2   |-------| AOI21 |---+------------------------ X
        +--------+   A,B-|       |   |   +-------+
                         +-------+   +---| OAI21 |------------ XN
                                     A,B-|       |
                                         +-------+
```

The series orders (LVS compares them; see `cell.cdl`):

- NOR2: pull-up `VDD - A - xp - B - n1`, pull-down A ‖ B from n1 to VSS;
- AOI21 → X: pull-up A ‖ B from VDD to `u`, then n1 from u to X; pull-down
  `X - B - t - A - VSS`, with n1 from X to VSS in parallel;
- OAI21 → XN: pull-up `VDD - A - s - B - XN`, with X from VDD to XN in
  parallel; pull-down A ‖ B from VSS to `m`, then X from m to XN.

Why is the NOR2 series node called `xp` and not `x`? SPICE netlists are
case-insensitive: an internal net `x` would be the same net as the output `X`
in the extracted netlist and in LVS, and the cell would be shorted. Name your
internal nets so that none of them differs from a pin only in case.

| A | B | n1 | X | XN |
|---|---|----|---|----|
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 | 1 |

XN is produced from X, so the A → XN path goes through all three stages
(NOR2, AOI21, OAI21): that is the arc the grader times.

## Sizing

Every transistor uses the full Activ of the 7-track row: Wn = 0.64 µm,
Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos at 1.2 V, bulks on the body pins VPB /
VNB, which the taps tie to VDD / VSS), one finger each (x1). The row has no room for wider devices, so the
two-high stacks (the NOR2 and OAI21 A–B pull-ups, the AOI21 B–A pull-down, the
AOI21 pull-up through u, the OAI21 pull-down through m) are weaker than a
single device; a stronger cell would add columns (fingers), not width.

## Your task

1. Write `cell.stick` for `swarl_xnorxor_x1` (inputs A B, outputs X XN,
   internal nets n1, xp, u, t, s, m). Every net is routed in one Metal1 layer,
   so the column order decides whether the cell routes: keep each gate next to
   the diffusion it is driven from (the AOI21 next to the NOR2 that makes n1,
   the OAI21 next to X) and use breaks `|` between blocks.
2. Keep `cell.cdl` consistent with your series orders (if you change an order,
   change the schematic to match; never write it from your layout).
3. Build, look at the picture (`c.png`, and the stick view), run DRC and LVS,
   then grade (commands below).

The reference stick joins diffusions across a column with `d = d` spacers in
both rows (`xp = xp`, `s = s` in P; `VSS = VSS`, `n1 = n1` in N). They change
no connection: they only widen the cell to give the router vertical room
between gates. You may try to remove them to win area. In our try, removing
every spacer of the reference left nets too close to each other ("too close
to net X"), so you would have to find another column order as well; `--debug`
shows the best partial routing.

Reference: 6.72 µm × 2.94 µm = 19.76 µm² (the engine prints the size). Kit
counterpart (`kit:` in `check.spec`): `sg13g2_xor2_1` + `sg13g2_xnor2_1`,
2 × 3.84 × 3.78 = 29.03 µm² (0.68×). Measured delays and levels, ours against
the kit's, are in `reports/compare.md` and `reports/swing.md` once `make` has
run.

## Grading (check.spec)

- the kit's DRC clean with the cell between two taps;
- LVS match against `cell.cdl` with the pins bound by name; the grader's tests
  also cut the inner net `n1` (`inner_net:` in `check.spec`: the NOR2 output
  that feeds the AOI21) in a copy of the reference, and that copy must fail
  LVS naming `n1`, so n1 must be a separate, contacted Metal1 net;
- function `X = A ^ B`, `XN = !(A ^ B)`, kind `static`, swing `rail`;
- area ≤ 19.7568 µm²;
- post-layout delay A → XN with B = 0 (through n1 and X; slew, load, corner
  and limit in `check.spec`, written by `flow/set_limits.py` from the
  reference cell).

## Commands (from the repository root, after `make`)

    L=xnorxor_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/assemble.py strips /tmp/$L/s.gds /tmp/$L/c.geo --tap build/geo/tap.geo --top strips
    .venv/bin/python flow/drc.py --gds /tmp/$L/s.gds --top strips --run-dir /tmp/$L/drc
    .venv/bin/python flow/assemble.py flat /tmp/$L/f.gds /tmp/$L/c.geo --tap build/geo/tap.geo
    .venv/bin/python flow/lvs.py --gds /tmp/$L/f.gds --cdl labs/$L/cell.cdl --top swarl_$L --run-dir /tmp/$L/lvs
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds      # all four checks

Add `--debug` to the engine line if the stick does not route: the output then
holds the best partial routing; look at its picture.
