# The Swarl stick language

A stick is a plain-text picture of a CMOS cell: the P row and the N row of
transistors as columns on a grid, the gate of each column named by the net
that drives it, and the diffusion between gates named by its net. The engine
(`build/swarl`) turns a stick into GatPoly, Cont and Metal1 geometry on the
7-track row (tech/swarl7t.tech); it decides where each wire runs.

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
