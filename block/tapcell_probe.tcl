# Probe (block/probes.py, `tapcell`): OpenROAD's own tapcell with its usual checkerboard, on the
# block's floorplan with the block's cells placed (no PDN, no routing: the probe is about the row
# neighbourhoods the checkerboard makes, which the kit's DRC then judges).
#   openroad -no_init -exit block/tapcell_probe.tcl      (block/probes.py sets the environment)
# Environment: as pnr.tcl (BLOCK_BUILD is the probe's own folder), and TAP_PITCH (um: tap.pitch of
#   tech/swarl7t.tech, the largest centre-to-centre distance of two taps in a row).
# Writes BLOCK_BUILD/tapcell_probe.def, tapcell_times.txt.

# read, floorplan, tracks, pins: the block's own (pnr.tcl sources the same file)
set times_file $::env(BLOCK_BUILD)/tapcell_times.txt
source [file join [file dirname [info script]] floorplan.tcl]

# ---------------------------------------------------------------- taps: tapcell alone
# swarl_tap as tap and endcap. tapcell's -distance is the step of its checkerboard: in a row its
# taps stand 2 x distance apart (rounded down to the tap width), the next row's are shifted by
# distance (the top and bottom rows get taps every distance). Half of tap.pitch thus keeps every
# row's taps within tap.pitch of each other, the same in-row rule as pnr.tcl's columns (half of it
# plus the tap width below LU.a/LU.b = 20 um), without counting on taps of the rows above or below.
set tap_pitch $::env(TAP_PITCH)
tapcell -tapcell_master swarl_tap -endcap_master swarl_tap -distance [expr {$tap_pitch / 2.0}] \
  -tap_prefix TAP_ -endcap_prefix TAPEND_
stage tapcell

# ---------------------------------------------------------------- placement: the block's own
source [file join [file dirname [info script]] place.tcl]

write_def $B/tapcell_probe.def
stage write
stage_total
