* extracted core with the schematic bias and decoder, wired as in tutti_pilot
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/pins.inc
.include @ROOT@/benches/loads.inc

XTRIM vdd vss trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tutti_trim
XBIAS vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbn vbp vcg vbx nb nb tutti_bias
XCORE vdd vss vbn vbp vcg vbx iin vpd ibp ilp d2 d2 g3 tutti_core
