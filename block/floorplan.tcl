# The part of the block flow that every OpenROAD script of block/ shares: read the design, make
# the floorplan (rows, tracks, I/O pins). Sourced by pnr.tcl.
# Set before sourcing: times_file (where the stage times go).
# Environment: BLOCK_BUILD (output folder), TECH_LEF, CELL_LEF, LIB (Liberty), NETLIST, SDC, TOP (the
#   design's module, default swarl_block), LIB_TCL (the library's site, rows, rails, tracks, taps and
#   fill: block/lib_swarl.tcl, the default, or block/lib_kit.tcl), CORE_W, CORE_H (core size, um;
#   rounded to sites and rows).
# Leaves for the caller: B (output folder), TOP, SITE, SW, RH (site width, row height), RAIL_W,
#   FILL_CELLS, x0 y0 x1 y1 (core, um), the procs env_or, stage, stage_total, lib_tracks, lib_taps.

proc env_or {name default} { if {[info exists ::env($name)]} { return $::env($name) } { return $default } }
set B        $::env(BLOCK_BUILD)
set TOP      [env_or TOP swarl_block]
source [env_or LIB_TCL [file join [file dirname [info script]] lib_swarl.tcl]]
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
link_design $TOP
read_sdc $::env(SDC)
stage read

# ---------------------------------------------------------------- floorplan
set x0 [expr {6 * $SW}] ; set y0 $RH
set nx [expr {int(ceil([env_or CORE_W 30] / $SW))}]
set ny [expr {int(ceil([env_or CORE_H 30] / $RH))}]
set x1 [expr {$x0 + $nx * $SW}] ; set y1 [expr {$y0 + $ny * $RH}]
initialize_floorplan -site $SITE \
  -die_area [list 0 0 [expr {$x1 + $x0}] [expr {$y1 + $y0}]] -core_area [list $x0 $y0 $x1 $y1]
lib_tracks
puts "core [format %.2f $x0],[format %.2f $y0] .. [format %.2f $x1],[format %.2f $y1]: $nx sites x $ny rows"
puts [format "CORE %s: %.3f x %.3f um, %.3f um2, %d sites x %d rows of %s" $TOP [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
        [expr {($x1 - $x0) * ($y1 - $y0)}] $nx $ny $SITE]
# (place_pins has no randomness left: its -random/-random_seed are obsolete in this OpenROAD.)
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 1.0 -min_distance 0.96
stage floorplan
