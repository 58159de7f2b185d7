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
| `prep.py` | run-time inputs under `build/block/`: the kit's tech LEF copy, `lib/swarl.{lef,v}` stand-ins while `make views` has not made them; checks the library's roles and models |
| `pnr.tcl`, `block.sdc` | OpenROAD: floorplan, taps (`tapcell` for the row ends, interior taps in columns at most `tap.pitch` of `tech/swarl7t.tech` apart), PDN (Metal1 follow-pins + Metal4 straps), placement, fill, global + detailed routing (fixed `-or_seed`), OpenRCX |
| `floorplan.tcl`, `place.tcl` | the parts `pnr.tcl` and `tapcell_probe.tcl` share (sourced): read, floorplan on `Swarl7tSite`, tracks, pins; global + detailed placement, mirroring, fill |
| `check_def.py` | row rules from the DEF: only Swarl cells, taps start and end each row, taps <= `tap.pitch` (36 um) apart, rows filled |
| `def2gds.py` | DEF + LEF read by KLayout, every macro replaced by its cell from `build/gds` (our def2stream) |
| `netlist2cdl.py` | the block netlist expanded over `labs/*/cell.cdl` for LVS |
| `sta.tcl` | OpenSTA, post-route (SPEF), worst path at typ and slow |
| `run.py` | all stages in order, wall times, `summary.md`; tool re-runs listed (`reruns`) |
| `probes.py`, `tapcell_probe.tcl` | figures for the list of unmet targets (`make block-probes`, after `make block`): `build/block/probes.json` |
| `abut_cases.py` | two row neighbourhoods a placer makes and the abutment arrays do not, checked with the kit's DRC (both fail with today's tap and fill cells) |

Liberty: always the committed `lib/swarl_typ.lib` and `lib/swarl_slow.lib`; when either lacks a
cell of the netlist, the `liberty` stage fails and the flow stops (there is no stand-in Liberty).
The tap pitch is `tap.pitch` of `tech/swarl7t.tech`; no switch changes what is checked (what the
environment still sets is the block's size and shape: `CORE_W`, `CORE_H`, `UTIL`, `PLACE_DENSITY`,
`STRAP_PITCH`). A DRC or LVS run that dies (exit 2) is run once more and named under `reruns` in
`summary.json` and `summary.md`. OpenROAD runs with one thread (its default); of the commands the
flow uses only `detailed_route` takes a seed, fixed at `-or_seed 42 -or_k 0` (the seed drives only
the `-or_k` share of swaps in the router's net order: none), and global routing draws random
numbers only after `set_global_routing_random`, which the flow does not use.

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
  edges) meet in a 0.15 x 0.06 pinch. `def2gds.py --fill-psd` (always on in `run.py`) draws the
  logic cells' pSD band into the fill cells of the block GDS. The real fix belongs to the fill
  cells themselves (today's fill cells in `build/gds` carry the band already; the patch box lies
  inside it). The tap cell has no pSD on its VDD side, so a tap standing where the fill stood
  makes the same pinch.

## Probes (`make block-probes`, `block/probes.py`)

Figures for `flow/unmet.py`, not sign-off: `build/block/probes.json` holds one key per probe with
its `figure`, `met`, a one-line `note`, and `detail`, `seconds`, `reruns`. They run side by side
after `make block` (they read its `summary.json`, GDS and CDL) and never make the block fail.

- `lvs_deep`: the kit's LVS in deep (hierarchical) mode (`flow/lvs.py`, mode `deep`) on
  `swarl_block_lvs.gds` and `swarl_block.cdl`, the files of the flat `lvs` stage. Figure: match,
  and how many circuits (the top and each cell) do not match. Each Swarl cell extracts with two
  pins more than its schematic: its NWell and its substrate, reaching nothing but MOS bulks
  (floating in a cell without taps), while `labs/*/cell.cdl` ties the bulks to VDD/VSS.
- `tapcell`: OpenROAD's own `tapcell` checkerboard (`tapcell_probe.tcl`: swarl_tap as tap and
  endcap, `-distance` half of `tap.pitch`, so a row's taps stand at most `tap.pitch` apart, which
  `check_def.py` confirms) on the block's floorplan with its cells placed and filled (no PDN, no
  routing), GDS by `def2gds.py` without `--fill-psd`, the kit's DRC by `flow/drc.py`. Figure:
  markers per rule (pSD.j: a tap's P+ tie facing a mirrored row's NFET gates; pSD.a: a tap and a
  logic or fill cell corner to corner across a VDD rail).
