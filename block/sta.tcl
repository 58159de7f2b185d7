# Post-route timing of swarl_block with OpenSTA:  sta -no_init -exit block/sta.tcl
# Environment: LIB (Liberty of the corner), NETLIST (block/swarl_block.v: placement and routing
# change no logic, so instance and net names are the routed design's), SDC, SPEF (optional; the
# routed parasitics from OpenRCX), CORNER (a name for the report).
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design swarl_block
read_sdc $::env(SDC)
if {[info exists ::env(SPEF)] && $::env(SPEF) ne ""} {
  read_spef $::env(SPEF)
  report_parasitic_annotation
}
puts "CORNER $::env(CORNER) LIB $::env(LIB)"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3
set worst [sta::worst_slack -max]
if {$worst > 1e20} {
  puts "WORST $::env(CORNER): NO constrained path"
} else {
  set arrival [expr {2.0 - $worst}]
  puts [format "WORST %s: longest path %.3f ns (slack %.3f ns against the 2.0 ns virtual clock)" $::env(CORNER) $arrival $worst]
}
