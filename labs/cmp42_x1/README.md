# Lab cmp42_x1: 4:2 compressor from two mirror full adders (`swarl_cmp42_x1`)

Cell `swarl_cmp42_x1`, inputs `X1 X2 X3 X4 CI` (CI is the carry in from the
neighbouring compressor), outputs `S`, `C` and `CO`, 56 transistors (28 PMOS + 28 NMOS):

    X1 + X2 + X3 + X4 + CI = S + 2 · (C + CO)

Kind: **static**: every output is driven by a powered inverter, rail to rail.
Phase 2 of the course: the first cell made of cells you already drew.

## What a 4:2 compressor is for

A multiplier adds many partial products of the same weight. A row of full adders
(3:2 counters) takes three bits of a weight and gives one of that weight and one
of the next, so a tree of them shrinks n rows to 2 in about log₁.₅(n/2) levels. A
4:2 compressor takes four bits of a weight plus a carry in and gives a sum of that
weight and **two** carries of the next weight, C and CO. The point is CO: it must
not depend on CI. A row of compressors passes CO to its neighbour's CI, and since
that neighbour's CO does not depend on its CI, nothing ripples along the row: each
compressor's delay is that of one cell, whatever the row's length, and a tree of
compressors shrinks 2n rows to n per level.

## Two forms, counted in XOR delays

**Two full adders** (the form of this lab):

```
  FA1 on (X1, X2, X3):  s1 = X1 ^ X2 ^ X3,  CO = maj(X1, X2, X3)      CO has no CI in it
  FA2 on (s1, X4, CI):  S  = s1 ^ X4 ^ CI,  C  = maj(s1, X4, CI)
```

A full adder's sum is two XOR delays deep, so the critical path X1 → s1 → S is
**four XOR delays**.

**The XOR-based form** (a textbook optimization):

```
  t  = (X1 ^ X2) ^ (X3 ^ X4)       the two XORs in parallel: 2 XOR delays
  S  = t ^ CI                      3 XOR delays
  C  = t ? CI : X4                 a multiplexer after t
  CO = (X1 ^ X2) ? X3 : X1         a multiplexer after one XOR
```

Its critical path X1 → S is **three XOR delays** (X1 ^ X2, then ^ (X3 ^ X4),
then ^ CI), one fewer. It needs four XOR2 and two MUX2 (the kit's counterpart in
`check.spec` is exactly that), and more wires that must cross inside one cell than
two adders side by side; it is not this lab's reference.

## The circuit of this lab: two mirror adders

```
  FA1 = swarl_mfa_x1's circuit on (A, B, CI) = (X2, X3, X1):   s1 = X1 ^ X2 ^ X3,  CO = maj(X1, X2, X3)
  FA2 = swarl_mfa_x1's circuit on (A, B, CI) = (X4, CI, s1):   S = s1 ^ X4 ^ CI,   C = maj(s1, X4, CI)
```

Each adder is the 28-transistor mirror adder of `labs/mfa_x1` (its handout explains the carry
stage cn = !maj, the sum stage sn = !sum gated by cn, and the two output inverters), 56
transistors in all. In every stack of a mirror adder the CI transistor sits next to the output
node: it is the fast input (its stack's other transistors are already on or off when it
switches). The critical path X1 → s1 → S therefore enters each adder at CI: X1 is FA1's CI, s1 is
FA2's CI. On that path lie six stages: FA1's carry stage (X1 flips cn1 when X2 ≠ X3), its sum
stage, the s1 inverter, FA2's carry stage, its sum stage and the S inverter.

| X1 + X2 + X3 | CO | s1 | | s1 + X4 + CI | C | S |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | | 0 | 0 | 0 |
| 1 | 0 | 1 | | 1 | 0 | 1 |
| 2 | 1 | 0 | | 2 | 1 | 0 |
| 3 | 1 | 1 | | 3 | 1 | 1 |

`cell.v` states the two adders stage by stage; `make` checks every input vector (and every
single-input change from every vector, 161 in all) on the extracted layout at typ and slow.

