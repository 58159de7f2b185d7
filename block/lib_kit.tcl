# The kit's sg13g2_stdcell as the block scripts see it (block/lib_swarl.tcl is Swarl's): the same
# floorplan, PDN, placement and routing scripts run on it for reports/blocks.md's comparison.
# Its site CoreSite is 0.48 x 3.78 (sg13g2_stdcell.lef), its Metal1 rails 0.44 um wide (ORFS's
# platforms/ihp-sg13g2/pdn.tcl draws its followpins at that width), and its tracks are ORFS's for the
# platform (platforms/ihp-sg13g2/make_tracks.tcl, read where ORFS lies: $FLOW_HOME).
set SITE CoreSite
set SW 0.48 ; set RH 3.78
set RAIL_W 0.44
set FILL_CELLS {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
proc lib_tracks {} {
  source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
}
# The kit's cells carry no tap cell: ORFS's platforms/ihp-sg13g2/tapcell.tcl places none either (it
# only cuts the rows). None here.
proc lib_taps {} {}
