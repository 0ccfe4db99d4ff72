* tutti-pilot tuned bench: main filter at the held code, signal and supply ac
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/tutti_pilot.spice
.include @ROOT@/benches/pins.inc
.include @ROOT@/benches/loads.inc

* IP supply through 1 ohm, the ac source of the supply run
VDD vdd_src 0 DC {vdd} AC 0
RDD vdd_src vdd 1
VSS vss 0 0

* photodiode, the ac source of the signal run
IPD vpd iin DC 2.5u AC 1
CPD vpd iin 2p
RPD vpd iin 10Meg

* The held code and active drive the decoder through 1 kohm, as the logic's outputs would, and the
* replica and detector sit at their bias with tune_en high, cal low and the integrators held in reset.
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
XPD vdd vss vbpr tune_en lpr low high low fast slow tutti_pd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vres = v(xbias.ns)
wrdata bias.dat vres
let room = v(room)
wrdata room.dat room

ac dec 40 20k 1meg
let lp = mag(i(vilp))
let bp = mag(i(vibp))
wrdata held.dat lp bp

alter ipd ac = 0
alter vdd ac = 1
ac dec 20 1e3 10e6
let ilp = mag(i(vilp))
let ibp = mag(i(vibp))
wrdata psrr.dat ilp ibp
.endc
.end
