# block/ — a routed block of Swarl cells (issue 6)

`make block` (see `Makefile.inc`) takes `swarl_block.v` from netlist to a routed, DRC-clean,
LVS-matched GDS and reports its timing. Everything is written under `build/block/`;
`build/block/summary.md` lists every stage with its verdict and wall time.

| file | what |
|---|---|
| `cells.py` | the library as the flow sees it: macros and pins from the LEF, each output's truth table from the Verilog models (Icarus) or, for a cell without a model, from its schematic (switch-level); roles (inv, nand2, xor3, fa, aoi21, mux2, ...) recognised from the tables, each role with named inputs (`ROLE_TABLES`): a cell's table is matched under every assignment of its input pins to the role's inputs, so for a role that is not symmetric (aoi21 `a1 a2 b`, oai21 `a1 a2 b`, mux2 `a0 a1 s`) the match also says which pin plays which input (`Library.inputs`) |
| `gen_netlist.py` | writes `swarl_block.v`: each role's cells used in turn (so every cell appears), a role with no cell built from others (AND2 from NAND2 and an inverter, ...; "no cell for X" where there is no way); pins from the LEF, each net to the pin that plays its role input (asymmetric roles are given their nets by input name) |
| `swarl_block.v` | the block: 8-bit ripple adder, 4-bit incrementer, XOR3 parity tree, majority, XNOR/XOR compare, tie outputs, and a logic section: NAND2, NOR2, AND2, OR2, AOI21, OAI21 and a 4-bit MUX2 on the high bits (outputs `nd`, `nr`, `an`, `orr`, `ao`, `oa`, `mx`), and a 4:2 compressor (`cs`, `cc`, `cco`: role cmp42; two full adders while the library has no compressor cell) (GENERATED: `make block-netlist`) |
| `golden.v`, `tb.v` | hand-written behavioural model and the Icarus testbench (16 corners + 20,000 random vectors) |
| `prep.py` | run-time inputs under `build/block/`: the kit's tech LEF copy, `lib/swarl.{lef,v}` stand-ins while `make views` has not made them; checks the library's roles and models |
| `constraints.toml` | the written spec of the block's constraints (issue 13), each figure with its source: clock period per corner, input/output delays, driving cell, output load, derates, max transition/capacitance/fanout, and the corner pairs (Liberty, voltage and temperature, SDC, OpenRCX rule set and its scale) |
| `block.sdc` | the SDC, written by hand to match `constraints.toml` (one file for all corners: one period); `tests/test_constraints.py` names any value that differs |
| `pnr.tcl` | OpenROAD: floorplan, taps (OpenROAD's `tapcell` with its checkerboard, `-distance` half of `tap.pitch` of `tech/swarl7t.tech`), PDN (Metal1 follow-pins + Metal4 straps), placement, fill, global + detailed routing (fixed `-or_seed`), OpenRCX |
| `floorplan.tcl`, `place.tcl` | parts of `pnr.tcl` (sourced): read, floorplan on `Swarl7tSite`, tracks, pins; global + detailed placement, mirroring, fill |
| `antenna.tcl` | OpenROAD's `check_antennas` on the routed block, with the cells' antenna data from `lib/swarl.lef` |
| `check_def.py` | row rules from the DEF: only Swarl cells, taps start and end each row, taps <= `tap.pitch` (36 um) apart, rows filled |
| `def2gds.py` | DEF + LEF read by KLayout, every macro replaced by its cell from `build/gds`, each from the file whose top cell it is (our def2stream) |
| `netlist2cdl.py` | the block netlist expanded over `labs/*/cell.cdl` for LVS, each cell's body pins (VPB, VNB) tied to VDD and VSS |
| `sta.tcl` | OpenSTA, post-route (SPEF), at each corner of the spec: worst path against the SDC's clock (`WORST` line), max transition/capacitance/fanout checks and their violation counts (`LIMITS` line) |
| `run.py` | all stages in order, wall times, `summary.md`; tool re-runs listed (`reruns`). `--top T --rtl RTL.v --netlist N.v [--lib kit]`: an RTL block (below) |
| `lib_swarl.tcl`, `lib_kit.tcl` | what the scripts need to know of a library: site, row height, rail width, tracks, taps, fill. The same floorplan, PDN, placement and routing scripts run on both |
| `rtl/` | the RTL blocks (issue 15), written by hand: `addsub12` (12-bit adder-subtractor with overflow), `cmp16` (16-bit magnitude comparator), `mul6` (6x6 multiplier), `alu8` (8-bit ALU: add, sub, and, or, xor); `swarl_fa_map.v` is the techmap of Yosys's `$fa` onto swarl_mfa_x1 / swarl_ha_x1 |
| `synth.py` | Yosys onto one library: `plain` (`synth; abc -liberty`) or `arith` (`extract_fa`, the adders onto the library's full and half adders, then abc); both end with the same back-end preparation (`setundef`, `splitnets`, `hilomap` to tie cells, `insbuf`) so that the netlist holds only cells |
| `equiv.py` | Icarus: a netlist against its RTL, every output, exhaustive up to 16 input bits, else all-0, all-1, 2,000 random vectors of a fixed seed and 2,000 near-equal ones (two buses of one width agreeing above a random bit) |
| `blocks.py`, `blocks_report.py` | every design x library x script through `synth.py` and `run.py` in parallel (`make blocks`), then `reports/blocks.md` and `reports/blocks.json` |
| `block_kit.sdc` | `block.sdc` with the kit's driving cell ([library.kit] of `constraints.toml`) |

Constraints and corners: `constraints.toml` (read by `run.py`'s first stage, `spec`). STA runs at
typ, slow and fast (`sta_typ`, `sta_slow`, `sta_fast`), each with the spec's pair: its committed
Liberty `lib/swarl_<corner>.lib`, its SDC, and the SPEF that OpenRCX extracted with the spec's rule
set, the kit's `libs.tech/librelane/openrcx/IHP_rcx_patterns.rules` (the "nom" set the kit's own flow
pairs with every corner), unscaled. A rule file that is not there stops the flow with one line (no
fall-back); so does a spec whose corners would need different SPEFs. What each corner used is
recorded in `summary.json` (`sta`, with the spec's and the SDC's sha256). A negative slack or a
limit violation does not fail the stage: it is a row of the unmet list (`block-slack`, one slack
row and one limits row per corner). OpenSTA counts fanout only through the Liberty's `fanout_load`
(or `default_fanout_load`), which Swarl's Liberty does not state (the kit's states
`default_fanout_load : 1`): its own `max_fanout` check sees 0 everywhere, so `sta.tcl` also counts
the loads of every net, as OpenSTA would with the kit's fanout_load of 1 (`tests/test_constraints.py`
compares the two). When a Liberty lacks a
cell of the netlist, the `liberty` stage fails and the flow stops (there is no stand-in Liberty).
The tap pitch is `tap.pitch` of `tech/swarl7t.tech`; no switch changes what is checked (what the
environment still sets is the block's size and shape: `CORE_W`, `CORE_H`, `UTIL`, `PLACE_DENSITY`,
`STRAP_PITCH`). A DRC or LVS run that dies (exit 2) is run once more and named under `reruns` in
`summary.json` and `summary.md`. OpenROAD runs with one thread (its default); of the commands the
flow uses only `detailed_route` takes a seed, fixed at `-or_seed 42 -or_k 0` (the seed drives only
the `-or_k` share of swaps in the router's net order: none), and global routing draws random
numbers only after `set_global_routing_random`, which the flow does not use.

The kit's LVS runs twice. `lvs`, the sign-off, in deep (hierarchical) mode on `swarl_block.gds`,
the file the DRC checks: each cell stays a subcircuit with its own pin labels (flow/lvs.py binds them
inside each cell), and its NWell and substrate come out as two pins that the schematic names VPB
and VNB (labs/*/cell.cdl) and the block ties to VDD and VSS, as the taps do in the layout. `lvs_flat`
runs the deck flattened on `swarl_block_lvs.gds`, the same layout without the cells' pin texts (8/25:
flattened, they would name block nets after cell pins, and the pin-binding check would read them as
block pins).

Taps: OpenROAD's `tapcell` as it comes (its checkerboard puts a tap above or below any cell at any
offset); the tap cell is drawn for that (docs/row.md, tap policy), and `tests/test_abutment.py` puts
every cell beside and across a rail from every other under the kit's DRC. `check_antennas`
(`antenna.tcl`) reads the antenna data that `flow/lef.py` computes from each cell's layout.

## RTL blocks beside the kit (issue 15)

`make blocks` (part of `make`) takes each design of `rtl/` through Yosys with both scripts onto Swarl
and onto the kit's sg13g2_stdcell, then through `run.py` with the same scripts and constraints:
an RTL block's `sim` stage is `equiv.py` on the synthesized netlist, `sim_routed` the same on
OpenROAD's routed netlist; a Swarl block then goes through the whole sign-off (tap policy,
antennas, the kit's DRC with `--no_density`, the kit's LVS in deep mode with pins bound) and every
block through OpenRCX and OpenSTA at typ, slow and fast. The kit's block is the yardstick: it is
placed, routed, extracted and timed, not signed off (its cells carry no tap; the kit's flow places
none either). Both are floorplanned at the same utilisation (0.5 of the core), so the core areas
follow the cell areas. `reports/blocks.md` has cells, cell area, core area and the worst path delay
per corner of each, and the ratios Swarl / kit, whose aims (area 0.80, delay 1.10) are rows of the
unmet list when missed. A picture of each routed block: `build/blocks/<design>/<lib>_<script>/<design>.png`
(the kit's drawn from its DEF with the kit's own cell layouts, by `def2gds.py`, for the picture only).

`make test` runs one design end to end (`make blocks-test`: `BLOCK_TEST_DESIGN` with the arith script,
on both libraries); `tests/test_blocks.py` holds it to the committed `reports/blocks.json`.
