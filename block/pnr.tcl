# Place and route a block (swarl_block, or an RTL block: TOP) on a library's rows with OpenROAD.
#   openroad -no_init -exit block/pnr.tcl      (block/run.py sets the environment below)
# Environment: BLOCK_BUILD (output folder), TECH_LEF, CELL_LEF, LIB (Liberty), NETLIST, SDC,
#   TOP, LIB_TCL (floorplan.tcl), CORE_W, CORE_H (core size, um; rounded to sites and rows),
#   TAP_PITCH (um: tap.pitch of tech/swarl7t.tech, required by lib_swarl.tcl's taps), RCX_RULES
#   (optional), PLACE_DENSITY, STRAP_PITCH, STRAP_OFFSET.
# Writes BLOCK_BUILD/TOP.{def,odb,v,spef}, drt.rpt, pnr_times.txt.

# read, floorplan, tracks, pins
set times_file $::env(BLOCK_BUILD)/pnr_times.txt
source [file join [file dirname [info script]] floorplan.tcl]

# ---------------------------------------------------------------- taps: the library's (lib_swarl.tcl: OpenROAD's tapcell)
lib_taps
stage tapcell

# ---------------------------------------------------------------- power: Metal1 rails (followpins) + Metal4 straps
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width $RAIL_W -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.60 -pitch [env_or STRAP_PITCH 12.0] \
  -offset [env_or STRAP_OFFSET 3.0] -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
stage pdn

# ---------------------------------------------------------------- placement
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
write_def $B/$TOP.def
write_db $B/$TOP.odb
write_verilog $B/$TOP.v
if {[env_or RCX_RULES ""] ne ""} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  write_spef $B/$TOP.spef
}
stage write
stage_total
