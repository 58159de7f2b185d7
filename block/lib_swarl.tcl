# The library as the block scripts see it: Swarl's 7-track row (sourced by floorplan.tcl, pnr.tcl and
# place.tcl through LIB_TCL; block/lib_kit.tcl is the same for the kit's sg13g2_stdcell, so both
# libraries go through the same scripts with the same constraints).
# Sites 0.48 (the Metal2 pitch) and rows 2.94 (7 x 0.42, the Metal1/3/5 pitch): the core's corner
# sits on both grids, so every cell edge is on a Metal2 track and every row on Metal1/3 tracks.
set SITE Swarl7tSite
set SW 0.48 ; set RH 2.94
# the Metal1 rails of the cells (row.rail_width of tech/swarl7t.tech: 0.30 um)
set RAIL_W 0.30
set FILL_CELLS {swarl_fill_x8 swarl_fill_x4 swarl_fill_x2 swarl_fill_x1}
proc lib_tracks {} {
  foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  }
}
# Taps: OpenROAD's tapcell as it comes. swarl_tap as tap and endcap, tapcell's own checkerboard. Its
# -distance is the checkerboard's step: in a row its taps stand 2 x distance apart (rounded down to the
# tap width), the next row's are shifted by distance. Half of TAP_PITCH (tech/swarl7t.tech tap.pitch:
# half of it plus the tap width stays below LU.a/LU.b = 20 um) keeps every row's taps within tap.pitch
# of each other. The tap cell stands beside, above or below any cell at any offset (docs/row.md;
# tests/test_abutment.py).
proc lib_taps {} {
  set tap_pitch $::env(TAP_PITCH)
  tapcell -tapcell_master swarl_tap -endcap_master swarl_tap -distance [expr {$tap_pitch / 2.0}] \
    -tap_prefix TAP_ -endcap_prefix TAPEND_
}
