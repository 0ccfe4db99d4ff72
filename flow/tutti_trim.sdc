# Input to output budget of the trim decoder

current_design tutti_trim

# The decoder is static and combinational, with no clock and no register. Its code is either
# held on the pins or launched by a register of the host's 19.2 MHz domain, so we time it
# against a virtual clock of that period. A code change must turn its tap switch on within half
# a period, well before the host can launch the next code.
create_clock -name trim_clock -period 52.08

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Select loads
# Each select drives exactly one tap switch gate of the bias ladder. run_flow.py computes that
# gate's charge from the kit for each corner and passes it in pF, so a bare read of this file fails.
set_load $::env(TUTTI_SELECT_LOAD_PF) [all_outputs]

# Budget
# The host gets 10 ns for its clock-to-output and the route to the trim pins. The 26.04 ns kept
# at the outputs cover the route across the die to the ladder, which the flow does not see.
set_input_delay 10.0 -clock trim_clock [all_inputs]
set_output_delay 26.04 -clock trim_clock [all_outputs]

# No register in the decoder, so there is no hold check
set_false_path -hold -from [all_inputs] -to [all_outputs]
