# block/ — a routed block of Swarl cells (issue 6)

`make block` (see `Makefile.inc`) takes `swarl_block.v` from netlist to a routed, DRC-clean,
LVS-matched GDS and reports its timing. Everything is written under `build/block/`;
`build/block/summary.md` lists every stage with its verdict and wall time.

| file | what |
|---|---|
| `cells.py` | the library as the flow sees it: macros and pins from the LEF, each output's truth table from the Verilog models (Icarus) or, for a cell without a model, from its schematic (switch-level); roles (inv, xor3, fa, ...) recognised from the tables |
| `gen_netlist.py` | writes `swarl_block.v`: each role's cells used in turn (so every cell appears), a role with no cell built from others; pins from the LEF |
| `swarl_block.v` | the block: 8-bit ripple adder, 4-bit incrementer, XOR3 parity tree, majority, XNOR/XOR compare, tie outputs (GENERATED: `make block-netlist`) |
| `golden.v`, `tb.v` | hand-written behavioural model and the Icarus testbench (16 corners + 20,000 random vectors) |
| `prep.py` | run-time inputs under `build/block/`: the kit's tech LEF copy, `lib/swarl.{lef,v}` stand-ins while `make views` has not made them, and a PLACEHOLDER Liberty (typ, slow) with made-up delays |
| `pnr.tcl`, `block.sdc` | OpenROAD: floorplan on `Swarl7tSite`, tracks, pins, `tapcell` (swarl_tap as tap and endcap, 36 um), PDN (Metal1 follow-pins + Metal4 straps), global + detailed placement, fill, global + detailed routing, OpenRCX |
| `check_def.py` | row rules from the DEF: only Swarl cells, taps start and end each row, taps <= 36 um apart, rows filled |
| `def2gds.py` | DEF + LEF read by KLayout, every macro replaced by its cell from `build/gds` (our def2stream) |
| `netlist2cdl.py` | the block netlist expanded over `labs/*/cell.cdl` for LVS |
| `sta.tcl` | OpenSTA, post-route (SPEF), worst path at typ and slow |
| `run.py` | all stages in order, wall times, `summary.md` |
| `abut_cases.py` | two row neighbourhoods a placer makes and the abutment arrays do not, checked with the kit's DRC (both fail with today's tap and fill cells) |

Liberty: `lib/swarl_typ.lib` and `lib/swarl_slow.lib` are used as soon as they exist (or
`LIB_TYP=... LIB_SLOW=...`); until then the placeholders, whose numbers mean nothing.

LVS runs on `swarl_block_lvs.gds`: the same layout without the cells' own pin texts (8/25). The
kit's deck flattens, so those texts would name block nets after cell pins (A, Y, ...) and
`flow/lvs.py`'s pin-binding check would take them for block pins.

Two row neighbourhoods fail the kit's DRC with today's tap and fill cells (`abut_cases.py`):

- **tap over logic** (pSD.j): a tap's P+ tie, under the shared VSS rail, comes within 0.30 um of
  the NFET gates of a logic cell in the mirrored row. OpenROAD's `tapcell` places interior taps in
  a checkerboard, which makes exactly this; `pnr.tcl` uses `tapcell` for the row ends only and puts
  the interior taps in columns aligned over all rows (a tap always faces a tap).
- **diagonal** (pSD.a): two logic cells touching only corner to corner across a shared VDD rail,
  fill on the other two sides: fill has no pSD, so the two cells' pSD bands (0.075 past their
  edges) meet in a 0.15 x 0.06 pinch. `def2gds.py --fill-psd` (on by default in `run.py`;
  `FILL_PSD=0` turns it off) draws the logic cells' pSD band into the fill cells of the block
  GDS. The real fix belongs to the fill cells themselves.
