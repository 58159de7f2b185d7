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

    metal2 A B CI cn sn

lets the named nets (internal nets or pins, never a rail) use Metal2 inside the cell; no other net
does, and a stick without a `metal2` line is built in GatPoly, Cont and Metal1 alone (exactly as
before the line existed). For a net given to `metal2`, Metal2 is a **routing layer of the grid**:
it runs **along x and along y**, on every routing column that keeps half of M2.b inside the cell's
left and right edges (not only on the site's 0.48 tracks: all of it is an obstruction to the block
anyway), on four horizontal Metal2 lines, one per inner Metal1 level, joined to Metal1 by a Via1.
The router takes a Via1 only where Metal1 does not do (a Via1 costs as much as 1.5 µm of Metal1);
negotiated congestion treats Metal2 like Metal1 (spacing to other nets, same-net notches).
Its shapes follow the kit (values in tech/swarl7t.tech):

- Via1 0.19 x 0.19 (V1.a), two Via1 V1.b apart or the same one;
- Metal1 landing 0.29 x 0.21 (the kit's Via1_XX: V1.c1 end caps left and right, V1.c above and below);
- Metal2 M2.a = 0.20 wide; each Via1 has a Metal2 pad 0.29 x 0.20 along x or along y (M2.c on two
  sides, M2.c1 = 0.05 on the other two), so a wire ending at a via keeps its end cap whichever way
  it runs; M2.b apart from any other net's Metal2; every piece at least M2.d = 0.144 µm² (a short
  one grows along its line or column);
- the Metal2 lines sit at y = 0.735, 1.15, 1.565 and 2.045 µm (for the levels n2, g1, g2, p1): each
  Via1 sits on its level's Metal1 line, moved just far enough (at most 0.025) that its 0.21-high
  landing keeps M1.b from the gate contacts (Metal1 0.26 high) on g1 and g2; neighbouring lines are
  then 0.415 to 0.48 apart, at least M2.a + M2.b (src/cell.cpp derives them from the rules), and
  the outer ones keep M2.b from a rail-wide Metal2 pad on either rail, where the block's power vias
  (Metal1 rails to Metal4 straps) come down.

**Pin access.** All of a cell's Metal2 is an obstruction in the LEF (`OBS LAYER Metal2`, whatever
net it carries); pins stay Metal1 ports. The block's router reaches a pin through a Via1 on one of
the site's Metal2 tracks and leaves along the track, up or down: the engine keeps that Via1's
Metal2 pad and the track from it to the cell's top edge, or to its bottom edge (the router picks
which), M2.b clear of every Metal2 of the cell, the pin's own included; `flow/pinaccess.py` counts a
track for a pin by the same test. A horizontal Metal2 wire therefore crosses no pin's access track
on the side the pin is reached from.

Example: `labs/mfa_x1/cell.stick`, the 28-transistor mirror full adder, which does not route in
Metal1 alone on this row (where its carry and sum stages meet, more nets must pass side by side than
the four Metal1 levels free past a contact column). It gives Metal2 to CI and cn only: CI runs on
the line at y = 1.565 µm, cn on the one at 2.045 µm and then in the gap. Every Metal2 wire closes
the tracks it crosses to the pins' Via1s, so with all five of A, B, CI, cn and sn on the `metal2`
line no column order routed with two tracks per pin.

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

## Cell width and pin access
The cell is as wide as its columns need, rounded up to the site (0.48 um). Every input and output
must be reachable from two Metal2 tracks (x = k * 0.48 um inside the cell; `flow/pinaccess.py`).
The router asks for a Via1 landing on two tracks per pin; where the routing leaves a pin one, the
engine adds Metal1 stubs off the pin (src/pinstub.cpp) where M1.a, M1.b and M1.d allow, and if a pin
is still short it builds the cell one site wider and keeps that when every pin then reaches two.
Column order matters: the edge columns of a cell have one track each, so an output on an edge
diffusion must find its second track past the next gate (compare `labs/ha_x1/cell.stick`).
