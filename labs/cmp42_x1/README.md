# Lab cmp42_x1: 4:2 compressor, two mirror adders, the second on inverted inputs (`swarl_cmp42_x1`)

Cell `swarl_cmp42_x1`, inputs `X1 X2 X3 X4 CI` (CI is the carry in from the
neighbouring compressor), outputs `S`, `C` and `CO`, 54 transistors (27 PMOS + 27 NMOS):

    X1 + X2 + X3 + X4 + CI = S + 2 · (C + CO)

Kind: **static**: every output is driven by a complementary CMOS stage, rail to rail.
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
`check.spec` is exactly that), about 46 transistors in static CMOS, and many
wires that cross: on this 7-track row it did not route in the width of two
full adders (labs/cmp42_x1/notes/NOTES.md).

## The circuit of this lab: the mirror adder on inverted inputs

The mirror full adder of `labs/mfa_x1` computes cn = !carry and sn = !sum in two
complex stages and then inverts both. Two of them in series put six stages on the
path X1 → S: carry1, sum1, the S1 inverter, carry2, sum2, the S inverter.

Both functions are **self-dual**: inverting every input inverts the output,

    maj(!a, !b, !c) = !maj(a, b, c),    !a ^ !b ^ !c = !(a ^ b ^ c).

So a mirror adder's stages, fed with inverted inputs, give the *true* carry and
sum. This lab keeps FA1's inverted sum sn1 = !s1 as it is (no S1 inverter), inverts
X4 and CI instead (two inverters, **off** the critical path: X4 and CI arrive at
the same time as X1), and feeds FA2's stages with (sn1, !X4, !CI):

```
  FA1 carry stage, 10T:   cn1 = !maj(X1, X2, X3)               CO = !cn1 (inverter, 2T)
  FA1 sum stage, 14T:     sn1 = !(X1 ^ X2 ^ X3)                (no inverter)
  input inverters, 4T:    nx4 = !X4, nci = !CI
  FA2 carry stage, 10T:   C = !maj(sn1, nx4, nci) = maj(s1, X4, CI)
  FA2 sum stage, 14T:     S = !(sn1 ^ nx4 ^ nci) = s1 ^ X4 ^ CI   (C gates it, as cn in mfa_x1)
```

54 transistors instead of 56, and **four** stages on the path X1 → S instead of
six. The price: S and C are driven by the sum and carry stages themselves (two and
three transistors in series) instead of by an inverter, so their delay grows
faster with the load than an inverter's; inside a compressor tree each output
drives one or two gates.

In each stage the fastest input is the one whose transistor sits next to the
output node (`CI` in labs/mfa_x1): X1 takes that place in FA1 and sn1 in FA2, so
the critical path enters each stage at its fast input. The series order is that of
`cell.cdl`; keep it in your stick or change both.

| X1 X2 X3 | cn1 | CO | sn1 | | sn1 nx4 nci | C | S |
|---|---|---|---|---|---|---|---|
| two or more 1 | 0 | 1 | !(X1^X2^X3) | | | maj(s1, X4, CI) | s1 ^ X4 ^ CI |
| at most one 1 | 1 | 0 | !(X1^X2^X3) | | | | |

`cell.v` states the same stage by stage; the grader and `make` check every one of
the 32 input vectors on the extracted layout.

## Sizing

Every transistor uses the full Activ of the 7-track row: Wn = 0.64 µm,
Wp = 0.82 µm, L = 0.13 µm (sg13_lv_nmos / sg13_lv_pmos at 1.2 V, bulks on the
body pins VPB / VNB, which the taps tie to VDD / VSS), one finger each.

## Your task

1. Write `cell.stick` for `swarl_cmp42_x1` (inputs X1 X2 X3 X4 CI, outputs S C
   CO, internal nets cn1, sn1, nx4, nci, x1..x10, y1..y10). Start from your
   `mfa_x1` stick: each adder's carry stage is an Euler path, its sum stage an
   Euler circuit; the inverters share a rail diffusion with a stage's end.
2. Where the two adders meet, sn1 must reach FA2's gates and FA2's inputs nx4
   and nci come from the inverters: choose the column order so that as few nets
   as possible cross there, and give Metal2 (a `metal2` line) to as few nets as
   will route, since every pin needs two Metal2 tracks clear of the cell's Metal2.
3. Keep `cell.cdl` consistent with your layout's devices (never write it from
   your layout). Build, look at the picture, run DRC and LVS, then grade.

## Grading (check.spec)

- the kit's DRC clean with the cell between two taps;
- LVS match against `cell.cdl` with pins X1, X2, X3, X4, CI, S, C, CO bound by
  name; the grader's tests also cut the inner net `sn1` (`inner_net:` in
  `check.spec`);
- function `S = X1 ^ X2 ^ X3 ^ X4 ^ CI`, `C = maj(X1 ^ X2 ^ X3, X4, CI)`,
  `CO = maj(X1, X2, X3)`, kind `static`, swing `rail`;
- area ≤ `area_max_um2`;
- post-layout delay X1 → S with X2 = 1, X3 = 0, X4 = 1, CI = 0 (the longest path:
  X1 flips cn1, cn1 and X1 flip sn1, sn1 flips C, C and sn1 flip S; slew, load,
  corner and limit in `check.spec`, written by `flow/set_limits.py` from the
  reference cell).

## Commands (from the repository root, after `make`)

    L=cmp42_x1; mkdir -p /tmp/$L
    build/engine/swarl --tech tech/swarl7t.tech labs/$L/cell.stick -o /tmp/$L/c.geo --stick-view /tmp/$L/s.geo
    .venv/bin/python flow/geo2gds.py /tmp/$L/c.gds /tmp/$L/c.geo && .venv/bin/python flow/picture.py /tmp/$L/c.gds /tmp/$L/c.png
    .venv/bin/python flow/grade.py $L /tmp/$L/c.gds      # DRC, LVS, area, delay

A 27-column stick takes the router minutes; screen orders with `--rounds 10`
first, and add `--debug` to see the best partial routing of one that does not
route.
