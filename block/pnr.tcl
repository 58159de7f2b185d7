# Place and route swarl_block on the Swarl 7-track row with OpenROAD.
#   openroad -no_init -exit block/pnr.tcl      (block/run.py sets the environment below)
# Environment: BLOCK_BUILD (output folder), TECH_LEF, CELL_LEF, LIB (Liberty), NETLIST, SDC,
#   CORE_W, CORE_H (core size, um; rounded to sites and rows), TAP_DIST (um), RCX_RULES (optional).
# Writes BLOCK_BUILD/swarl_block.{def,odb,v,spef}, drt.rpt, pnr_times.txt.

proc env_or {name default} { if {[info exists ::env($name)]} { return $::env($name) } { return $default } }
set B        $::env(BLOCK_BUILD)
set times    [open $B/pnr_times.txt w]
set t_all    [clock milliseconds]
set t_stage  $t_all
proc stage {name} {
  set now [clock milliseconds]
  set s [format "%.2f" [expr {($now - $::t_stage) / 1000.0}]]
  puts "STAGE $name ${s} s"
  puts $::times "$name $s"
  flush $::times
  set ::t_stage $now
}

# ---------------------------------------------------------------- read
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design swarl_block
read_sdc $::env(SDC)
stage read

# ---------------------------------------------------------------- floorplan
# Sites 0.48 (the Metal2 pitch) and rows 2.94 (7 x 0.42, the Metal1/3/5 pitch): the core's
# corner sits on both grids, so every cell edge is on a Metal2 track and every row on Metal1/3 tracks.
set SW 0.48 ; set RH 2.94
set x0 [expr {6 * $SW}] ; set y0 $RH
set nx [expr {int(ceil([env_or CORE_W 30] / $SW))}]
set ny [expr {int(ceil([env_or CORE_H 30] / $RH))}]
set x1 [expr {$x0 + $nx * $SW}] ; set y1 [expr {$y0 + $ny * $RH}]
initialize_floorplan -site Swarl7tSite \
  -die_area [list 0 0 [expr {$x1 + $x0}] [expr {$y1 + $y0}]] -core_area [list $x0 $y0 $x1 $y1]
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
puts "core [format %.2f $x0],[format %.2f $y0] .. [format %.2f $x1],[format %.2f $y1]: $nx sites x $ny rows"
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 1.0 -min_distance 0.96
stage floorplan

# ---------------------------------------------------------------- taps: start and end of every row, <= TAP_DIST
# tapcell puts swarl_tap at both ends of every row (endcaps). Its interior taps form a checkerboard
# (a tap in one row faces a logic cell across the shared rail, and the tap's P+ tie then breaks
# pSD.j against that cell's NFET gates), so the interior taps are placed here instead, in columns
# aligned over all rows (a tap always faces a tap), at most TAP_DIST apart centre to centre.
set tap_dist [env_or TAP_DIST 36]
tapcell -tapcell_master swarl_tap -endcap_master swarl_tap -distance 100000 \
  -tap_prefix TAP_ -endcap_prefix TAPEND_
set block  [ord::get_db_block]
set dbu    [$block getDefUnits]
set tapm   [[ord::get_db] findMaster swarl_tap]
set tapw   [$tapm getWidth]
set site   [expr {round($SW * $dbu)}]
set cl [expr {round($x0 * $dbu) + $tapw / 2}]
set cr [expr {round($x1 * $dbu) - $tapw / 2}]
set n  [expr {int(ceil(double($cr - $cl) / (($tap_dist - $SW) * $dbu))) - 1}]
set cols {}
for {set k 1} {$k <= $n} {incr k} {
  set c [expr {$cl + ($cr - $cl) * $k / ($n + 1)}]
  lappend cols [expr {round(double($c - $tapw / 2 - round($x0 * $dbu)) / $site) * $site + round($x0 * $dbu)}]
}
set ntap 0
foreach row [$block getRows] {
  set y [lindex [$row getOrigin] 1]
  foreach x $cols {
    set inst [odb::dbInst_create $block $tapm "TAP_COL_[incr ntap]"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
  }
}
puts "interior taps: [llength $cols] columns at x = [lmap x $cols {format %.2f [expr {double($x) / $dbu}]}], $ntap cells"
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

# ---------------------------------------------------------------- placement
set_routing_layers -signal Metal2-Metal5
global_placement -density [env_or PLACE_DENSITY 0.65] -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 1.0 -min_distance 0.96
global_placement -density [env_or PLACE_DENSITY 0.65]
stage global_placement
detailed_placement
optimize_mirroring
check_placement -verbose
stage detailed_placement
filler_placement {swarl_fill_x8 swarl_fill_x4 swarl_fill_x2 swarl_fill_x1}
check_placement -verbose
stage fill

# ---------------------------------------------------------------- routing
global_route -congestion_iterations 50 -verbose
stage global_route
detailed_route -output_drc $B/drt.rpt -droute_end_iter 64 -verbose 1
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
puts "STAGE total [format %.2f [expr {([clock milliseconds] - $t_all) / 1000.0}]] s"
puts $times "total [format %.2f [expr {([clock milliseconds] - $t_all) / 1000.0}]]"
close $times
