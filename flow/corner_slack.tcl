# Worst setup and hold slack of the routed logic at one corner

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Parasitics come from the flow's own extraction. An extract_parasitics in this session would
# not reach the timer without a write and read of the SPEF.
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

# Open outputs
# An output that drives nothing (an unused adder sum, a tie cell's spare side, a clock tree's dummy
# load) has no parasitics and shows above as an unannotated driver.
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        if {![$iterm isOutputSignal]} {
            continue
        }
        set net [$iterm getNet]
        if {$net eq "NULL" || ([llength [$net getITerms]] == 1 && [llength [$net getBTerms]] == 0)} {
            puts "open output [$inst getName]/[[$iterm getMTerm] getName]"
        }
    }
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
puts "registers [llength [all_registers]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
