# Tuning logic and ladder decoder on refclk

current_design tutti_logic

create_clock -name refclk -period 52.08 [get_ports refclk]

# The benches drive refclk through 1 kohm with 1 ns edges
set_input_transition 1.0 [get_ports refclk]

set data_inputs [get_ports {tune_en alive trim[*] fast slow room}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs

# Input and output budgets
set_input_delay -max 5.0 -clock refclk $data_inputs
set_input_delay -min 1.0 -clock refclk $data_inputs
set_output_delay -max 5.0 -clock refclk [all_outputs]
set_output_delay -min 1.0 -clock refclk [all_outputs]

# Output loads
# run_flow.py computes the ladder loads from the kit at each corner and passes every load in pF,
# so a bare read of this file fails.
set_load $::env(TUTTI_ROW_LOAD_PF) [get_ports row[*]]
set_load $::env(TUTTI_COLUMN_LOAD_PF) [get_ports col[*]]
set_load $::env(TUTTI_CONTROL_LOAD_PF) [get_ports {cal win rst strobe}]
set_load $::env(TUTTI_PIN_LOAD_PF) [get_ports {locked tcode[*]}]
