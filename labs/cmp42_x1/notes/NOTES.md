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
with one spacer column removed (`notes/cmp42_54t_34sites_N3.stick`, `_N4.stick`), run to the end on
2026-12-18 (default 150 rounds, on cores shared with a characterization, so the times are long): N3 routes
(16.32 um, 34 sites, 47.98 um2, 927 s) only on the engine's one-track fallback: `flow/pinaccess.py --min 2`
fails with X4, CI, S, C and CO on one Metal2 track each (X4 and CI both on x = 1.44 um), X1 2, X2 2, X3 3;
N4 stops unfinished after 801 s, 8 pairs of nets too close (VSS, nci, nx4, C, sn1, n6 near the left edge,
where it differs from the 35-site stick). DRC and LVS were not run on either. Other 34-site orders routed
with one to six pins on a single Metal2 track.

## Characterization of the reference (56T)

144 arcs (S: every input in each of its 16 side states, 80; C: 40; CO: 24), eight times mfa_x1's 18,
each on an extracted netlist twice as large; `flow/char.py` runs them in decks of at most 18 arcs, one
output's arcs together (docs/liberty.md), CHAR_JOBS decks at once.
- typ: `char.py timing cmp42_x1 typ` run while the lab was parked (same stick, schematic and model as
  here): 82 ngspice runs (17 refined, 44 points retried in a longer window), 3563 s wall with
  CHAR_JOBS=6 on six cores shared with another run. X1 -> S (X2=1, X3=0, X4=1, CI=0) at 0.0966 ns and
  1 fF: 0.533 ns rise, 0.537 ns fall; pin capacitances 7.6-10.5 fF; leakage 691-851 pW.
- slow: the same, 79 runs (10 refined, 148 points retried), 4079 s wall with CHAR_JOBS=8 on eight cores
  (shared with the typ run for 35 minutes). X1 -> S at the same point: 0.819 ns rise, 0.823 ns fall;
  pin capacitances 7.1-9.6 fF; leakage 2204-3627 pW.
- fast: `make` on 2026-12-18 (this tree; 8 cores, shared for the first half hour with the other
  cells' corners): 89 ngspice runs (31 refined, no point retried), 5707 s wall. X1 -> S at the same point:
  0.362 ns rise, 0.367 ns fall; pin capacitances 8.3-11.6 fF; leakage 1611-2600 pW. The Makefile then
  started this corner job twice at once in the same run folder (its `all` target had the RTL blocks,
  which read the Liberty, beside the characterization's own sub-make; mended in the same change): both
  ended, 6312 s and 5707 s, and their JSON files are identical in every arc, capacitance and leakage.
  `char.py spot cmp42_x1 fast` then repeats the fast Liberty (`flow/libspot.py fast lib/swarl_fast.lib
  cmp42_x1`: ok; 52 runs, 189 s wall, 1020 s CPU with CHAR_JOBS=6).
- All three were written before char.py recorded CPU seconds, so reports/char.md has wall time only for
  them (marked (w)) and the library's CPU figure is missing until the next full characterization.
- In make test: the spot run at typ took 1312 s of CPU (every other cell's spot runs 249 s together)
  and the Liberty benches on every arc 956 ngspice decks, so both together put make test on two cores
  far over its 30 minutes. make test now leaves the compressor's spot run out (Makefile
  SPOT_NOT_IN_TEST, a row of the list) and benches it on a fixed part of its arcs (every arc at the
  corner point, every third arc of each input and output at all three: tests/benches/judge.py
  planned_points, the linear ramp at the interior point only: 386 instances before the max_capacitance
  ones, against 944).
- Measured before the full runs: the spot plan at typ (`char.py spot`'s decks) of a stand-in made of
  two extracted mfa_x1 netlists took 1157 s of CPU (mfa_x1's own: 60 s), its ten probe chunks about
  half of it (the small-load probe's first window is too short for a six-stage path and runs again 6x
  longer). The three corners are of the order of 15-20 CPU hours.
