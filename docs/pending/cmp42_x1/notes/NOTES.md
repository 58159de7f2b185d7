# Stick notes for swarl_cmp42_x1 (orders tried, 2026-12-17/18)

All runs: `build/engine/swarl --tech tech/swarl7t.tech STICK -o OUT.geo` from the repository root at the
default 150 router rounds unless said, then `flow/pinaccess.py OUT.geo --min 2`. The N row is the P row
with VSS for VDD and n for p.

## The reference: two mirror adders (56T), labs/mfa_x1's order twice

    FA1 = p1 X1 cn1 X3 p2 X2 VDD X2 p1 X3 VDD X3 p3 X2 VDD X2 p4 X3 p5 X1 sn1 cn1 p3 X1 VDD sn1 s1 | VDD cn1 CO
    FA2 = p6 s1 cn2 CI p7 X4 VDD X4 p6 CI VDD CI p8 X4 VDD X4 p9 CI p10 s1 sn2 cn2 p8 s1 VDD sn2 S | VDD cn2 C

| stick | metal2 | result |
|---|---|---|
| FA1 \| FA2 | X1 cn1 s1 cn2 | routes, 33 sites (15.84 um, 46.57 um2), 83 s; pins X1 2, X2 2, X3 2, X4 3, CI 2, S 2, C 2, CO 2 tracks: **the reference** |
| FA1 \| FA2 reversed (`C cn2 VDD \| S sn2 VDD s1 p8 ...`) | X1 cn1 s1 cn2 | stopped unfinished (the reference had routed) |
| FA1 \| FA2 | X1 cn1 cn2 | stopped unfinished (the reference had routed) |

## The 54-transistor form (FA2 on inverted inputs: nx4 = !X4, nci = !CI, sn1 taken as it is)

FA1 without its sum inverter, FA2 without output inverters, two input inverters (see the handout's
"faster form to try"). Concatenations of two halves that each routed alone at 17 sites (FA1 with its
CO inverter; FA2 with the two input inverters):

| stick | metal2 | result |
|---|---|---|
| `FA1' \| VDD CI nci \| FA2'` (FA2' = `p6 nci VDD nx4 p6 sn1 C nci p7 nx4 VDD nx4 p9 nci p10 sn1 S C p8 nci VDD nx4 p8 sn1 VDD X4 nx4`) | X1 cn1 sn1 C | 19 pairs of nets too close after 150 rounds |
| `FA1' \| FA2' \| nci CI VDD` | X1 cn1 sn1 C | 22 pairs too close |
| `FA1' \| VDD X4 nx4 \| FA2''` (inverters swapped) | X1 cn1 sn1 C | 25 pairs too close |
| mfa_x1's order with FA2 on (nx4, nci, sn1), inverters at the right end | X1 cn1 sn1 C | 15 pairs too close after 10 rounds |

A wider search of this form's orders (31 to 34 sites, several `metal2` sets) found none that routed
with two Metal2 tracks per pin in the time it was given.

Late in the same session a search of this form did route one order (`notes/cmp42_54t.stick`): the X4
inverter behind a spacer column at the left edge, the CI inverter between two breaks, FA2 in mfa_x1's
order, FA1 in mfa_x1's order reversed on FA2's last VDD with two spacer columns, the CO inverter at the
right edge; `metal2 X1 cn1 sn1 C nx4 nci` (C routes without Metal2). 35 sites (16.80 um, 49.39 um2),
two Metal2 tracks or more per pin; the kit's DRC between taps is clean and its LVS matches
`notes/cmp42_54t.cdl` with pins bound. Its function, delay and characterization were not run.

The helper that found it also graded it, in a private copy of the tree with its own stage-by-stage cell.v
(same schematic, nets renamed x -> p): DRC pass, LVS pass, X1 -> S rise 0.490 ns, fall 0.482 ns at typ,
0.1 ns, 10 fF (the 56T reference: 0.565 / 0.567 ns). Not repeated on main. Two 34-site variants of it, each
with one spacer column removed, were never run to the end (`notes/cmp42_54t_34sites_N3.stick`, `_N4.stick`);
other 34-site orders routed with one to six pins on a single Metal2 track.
