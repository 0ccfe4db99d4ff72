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
XLOW vdd vss iin2 vpd2 ibp2 ilp2 trim0 trim1 trim2 refclk tune_en locked2
+ tcode20 tcode21 tcode22 tcode23 tcode24 tcode25 tcode26 tutti_pilot
CLOCKED2 locked2 0 10f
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
let vres[1] = v(xlow.xbias.ns)
setscale row
wrdata bias.dat vres
.endc
.end
