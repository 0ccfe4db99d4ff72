* extracted core with the schematic bias and decoder, wired as in tutti_pilot in pin mode
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/pins.inc
.include @ROOT@/benches/loads.inc

XTRIM vdd vss trim0 trim1 trim2 vss vss vss vss vss vss vss vss
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6
+ row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 tutti_trim
XBIAS vdd vss row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vbn vbp vcg vbx vbpr nb nb alive tutti_bias
XCORE vdd vss vbn vbp vcg vbx iin vpd ibp ilp d2 d2 g3 tutti_core
