# Worst slack of the routed decoder at one corner

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)

# Parasitics come from the flow's own extraction. An extract_parasitics in this session would
# not reach the timer without a write and read of the SPEF.
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_worst_slack -max -digits 4

# Hold is timed only where a register exists. The count goes out first, so a register without
# a hold line fails the read of this log.
set registers [llength [all_registers]]
puts "registers $registers"
if {$registers > 0} {
    report_worst_slack -min -digits 4
}
