# CI time

Measured in session 2 (2026-12-16). `flow/ci_time.sh OUT.md 0,1` is the measurement: a clean clone of
HEAD, `make test` run stage by stage pinned to two cores (`taskset -c 0,1`, JOBS=2), each stage's wall
time written to OUT.md. Its run on commit 4b3b185 (18 logic labs) did not finish: it was stopped when
the session had to end, in the characterization stage. Hand-written from its logs' times:

| stage | wall time on 2 pinned cores | notes |
|---|---|---|
| venv (pip, cached wheels) | 8 s | a cold cache adds the klayout and klayout-pex downloads |
| engine (cmake, C++17) | 19 s | |
| cells (23 sticks -> .geo -> GDS) | 41 s | |
| pictures, views (PNG, LEF, Verilog) | 8 s | |
| char (extraction, functional check, 3-corner NLDM, reports) | > 47 min, not finished | 14 of 72 corner results after 47 min; for the first 35 min the other 6 cores ran a full build too |

**Verdict: on two cores this library's `make test` does not fit in 60 minutes.** Characterization
is the whole problem; everything else together takes under 10 minutes (below).

Other figures from this session (8-core machine, shared with other work, so upper bounds):

| what | wall time |
|---|---|
| `make all`, clean clone, 15 logic labs, JOBS=8 | 24 min 44 s |
| `make test` after `make` (ctest, block flow, pytest 161 tests with 6 workers) | 6 min 43 s |
| `make block` alone (all stages) | 72 s |
| CI's own run of `make test` on session 1's 13-cell library (its runner reports 8 cores: `pytest -n 8`) | 22 min 31 s (1351 s) |

Where the characterization time goes (reports/char.md): the cells with many arcs (fatg_x1 18 arcs,
the XOR3 cells 12) and the pass-gate cells dominate, and whole decks are re-run with a longer window
when one point of a deck fails to measure (41-70 runs instead of 29 for those cells). A scheme that
re-simulates only the failed points and accepts a point only when its output settled before each
edge was tried: static cells match the present tables within 2 % at a fraction of the retry cost,
but a pass-gate output at 1 fF overshoots its 10-ns settled level by coupling and never "settles" by
that rule, so it is not landed yet.
