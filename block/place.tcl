# Placement of the block's cells between the taps already placed: global placement (pins placed
# again once the cells have positions), detailed placement, mirroring, fill (the library's FILL_CELLS).
# Sourced by pnr.tcl after floorplan.tcl and the taps. Environment: PLACE_DENSITY (0.65).
# No step here draws random numbers (OpenROAD's global and detailed placement are deterministic;
# improve_placement, the one placer command with a -random_seed, is not used).
set_routing_layers -signal Metal2-Metal5
global_placement -density [env_or PLACE_DENSITY 0.65] -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 1.0 -min_distance 0.96
global_placement -density [env_or PLACE_DENSITY 0.65]
stage global_placement
detailed_placement
optimize_mirroring
check_placement -verbose
stage detailed_placement
filler_placement $FILL_CELLS
check_placement -verbose
stage fill
