# The Swarl 7-track row

All numbers live in `tech/swarl7t.tech`; the engine re-checks them against the kit's
rules each time it loads the file (`build/engine/swarl --tech tech/swarl7t.tech --check-tech`).
Lengths in µm.

```
 y (µm)                                                        cell edge x = 0 ... W (multiple of 0.48)
 3.25  - - - - - - - - - - - - NWell top (shared with the mirrored row above)
 2.97  - - - - - - - - - - - - pSD top
 2.94  ===========================  VDD rail, Metal1 0.30 wide (2.79 .. 3.09), SITE top
 2.67  +-------------------------+  P Activ top      (Gat.c end cap ends 0.09 below the edge)
 2.52  |  Metal1 level p2        |
 2.02  |  Metal1 level p1        |  Wp = 0.82
 1.85  +-------------------------+  P Activ bottom
 1.63     gate-contact level g2     (GatPoly pad 0.30, Cont, Metal1 0.16 x 0.26)
 1.55  - - - - - - - - - - - - pSD bottom (pSD.i 0.30 below the PFET gates)
 1.38  - - - - - - - - - - - - NWell bottom (NW.d 0.31 from N Activ, NW.c 0.31 to P Activ)
 1.15     gate-contact level g1
 0.91  +-------------------------+  N Activ top
 0.76  |  Metal1 level n2        |  Wn = 0.64
 0.42  |  Metal1 level n1        |
 0.27  +-------------------------+  N Activ bottom
 0.00  ===========================  VSS rail, Metal1 0.30 wide (-0.15 .. 0.15), SITE bottom
```

- **SITE** `Swarl7tSite`: 0.48 x 2.94, SYMMETRY X Y. 0.48 is the kit's Metal2 pitch (tech LEF:
  Metal2 PITCH 0.48 OFFSET 0), so every cell edge and every 0.48 inside a cell is a Metal2 track.
- **Tracks**: 7 x 0.42 = 2.94. Inside a cell the engine uses six Metal1 levels (above); a rail of
  0.30 is not wider than 0.30, so M1.e never applies to it, and level n1 keeps M1.b (0.18) from it.
- **Rows** alternate R0 / MX, so each rail, NWell and pSD is shared by two rows.
- **Columns**: a gate column and a contacted diffusion column are 0.255 apart (Gat.a/2 + Cnt.f +
  Cnt.a/2); an uncontacted series node 0.20; a diffusion break puts two diffusion columns 0.51 apart.
  The first and last diffusion columns sit 0.255 from the cell edge, so Activ stays Act.b/2 from it.
- **pSD** runs 0.075 past the left and right cell edges (P Activ is 0.105 inside, pSD.c wants 0.18).
- **Pins** are Metal1 (8/0 with 8/2 pin shapes and 8/25 text); each signal pin has a Via1 landing
  (the kit's Via1_XX, Metal1 0.29 x 0.21) on at least one Metal2 track, on two where the cell's width
  allows (flow/pinaccess.py counts them).

## Metal2 inside a cell

Only a stick with a `metal2` line (docs/stick.md) gets Metal2 and Via1, and only for the nets it
names. Metal2 is then a second routing layer of the cell's grid: horizontal lines at y = 0.735,
1.15, 1.565, 2.045 (one per inner Metal1 level n2, g1, g2, p1), vertical pieces on any routing
column whose Metal2 keeps half of M2.b inside the cell edge, M2.a = 0.20 wide, the kit's Via1 (0.19
square; Metal1 landing 0.29 x 0.21 as Via1_XX; a Metal2 pad 0.29 x 0.20 along x or y). Why these
four lines: a Via1 landing is 0.21 high, so a Via1 on g2 or p1 exactly would come within 0.155 of a
gate contact on g1 or g2 (Metal1 0.26 high); each line is moved off its level just far enough
(n2 -0.025, g2 -0.065, p1 +0.025) to keep M1.b, and the lines are then 0.415, 0.415 and 0.48
apart, each at least M2.a + M2.b = 0.41. The outer lines keep M2.b from a rail-wide Metal2 pad on
either rail (the block's power via stacks under its Metal4 straps). A Via1 on n2 still comes within
0.13 of n1, so the router pays for it in congestion like any other clash.

All Metal2 of a cell is `OBS LAYER Metal2` in lib/swarl.lef (flow/lef.py); pins stay Metal1 ports.
A pin's access track (a Via1 landing and the track's Metal2 from it up to the cell's top edge or
down to its bottom edge) keeps M2.b from the cell's Metal2 (flow/pinaccess.py; the engine keeps
every pin landing that way).

## Tap policy

Logic cells carry no taps. The tap cell `swarl_tap` (0.96 wide) has a P+ substrate tie just above VSS
and an N+ NWell tie below VDD. Every row starts and ends with a tap cell, and taps repeat every
`tap.pitch` = 36 µm or closer (centre to centre): no Activ is then farther than 18 µm + 0.96 µm from a
tie, inside LU.a / LU.b (20 µm); the engine refuses a tech file whose `tap.pitch`/2 + `tap.width`
exceeds either (Tech::validate). The kit's DRC checks LU.a/LU.b itself: a lone tapless cell fails
them, a cell between two taps passes.

A tap may stand anywhere a placer puts it: beside, above or below any cell, at any site offset
(OpenROAD's `tapcell` checkerboard, which `block/pnr.tcl` uses as it comes). So the tap presents no
more implant at a shared rail than a logic cell does:

- its substrate tie's pSD starts `tap.sub_psd_y0` = 0.155 above the VSS rail's centre: a tap facing
  a tap across VSS keeps pSD.b (0.31), and a logic cell's NFET gates in the mirrored row (N Activ
  from 0.27 on its side) are 0.425 away, past pSD.j (0.30);
- it carries the row's pSD band under VDD (from `tap.band_y0` = 2.66, pSD.a tall, 0.075 past both
  edges as every cell's band): the band runs on across the tap, so no pSD neck forms where a tap in
  one row meets the band of the mirrored row; its NWell tie sits pSD.d1 below that band.

`src/tech.cpp` checks these against the rules when the tech file loads; `tests/test_abutment.py`
puts every cell beside and across a rail from every other, the tap included, under the kit's DRC.

Body pins. A logic cell's NWell and substrate reach the rails only through the taps, so in the kit's
deep (hierarchical) LVS, where every cell is a circuit of its own, they are two pins of the cell.
The hand-written schematics name them VPB (PMOS bulks) and VNB (NMOS bulks); a block's schematic
ties them to VDD and VSS at every instance (`block/netlist2cdl.py`), and a cell checked alone in
flat mode, standing between taps, is compared in its tied view (`flow/lvs.py` `tied_cdl`).
`flow/lvs_deep.py` checks every cell standing alone between two taps in deep mode, in one run.

![the abutment array](../build/png/array.png)

(`make` draws `build/png/array.png`: two mirrored rows in which every cell stands beside every other.)