**A faster form to try.** The mirror adder's functions are self-dual: inverting all three inputs
inverts both outputs (maj(!a, !b, !c) = !maj(a, b, c), and the same for the sum). So FA2 may take
FA1's inverted sum sn1 as it is, if X4 and CI are inverted too (two inverters off the critical
path, since X4 and CI arrive with X1): FA2's stages then give the true C and S themselves, with no
output inverters. That is 54 transistors and four stages from X1 to S instead of six, at the
price of outputs driven through two and three transistors in series. One column order of it routes
at 35 sites with two Metal2 tracks per pin, DRC clean and LVS-matched (`notes/cmp42_54t.stick`,
`notes/NOTES.md`); none did within the 33 of this lab's reference. It is a good exercise for a
second attempt.

## Sizing

Every transistor uses the full Activ of the 7-track row: Wn = 0.64 µm,
Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos at 1.2 V, bulks on the
body pins VPB / VNB, which the taps tie to VDD / VSS), one finger each.

## Your task

1. Write `cell.stick` for `swarl_cmp42_x1` (inputs X1 X2 X3 X4 CI, outputs S C
   CO, internal nets cn1, sn1, s1, cn2, sn2, p1..p10 on the P side, n1..n10 on
   the N side). SPICE names are case-blind: internal nets x1..x4 would be the
   pins X1..X4, so this lab names them p and n. Start from your `mfa_x1` stick:
   each adder's carry stage is an Euler path, its sum stage an Euler circuit.
2. s1 runs from FA1's sum inverter to four gates of FA2: put FA1's s1 next to
   FA2's first s1 column. Give Metal2 (a `metal2` line) to as few nets as will
   route, since every pin needs two Metal2 tracks clear of the cell's Metal2;
   s1 is no pin, so its Metal2 costs no pin a track that it needs.
3. Keep `cell.cdl` consistent with your layout's devices (never write it from
   your layout). Build, look at the picture, run DRC and LVS, then grade.

The reference (`cell.stick`): each adder in `labs/mfa_x1`'s column order, renamed,
FA1 then FA2, `metal2 X1 cn1 s1 cn2` (each adder's CI and cn, as in mfa_x1). It is
33 sites wide, 15.84 µm × 2.94 µm = 46.57 µm², one site less than two mfa_x1 side by
side (the two adders share the break between them); every pin reaches two or three
Metal2 tracks (`reports/area.md`). The kit has no compressor and no full adder; the
counterpart (`kit:` in `check.spec`) is the XOR-based form in its cells, four
`sg13g2_xor2_1` and two `sg13g2_mux2_1`; `reports/compare.md` measures both, and
two `swarl_mfa_x1` wired as FA1 and FA2 (`own_wiring:`), on the same arc.

## Grading (check.spec)

- the kit's DRC clean with the cell between two taps;
- LVS match against `cell.cdl` with pins X1, X2, X3, X4, CI, S, C, CO bound by
  name; the grader's tests also cut the inner net `s1` between the adders
  (`inner_net:` in `check.spec`);
- function `S = X1 ^ X2 ^ X3 ^ X4 ^ CI`, `C = maj(X1 ^ X2 ^ X3, X4, CI)`,
  `CO = maj(X1, X2, X3)`, kind `static`, swing `rail`;
- area ≤ `area_max_um2`;
- post-layout delay X1 → S with X2 = 1, X3 = 0, X4 = 1, CI = 0 (the longest path:
  X1 flips cn1 since X2 ≠ X3, cn1 and X1 flip sn1, s1 follows; s1 flips cn2 since
  X4 ≠ CI, cn2 and s1 flip sn2, S follows; slew, load, corner and limit in
  `check.spec`, written by `flow/set_limits.py` from the reference cell).

Pictures: `build/png/cmp42_x1.stick.png` (the stick) and `build/png/cmp42_x1.png`
(the layout), made by `make`.

## Commands (from the repository root, after `make`)

    L=cmp42_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds      # DRC, LVS, area, delay

The reference's 28 columns take the router about 1.5 minutes; screen orders with
`--rounds 10` first, and add `--debug` to see the best partial routing of one that
does not route (the message ends with the number of pairs of nets still too close).
