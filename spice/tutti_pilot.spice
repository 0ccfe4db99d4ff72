* tutti-pilot top level: bias, tuning logic and decoder, filter core, replica and detector

.include tutti_bias.spice
.include tutti_trim.spice
.include tutti_tune.spice
.include tutti_core.spice
.include tutti_replica.spice
.include tutti_pd.spice

.subckt tutti_pilot vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6

XTUNE vdd vss refclk tune_en alive trim0 trim1 trim2 fast slow room cal win rst strobe
+ code0 code1 code2 code3 code4 code5 code6 active locked tutti_tune
XTRIM vdd vss trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6 active
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6
+ row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 tutti_trim
XBIAS vdd vss row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vbn vbp vcg vbx vbpr nb nb alive tutti_bias
XCORE vdd vss vbn vbp vcg vbx iin vpd ibp ilp d2 d2 g3 tutti_core

* tuned mode only: replica and detector draw nothing while tune_en is low
XREPLICA vdd vss vbn vbpr vcg vbx cal tune_en lpr room tutti_replica
XPD vdd vss vbpr tune_en lpr win rst strobe fast slow tutti_pd
.ends tutti_pilot
