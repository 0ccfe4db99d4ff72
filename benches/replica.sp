* tutti-pilot replica bench: replica against the main filter, and the calibration tone in the main ibp
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include loads.inc

* photodiode
IPD vpd iin DC 2.5u AC 1
CPD vpd iin 2p
RPD vpd iin 10Meg

* Tuned-mode fixture at the pin code: the decoder's code and active inputs at 0, tune_en high, the
* calibration source steered to its dump and the detector's integrators held in reset.
VTEN tune_en_src 0 {vdd}
RTEN tune_en_src tune_en 1k
VLOW low 0 0
VHIGH high 0 {vdd}

XTRIM vdd vss trim0 trim1 trim2 low low low low low low low low
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6
+ row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 tutti_trim
XBIAS vdd vss row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vbn vbp vcg vbx vbpr nb nb alive tutti_bias
XCORE vdd vss vbn vbp vcg vbx iin vpd ibp ilp d2 d2 g3 tutti_core
XREPLICA vdd vss vbn vbpr vcg vbx low tune_en lpr room tutti_replica
VLPR lprd lpr 0
XPD vdd vss vbpr tune_en lprd low high low fast slow tutti_pd

* The mean calibration current and its ac stand in for the steered source at the replica's X1.
IREP vdd xreplica.x1 DC 1.25u AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vres = v(xbias.ns)
wrdata bias.dat vres

ac dec 40 10k 1meg
let re = real(i(vilp))
let im = imag(i(vilp))
wrdata main.dat re im

alter ipd ac = 0
alter irep ac = 1
ac dec 40 10k 1meg
let re = real(i(vlpr))
let im = imag(i(vlpr))
let ibp = mag(i(vibp))
wrdata replica.dat re im ibp
.endc
.end
