* tutti-pilot pilot bench: 150 kHz tone of 0.3 uA on 2.5 uA through the whole circuit
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc

* photodiode with the pilot tone
IPD vpd iin DC 2.5u SIN(2.5u 0.3u 150k)
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vibp) v(xdut.xbias.ns)
tran 20n 140u 0 20n
let iin = 2.5e-6 + 0.3e-6 * sin(2 * pi * 150e3 * time)
let ibp = i(vibp)
wrdata pilot.dat iin ibp
let row = vector(1)
let vres = v(xdut.xbias.ns)[length(time) - 1]
setscale row
wrdata bias.dat vres
.endc
.end
