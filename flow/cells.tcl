# Cells of the routed logic by type

read_db $::env(FLOW_ODB)
report_cell_usage
