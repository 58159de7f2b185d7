# OpenROAD's antenna check on the routed block (issue 11).
#   openroad -no_init -exit block/antenna.tcl      (block/run.py, stage antenna, sets the environment)
# Environment: BLOCK_BUILD (the folder pnr.tcl wrote swarl_block.odb into), CELL_LEF (the cell LEF
#   whose antenna data must be the routed cells': lib/swarl.lef).
# Writes BLOCK_BUILD/antenna.rpt (check_antennas -verbose: every net, pin and layer with its ratios)
#   and BLOCK_BUILD/antenna_cells.lef (the cells as the routed design holds them, odb::write_lef).
# Prints one verdict line, "PASS antenna: ..." or "FAIL antenna: ...".
#
# check_antennas checks a gate only when its pin has an ANTENNAGATEAREA: on a LEF without antenna data
# it prints "Found 0 net violations" and warns of nothing (it checked nothing). So the verdict needs
# more than 0 violations: the routed design's cells carry the same antenna data as CELL_LEF (the .odb
# holds the cells as pnr.tcl read them; a read_lef after read_db is refused, ODB-0229, and would
# leave them as they were), every signal input pin on a net has ANTENNAGATEAREA and every signal
# output ANTENNADIFFAREA, and check_antennas reported every such input as a checked gate.

set B $::env(BLOCK_BUILD)
read_db $B/[expr {[info exists ::env(TOP)] ? $::env(TOP) : "swarl_block"}].odb
set block [ord::get_db_block]

# ---------------------------------------------------------------- antenna data: the LEF and the routed cells
# {macro pin} -> sorted list of "KEYWORD LAYER value" for the antenna figures of a pin
proc antenna_figures {path} {
  set figs [dict create]
  set macro "" ; set pin ""
  set f [open $path] ; set text [read $f] ; close $f
  foreach line [split $text "\n"] {
    set w [string map {";" " "} $line]
    if {[llength $w] == 0} continue
    set k [lindex $w 0]
    if {$k eq "MACRO"} { set macro [lindex $w 1] ; set pin "" ; continue }
    if {$k eq "PIN" && $macro ne ""} { set pin [lindex $w 1] ; dict set figs [list $macro $pin] {} ; continue }
    if {$k eq "END" && $pin ne "" && [lindex $w 1] eq $pin} { set pin "" ; continue }
    if {$pin ne "" && $k in {ANTENNAGATEAREA ANTENNADIFFAREA ANTENNAPARTIALMETALAREA}} {
      set layer [expr {[lindex $w 2] eq "LAYER" ? [lindex $w 3] : "-"}]
      dict lappend figs [list $macro $pin] [list $k $layer [format %.4f [lindex $w 1]]]
    }
  }
  dict for {key v} $figs { dict set figs $key [lsort $v] }
  return $figs
}
set libs [[ord::get_db] getLibs]
set lef_figs [antenna_figures $::env(CELL_LEF)]
set odb_figs [dict create]
foreach lib $libs {
  set out $B/antenna_cells.lef
  if {[llength $libs] > 1} { set out $B/antenna_cells_[$lib getName].lef }
  odb::write_lef $lib $out
  set odb_figs [dict merge $odb_figs [antenna_figures $out]]
}
# only the masters the block uses matter; a pin the LEF has and the routed cells lack is a difference too
set used [dict create]
foreach inst [$block getInsts] { dict set used [[$inst getMaster] getName] 1 }
set differ {}
foreach key [lsort -unique [concat [dict keys $odb_figs] [dict keys $lef_figs]]] {
  if {![dict exists $used [lindex $key 0]]} continue
  if {![dict exists $lef_figs $key] || ![dict exists $odb_figs $key]
      || [dict get $lef_figs $key] ne [dict get $odb_figs $key]} { lappend differ [join $key /] }
}
puts "antenna data: [dict size $lef_figs] pins in $::env(CELL_LEF), the routed cells differ on [llength $differ]\
      [lrange $differ 0 9]"

