* tutti_core, extracted by Magic
.subckt tutti_core vdd vss
.ends
