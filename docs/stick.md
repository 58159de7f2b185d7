# The Swarl stick language

A stick is a plain-text picture of a CMOS cell: the P row and the N row of
transistors as columns on a grid, the gate of each column named by the net
that drives it, and the diffusion between gates named by its net. The engine
(`build/swarl`) turns a stick into GatPoly, Cont and Metal1 geometry on the
7-track row (tech/swarl7t.tech); it decides where each wire runs. A stick may
also let named nets use Metal2 inside the cell (`metal2`, below).

## Worked example: the static XOR2

```
# swarl_xor2_x1: Y = A ^ B
cell   swarl_xor2_x1
input  A B
output Y
#     inverters      | AOI22 on (A,B) and (An,Bn)
p:  An A VDD B Bn    | VDD A m  An Y  Bn m  B VDD
n:  An A VSS B Bn    | s1  A Y  An s2 Bn VSS B s1
```

Read a row left to right: diffusion, gate, diffusion, gate, ... diffusion.
`p: VDD A m` is one PMOS with source on VDD, gate A, drain m. Two transistors
side by side share the diffusion between them. A `|` breaks the diffusion
(two separate Activ islands); `=` in the other row keeps that row's
diffusion continuous across the same place and must join the same net
(`Y = Y`). Both rows must have the same number of columns and put `|` or `=`
at the same places: the grid column of every gate is shared by P and N. When
P and N gates of a column carry the same net, the GatPoly runs through; when
they differ, it is split in the gap between the rows.

## Grammar

```
stick     := { line }
line      := [ statement ] [ "#" comment ] NEWLINE
statement := "cell" NAME
           | "input" NAME { NAME }
           | "output" NAME { NAME }
           | "metal2" NAME { NAME }
           | "p:" row | "n:" row
row       := diff { ( gate diff ) | ( sep diff ) }
sep       := "|" | "="
diff      := NAME            # a net on the diffusion
gate      := NAME            # the net on the GatPoly
NAME      := [A-Za-z_][A-Za-z0-9_]*
```
`VDD` and `VSS` are the rails: `VDD` may only be a P diffusion, `VSS` only
an N diffusion. Every net that is neither a rail nor an input nor an
output is internal.

## Metal2 inside a cell: `metal2`

    metal2 cn sn

lets the named nets use Metal2 inside the cell; no other net does, and a stick
without a `metal2` line is built in GatPoly, Cont and Metal1 alone (exactly as
before the line existed). A net given to `metal2` may run a **vertical Metal2
strap on one of the cell's Metal2 tracks** (x = 0.48, 0.96, ... inside the
cell: the site width is the kit's Metal2 pitch, tech LEF `PITCH 0.48 OFFSET 0`,
`DIRECTION VERTICAL`), joined to its Metal1 by a Via1 at the ends. The router
takes a Via1 only where Metal1 does not do (a Via1 costs as much as 1.5 µm of
Metal1), so Metal2 is where a net must hop over a Metal1 wire, typically a
node that joins the P and the N diffusion across the gate lines in the gap.
Its shapes follow the kit (values in tech/swarl7t.tech):

- Via1 0.19 x 0.19 (V1.a), two Via1 V1.b apart or the same one;
- Metal1 landing 0.29 x 0.21 (the kit's Via1_XX: V1.c1 end caps left and right, V1.c above and below);
- strap M2.a = 0.20 wide (encloses the Via1 by M2.c), ending M2.c1 = 0.05 past its end Via1s,
  M2.b apart from any other net's Metal2, at least M2.d = 0.144 µm² (a short strap grows along its track);
- a Via1 sits only on the Metal1 levels n2, g1, g2 and p1: the strap then keeps M2.b from a rail-wide
  Metal2 pad on either rail, where the block's power vias (Metal1 rails to Metal4 straps) come down.

**Pin access.** All of a cell's Metal2 is an obstruction in the LEF (`OBS LAYER
Metal2`, whatever net it carries); pins stay Metal1 ports. A Metal2 track that
carries a strap of the cell cannot also bring the block's router down to a pin,
so the engine only counts a pin landing (docs/row.md: a Via1 landing on one or
two Metal2 tracks per pin) on a track with no Metal2 of the cell at all, and
`flow/pinaccess.py` counts a track for a pin only when the Via1's Metal2 and the
track's Metal2 from the via to the cell's top or bottom edge keep M2.b from the
cell's Metal2. Straps on neighbouring tracks (0.48 apart) leave 0.28 between
them, so a strap takes away exactly its own track.

Example (tests/cases/stick/good_metal2_xor3.stick: the XOR3 lab's stick with Metal2 allowed
for its internal nets; the router takes one Via1 pair, for x1, and builds the others in Metal1):

```
cell   t_metal2_xor3
input  A B C
output Y
p:  VDD A x  B n1  | u   A VDD B u  n1 x1  | VDD x1 v  C VDD x1 w C n2       | v n2 Y
n:  VSS A n1 B VSS = VSS A t   B x1 n1 VSS = VSS x1 n2 C VSS x1 s C Y        = Y n2 VSS
metal2 n1 n2 u v x1
```

What Metal2 can and cannot do on this row: a strap lets a net cross Metal1 wires *vertically*; it
adds no horizontal track. A cell whose problem is the number of nets that must run side by side
through one x (on this row at most four past a column of contacts: the free one of p1/p2, g1, g2
and the free one of n1/n2) is not helped by it. The 28-transistor mirror full adder is such a cell
(docs/pending/mfa_x1/README.md). A Via1 landing on n2 or p1 also blocks more around it than a
contact does (docs/row.md).

Errors for a `metal2` line: no net name; a name that is not a NAME; a rail
(`VDD`, `VSS`: the rails stay Metal1); a net given twice; a net that is in no
row; an uncontacted series node (it has no wire); `metal2` in a tap or fill
cell. A net given to `metal2` that routes without it is built anyway, with a
note on standard error.

## What the engine refuses (error at file:line:column, with a hint)
- a missing `cell`, `p:` or `n:` line, or two of one;
- a name that is not a NAME, or a pin that is declared twice;
- a `|` or `=` right after a gate ("a gate on a break") or at a row end;
- `X = Y` with two different nets;
- P and N rows with different numbers of columns or separators at different places;
- a rail on the wrong row, or used as a gate;
- an input that drives no gate; an output that is on no diffusion;
- a net with one terminal: a net that appears once, at a row end or beside a
  break (one transistor only), or only on gates with no driver;
- a declared pin that is in no row.

An internal net that appears once between two gates (a series node) is
legal: it is the shared diffusion of two transistors and gets no contact.
Uncontacted series nodes use the narrower pitch (row.half_pitch_uncontacted).

## Devices
All transistors are sg13_lv_nmos / sg13_lv_pmos, L = 0.13 um, with the row's
widths (tech/swarl7t.tech: N Activ `row.nact_y0..y1`, P `row.pact_y0..y1`).
A wider drive uses more columns (fingers), e.g. `p: Y A VDD A Y`.
