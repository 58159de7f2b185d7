# The part of the block flow that every OpenROAD script of block/ shares: read the design, make
# the floorplan (rows, tracks, I/O pins). Sourced by pnr.tcl (the block) and tapcell_probe.tcl.
# Set before sourcing: times_file (where the stage times go).
# Environment: BLOCK_BUILD (output folder), TECH_LEF, CELL_LEF, LIB (Liberty), NETLIST, SDC,
#   CORE_W, CORE_H (core size, um; rounded to sites and rows).
# Leaves for the caller: B (output folder), SW, RH (site width, row height), x0 y0 x1 y1 (core, um),
#   the procs env_or, stage and stage_total.

proc env_or {name default} { if {[info exists ::env($name)]} { return $::env($name) } { return $default } }
set B        $::env(BLOCK_BUILD)
set times    [open $times_file w]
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
proc stage_total {} {
  set s [format %.2f [expr {([clock milliseconds] - $::t_all) / 1000.0}]]
  puts "STAGE total $s s"
  puts $::times "total $s"
  close $::times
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
# (place_pins has no randomness left: its -random/-random_seed are obsolete in this OpenROAD.)
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 1.0 -min_distance 0.96
stage floorplan
