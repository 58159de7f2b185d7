# CI time

Not yet measured on a clean clone with 2 cores: this session ran out of time before that run.

What was measured in this session, on the 8-core development machine while several stick searches
were also running on it (so the figures are upper bounds for 8 cores, not 2-core figures):

| stage | wall time | notes |
|---|---|---|
| `make test` on a clean clone, early (engine, 4 cells, DRC/LVS, 12 tests) | 32 s | before characterization existed |
| `make all` for 18 cells (engine, GDS, pictures, LEF, extraction, functional checks, 3-corner NLDM, reports) | 27 min 45 s | load average 25-35 from the searches; characterization dominates |
| `make block` (netlist check, Icarus, OpenROAD P&R, tap check, GDS, kit DRC, kit LVS, STA typ/slow) | 42 s | 59 cells, 40.7 x 40.7 um core |
| grading one XOR2-sized cell | about 20 s | DRC and LVS side by side, then extraction and one ngspice run |

Characterization is the long pole (reports/char.md has runs and seconds per cell and corner). A
2-core run is expected to take roughly four times the uncontended 8-core characterization; measuring
it is the first thing to do next.
