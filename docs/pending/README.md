# Waiting to become labs

## mfa_x1: the 28-transistor mirror full adder

`mfa_x1/` holds a complete lab (stick, hand-written schematic, Verilog model, check spec,
handout); `cp -r docs/pending/mfa_x1 labs/` makes it one. It was a lab until pin access became a
requirement of every cell (issue 3: each signal pin reachable from two Metal2 tracks,
`flow/pinaccess.py --min 2`, checked by `tests/test_engine.py`). With the engine as it is, the cell
routes (8.16 x 2.94 um, Metal2 inside for A, B, cn and sn), is clean in the kit's DRC between taps,
matches its schematic in the kit's LVS and passes its grader (checked before pin access was
required), but with the engine of commit 57d0346 its pins reach (flow/pinaccess.py)

    A: 2 tracks (x = 1.44, 7.20)   B: 2 (1.92, 3.36)   CI: 1 (3.84)   S: 1 (7.68)   CO: 1 (0.48)

The engine's last resort, one more site on the right, leaves CI and CO short, and so do two more
sites; with the columns moved one or two sites to the right (room at the left edge, an experiment
outside the engine) the cell no longer routes. Each try takes the engine five to seven minutes.
(Before 57d0346 the engine's own count ignored the cell's Metal2 and took blocked tracks for
reached ones; it now counts as pinaccess.py does, ctest pinstub_metal2.) Why: the cell's Metal2
runs in horizontal lines (A along the whole cell on the lowest line, B and sn above it), and a
pin's access track must leave its Via1 up or down to the cell's edge clear of every Metal2 of the
cell; CO, at the left edge, has one track beside it before the carry stage's columns begin.

Tried (December 2026): several hundred column orders, island flips, inverter positions and
`metal2` subsets with the unchanged engine (a helper's screening runs); none gave every pin two
tracks. Counting the pin's own Metal2 as part of the pin (a LEF port on Metal2) would, in the routing
before 57d0346, give A thirteen tracks and B one more, and nothing to CI and CO, which have no Metal2. What it needs, one of:
- a router whose pin landings plan the Metal2 lines (keep each pin's access tracks free while
  the horizontal Metal2 is placed, rather than checking afterwards);
- pins whose own Metal2 is a LEF port, with landings for CI and CO planned the same way;
- a placement step that leaves room beside an edge pin when the router asks for it (moving the
  columns by hand made the cell unroutable: the router, not the room, is the limit).
