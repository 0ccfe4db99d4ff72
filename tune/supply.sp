* tutti-pilot tuned supply bench: current of the IP's vdd at the held code, with refclk running
.include @HEADER@
.include @NETLIST@
.include top.inc

* The tuning logic runs on refclk and drives the replica and the detector, while the decoder takes
* the held code from sources, so the current is that of the locked state.
.param period = {1 / 19.2e6}
VREF refclk_src 0 PULSE(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
RREF refclk_src refclk 1k
CREF refclk 0 5f
VTEN tune_en_src 0 {vdd}
RTEN tune_en_src tune_en 1k
CTEN tune_en 0 5f
@CODE_SOURCES@

XTUNE vdd vss refclk tune_en alive trim0 trim1 trim2 fast slow room cal win rst strobe
+ logic0 logic1 logic2 logic3 logic4 logic5 logic6 logic_active locked tutti_tune
CLOCKED locked 0 50f
CTC0 tcode0 0 10f
CTC1 tcode1 0 10f
CTC2 tcode2 0 10f
CTC3 tcode3 0 10f
CTC4 tcode4 0 10f
CTC5 tcode5 0 10f
CTC6 tcode6 0 10f
XTRIM vdd vss trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6 active
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6
+ row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 tutti_trim
XBIAS vdd vss row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vbn vbp vcg vbx vbpr nb nb alive tutti_bias
XCORE vdd vss vbn vbp vcg vbx iin vpd ibp ilp d2 d2 g3 tutti_core
XREPLICA vdd vss vbn vbpr vcg vbx cal tune_en lpr room tutti_replica
XPD vdd vss vbpr tune_en lpr win rst strobe fast slow tutti_pd

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save i(vdd) v(xbias.ns)
tran 2n @STOP@ 0 10n
let idd = -i(vdd)
wrdata idd.dat idd
let row = vector(1)
let vres = v(xbias.ns)[length(time) - 1]
setscale row
wrdata bias.dat vres
.endc
.end
