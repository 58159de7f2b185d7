# The same constraints for a block of the kit's sg13g2_stdcell (reports/blocks.md), written by hand to match
# block/constraints.toml ([library.kit]: only the driving cell differs from block.sdc; the spec has the
# source of every figure); tests/test_constraints.py names any value here that differs from it.
# One SDC for the typ, slow and fast corners (the spec's period is the same at all three).
# The blocks are combinational: a virtual clock times input-to-output paths.
create_clock -name vclk -period 2.0
set_clock_uncertainty 0.0 [get_clocks vclk]
# 20 % of the period each way (the kit flow's IO_DELAY_CONSTRAINT 20)
set_input_delay 0.4 -clock vclk [all_inputs]
set_output_delay 0.4 -clock vclk [all_outputs]
# inputs driven by the kit's x4 buffer (its flow's SYNTH_DRIVING_CELL)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# two inverter inputs on every output
set_load 0.005 [all_outputs]
# on-chip variation (the kit flow's TIME_DERATING_CONSTRAINT 5 %)
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
# design limits: the Liberty's default_max_transition, the kit's x1 max_capacitance, the kit flow's
# MAX_FANOUT_CONSTRAINT (the Liberty's default_fanout_load is 1: one per input)
set_max_transition 2.5074 [current_design]
set_max_capacitance 0.3 [current_design]
set_max_fanout 10 [current_design]
