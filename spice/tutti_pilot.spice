* tutti-pilot top level: bias, trim decoder and filter core

.include tutti_bias.spice
.include tutti_trim.spice
.include tutti_core.spice

.subckt tutti_pilot vdd vss iin vpd ibp ilp trim0 trim1 trim2
XTRIM vdd vss trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tutti_trim
XBIAS vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbn vbp vcg vbx nb nb tutti_bias
XCORE vdd vss vbn vbp vcg vbx iin vpd ibp ilp d2 d2 g3 tutti_core
.ends tutti_pilot
