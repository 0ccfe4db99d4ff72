* tutti-pilot tuned supply bench: the replica's LP phase at a held code, for the code the loop holds
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/tutti_pilot.spice
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/pins.inc
.include @ROOT@/benches/loads.inc

IPD vpd iin DC 2.5u
CPD vpd iin 2p
RPD vpd iin 10Meg

* The held code drives the decoder through 1 kohm, and the calibration source's mean and its ac
* stand in for the steered current at the replica's X1, as in the replica bench.
@CODE_SOURCES@
VTEN tune_en_src 0 {vdd}
RTEN tune_en_src tune_en 1k
VLOW low 0 0
VHIGH high 0 {vdd}

XTRIM vdd vss trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6 active
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6
+ row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 tutti_trim
XBIAS vdd vss row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vbn vbp vcg vbx vbpr nb nb alive tutti_bias
XCORE vdd vss vbn vbp vcg vbx iin vpd ibp ilp d2 d2 g3 tutti_core
XREPLICA vdd vss vbn vbpr vcg vbx low tune_en lpr room tutti_replica
VLPR lprd lpr 0
XPD vdd vss vbpr tune_en lprd low high low fast slow tutti_pd
IREP vdd xreplica.x1 DC 1.25u AC 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1meg
let re = real(i(vlpr))
let im = imag(i(vlpr))
wrdata @TABLE@ re im
.endc
.end
