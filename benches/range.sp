* tutti-pilot range bench: output currents with the pins at their lowest rated voltages
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc

* photodiode of the loaded copy
IPD vpd iin DC 2.5u
CPD vpd iin 2p
RPD vpd iin 10Meg

* a second copy with ilp held at 1.0 V and ibp at 0.75 V
IPD2 vpd2 iin2 DC 2.5u
CPD2 vpd2 iin2 2p
RPD2 vpd2 iin2 10Meg
VFLP flp ilp2 0
VLPLOW flp 0 1.0
VFBP fbp ibp2 0
VBPLOW fbp 0 0.75

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot
* The copy is the pin-mode circuit without the tuning logic, the replica and the detector, because
* a second instance of the logic's Verilator library in one run crashed ngspice. In pin mode the
* logic holds code and active at 0 and the other two are switched off.
XTRIM2 vdd vss trim0 trim1 trim2 vss vss vss vss vss vss vss vss
+ tcode20 tcode21 tcode22 tcode23 tcode24 tcode25 tcode26
+ row20 row21 row22 row23 row24 row25 row26 row27
+ col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col210 col211 col212 col213 col214 col215 tutti_trim
XBIAS2 vdd vss row20 row21 row22 row23 row24 row25 row26 row27
+ col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col210 col211 col212 col213 col214 col215
+ vbn2 vbp2 vcg2 vbx2 vbpr2 nb2 nb2 alive2 tutti_bias
XCORE2 vdd vss vbn2 vbp2 vcg2 vbx2 iin2 vpd2 ibp2 ilp2 d22 d22 g32 tutti_core
CTC20 tcode20 0 10f
CTC21 tcode21 0 10f
CTC22 tcode22 0 10f
CTC23 tcode23 0 10f
CTC24 tcode24 0 10f
CTC25 tcode25 0 10f
CTC26 tcode26 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ilp_load = i(vilp)
let ilp_low = i(vflp)
let ibp_load = i(vibp)
let ibp_low = i(vfbp)
wrdata range.dat ilp_load ilp_low ibp_load ibp_low

let row = vector(2)
let vres = vector(2)
let vres[0] = v(xdut.xbias.ns)
let vres[1] = v(xbias2.ns)
setscale row
wrdata bias.dat vres
.endc
.end
