# Antenna check of the routed decoder

read_db $::env(FLOW_ODB)
check_antennas
