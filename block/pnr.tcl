# Place and route swarl_block on the Swarl 7-track row with OpenROAD.
#   openroad -no_init -exit block/pnr.tcl      (block/run.py sets the environment below)
# Environment: BLOCK_BUILD (output folder), TECH_LEF, CELL_LEF, LIB (Liberty), NETLIST, SDC,
#   CORE_W, CORE_H (core size, um; rounded to sites and rows), TAP_PITCH (um: tap.pitch of
#   tech/swarl7t.tech, required), RCX_RULES (optional), PLACE_DENSITY, STRAP_PITCH, STRAP_OFFSET.
# Writes BLOCK_BUILD/swarl_block.{def,odb,v,spef}, drt.rpt, pnr_times.txt.

# read, floorplan, tracks, pins: shared with tapcell_probe.tcl
set times_file $::env(BLOCK_BUILD)/pnr_times.txt
source [file join [file dirname [info script]] floorplan.tcl]

# ---------------------------------------------------------------- taps: OpenROAD's tapcell, as it comes
# swarl_tap as tap and endcap, tapcell's own checkerboard. Its -distance is the checkerboard's step:
# in a row its taps stand 2 x distance apart (rounded down to the tap width), the next row's are
# shifted by distance. Half of TAP_PITCH (tech/swarl7t.tech tap.pitch: half of it plus the tap width
# stays below LU.a/LU.b = 20 um) keeps every row's taps within tap.pitch of each other. The tap cell
# stands beside, above or below any cell at any offset (docs/row.md; tests/test_abutment.py).
set tap_pitch $::env(TAP_PITCH)
tapcell -tapcell_master swarl_tap -endcap_master swarl_tap -distance [expr {$tap_pitch / 2.0}] \
  -tap_prefix TAP_ -endcap_prefix TAPEND_
stage tapcell

# ---------------------------------------------------------------- power: Metal1 rails (followpins) + Metal4 straps
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width 0.30 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.60 -pitch [env_or STRAP_PITCH 12.0] \
  -offset [env_or STRAP_OFFSET 3.0] -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
stage pdn

# ---------------------------------------------------------------- placement: shared with tapcell_probe.tcl
source [file join [file dirname [info script]] place.tcl]

# ---------------------------------------------------------------- routing
global_route -congestion_iterations 50 -verbose
stage global_route
# A fixed seed: -or_seed only seeds the swaps of the net order that -or_k asks for (or_k 0, the
# default: none), so the router's order is its own deterministic sort; the seed is stated so that
# the run is fixed whatever the default. Global routing draws random numbers only after
# set_global_routing_random (not used).
detailed_route -output_drc $B/drt.rpt -droute_end_iter 64 -or_seed 42 -or_k 0 -verbose 1
stage detailed_route

# ---------------------------------------------------------------- outputs
write_def $B/swarl_block.def
write_db $B/swarl_block.odb
write_verilog $B/swarl_block.v
if {[env_or RCX_RULES ""] ne ""} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  write_spef $B/swarl_block.spef
}
stage write
stage_total
