# Input to output budget of the trim decoder

current_design tutti_trim

# The decoder has no clock. A virtual one times every pin.
create_clock -name trim_clock -period 10.0

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Zero min delays leave the decoder's own shortest path as the hold budget.
set_input_delay -max 2.0 -clock trim_clock [all_inputs]
set_input_delay -min 0.0 -clock trim_clock [all_inputs]
set_output_delay -max 2.0 -clock trim_clock [all_outputs]
set_output_delay -min 0.0 -clock trim_clock [all_outputs]
