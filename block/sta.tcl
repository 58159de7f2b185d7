# Post-route timing of swarl_block with OpenSTA:  sta -no_init -exit block/sta.tcl
# Environment: LIB (Liberty of the corner), NETLIST (block/swarl_block.v: placement and routing
# change no logic, so instance and net names are the routed design's), SDC, SPEF (optional; the
# routed parasitics from OpenRCX), CORNER (a name for the report). block/run.py takes each corner's
# Liberty, SDC and RC from block/constraints.toml.
# Prints, besides OpenSTA's reports, two lines that flow/unmet.py reads:
#   WORST <corner>: longest path A ns (slack S ns against the P ns clock C; ...)
#   LIMITS <corner>: max_transition N violations, max_capacitance N violations, max_fanout N violations (...)
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design [expr {[info exists ::env(TOP)] ? $::env(TOP) : "swarl_block"}]
read_sdc $::env(SDC)
if {[info exists ::env(SPEF)] && $::env(SPEF) ne ""} {
  read_spef $::env(SPEF)
  report_parasitic_annotation
}
set spef [expr {[info exists ::env(SPEF)] ? $::env(SPEF) : ""}]
puts "CORNER $::env(CORNER) LIB $::env(LIB) SDC $::env(SDC) SPEF $spef"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3

# ---------------------------------------------------------------- worst slack against the SDC's clock
set corner $::env(CORNER)
set clocks [all_clocks]
set worst [sta::worst_slack -max]
if {$worst > 1e20 || [llength $clocks] == 0} {
  puts "WORST $corner: NO constrained path"
} else {
  set clk [lindex $clocks 0]
  set period [get_property $clk period]
  set pe [lindex [find_timing_paths -path_delay max -group_path_count 1] 0]
  set arrival [sta::time_sta_ui [$pe data_arrival_time]]
  set required [sta::time_sta_ui [$pe data_required_time]]
  puts [format "WORST %s: longest path %.3f ns (slack %.3f ns against the %.3f ns clock %s; required %.3f ns, input and output delays included)" \
          $corner $arrival $worst $period [get_full_name $clk] $required]
}

# ---------------------------------------------------------------- design limits
# OpenSTA's checks of the SDC's set_max_transition/_capacitance/_fanout (and the Liberty's own pin
# limits, the tighter of the two).
report_check_types -max_slew -max_capacitance -max_fanout -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
set n_slew [sta::max_slew_violation_count]
set n_cap [sta::max_capacitance_violation_count]
set n_fo [sta::max_fanout_violation_count]
# the largest fanout (for the report): OpenSTA sums the loads' fanout_load, which the Liberty sets to 1
# on every input (default_fanout_load, as the kit's); a block output port counts 0
set fo_max 0
set fo_net ""
foreach net [get_nets *] {
  set loads 0
  foreach pin [get_pins -quiet -of_objects $net] {
    if {[get_property $pin direction] eq "input"} { incr loads }
  }
  if {$loads > $fo_max} {
    set fo_max $loads
    set fo_net [get_full_name $net]
  }
}
set fo_limit [sta::max_fanout_check_limit]
if {$fo_limit > 1e20} {
  puts "LIMITS $corner: no max_fanout limit set (set_max_fanout missing from $::env(SDC))"
} else {
  puts [format "LIMITS %s: max_transition %d violations, max_capacitance %d violations, max_fanout %d violations (fanout limit %g; largest fanout %d, net %s)" \
          $corner $n_slew $n_cap $n_fo $fo_limit $fo_max $fo_net]
}