# ---------------------------------------------------------------- every signal pin of the block: has it antenna data?
set n_in 0 ; set n_out 0 ; set no_gate {} ; set no_diff {}
foreach inst [$block getInsts] {
  foreach it [$inst getITerms] {
    set net [$it getNet]
    if {$net eq "NULL" || [$net isSpecial]} continue
    set mt [$it getMTerm]
    if {[$mt getSigType] ne "SIGNAL"} continue
    set key [list [[$inst getMaster] getName] [$mt getName]]
    set f [expr {[dict exists $odb_figs $key] ? [dict get $odb_figs $key] : {}}]
    set words [lmap x $f {lindex $x 0}]
    if {[$mt getIoType] eq "INPUT"} {
      incr n_in
      if {"ANTENNAGATEAREA" ni $words || ![$mt hasDefaultAntennaModel]} { lappend no_gate [join $key /] }
    } elseif {[$mt getIoType] eq "OUTPUT"} {
      incr n_out
      if {"ANTENNADIFFAREA" ni $words} { lappend no_diff [join $key /] }
    }
  }
}
set no_gate [lsort -unique $no_gate] ; set no_diff [lsort -unique $no_diff]
puts "signal pins on nets: $n_in inputs ([llength $no_gate] cell pins without ANTENNAGATEAREA: $no_gate),\
      $n_out outputs ([llength $no_diff] cell pins without ANTENNADIFFAREA: $no_diff)"

# ---------------------------------------------------------------- check_antennas
set rpt $B/antenna.rpt
set returned [check_antennas -verbose -report_file $rpt]
set f [open $rpt] ; set text [read $f] ; close $f
set checked [regexp -all -line {^\s+Pin:\s} $text]
set violated_nets {} ; set violated_pins {}
set net "" ; set pin "" ; set layer ""
set worst 0.0 ; set worst_at ""
set lines [split $text "\n"]
for {set i 0} {$i < [llength $lines]} {incr i} {
  set l [lindex $lines $i]
  if {[regexp {^Net:\s+(\S+)} $l -> n]} { set net $n }
  if {[regexp {^\s+Pin:\s+(\S+)} $l -> p]} { set pin $p }
  if {[regexp {^\s+Layer:\s+(\S+)} $l -> ly]} { set layer $ly }
  if {[string match "*(VIOLATED)*" $l]} {
    if {$net ni $violated_nets} { lappend violated_nets $net }
    if {"$net $pin" ni $violated_pins} { lappend violated_pins "$net $pin" }
  }
  if {[regexp {ratio:\s+([-0-9.eE+]+)} $l -> have]
      && [regexp {Required ratio:\s+([-0-9.eE+]+)} [lindex $lines [expr {$i + 1}]] -> need] && $need > 0} {
    if {$have / $need > $worst} {
      set worst [expr {$have / $need}]
      set worst_at "$net $pin $layer [string trim [lindex [split $l :] 0]] [format %.2f $have] of [format %.2f $need]"
    }
  }
}
set nets_named [join [lrange $violated_nets 0 19] " "][expr {[llength $violated_nets] > 20 ? " ..." : ""}]
puts "check_antennas: $checked gate pins checked, [llength $violated_nets] nets violated ([llength $violated_pins]\
      pins; check_antennas returned $returned) $nets_named; highest ratio [format %.1f [expr {100 * $worst}]] % of its limit ($worst_at)"

set why {}
if {[llength $differ]} { lappend why "the routed cells' antenna data differ from $::env(CELL_LEF) on [llength $differ] pins (routed with another LEF?)" }
if {[llength $no_gate]} { lappend why "[llength $no_gate] cell input pins without ANTENNAGATEAREA" }
if {[llength $no_diff]} { lappend why "[llength $no_diff] cell output pins without ANTENNADIFFAREA" }
if {$checked != $n_in || $checked == 0} { lappend why "check_antennas checked $checked gate pins of the block's $n_in inputs" }
if {[llength $violated_nets] || [llength $violated_pins] || $returned != 0} {
  lappend why "[llength $violated_nets] nets with antenna violations ([llength $violated_pins] pins): $nets_named"
}
if {[llength $why]} {
  puts "FAIL antenna: [join $why {; }]"
} else {
  puts "PASS antenna: $checked gate pins of $n_in inputs checked, 0 violations; highest ratio\
        [format %.1f [expr {100 * $worst}]] % of its limit ($worst_at); report $rpt"
}
