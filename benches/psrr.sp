* tutti-pilot supply rejection bench: ilp and ibp current per volt of ac on the IP's vdd, at 2.5 uA
.include ../spice/tutti_pilot.spice
.include pins.inc
.include pinmode.inc
.include loads.inc

* IP supply through 1 ohm, carrying the ac; the next-stage loads keep their own quiet supply
VDD vdd_src 0 DC {vdd} AC 1
RDD vdd_src vdd 1
VSS vss 0 0

* photodiode, dc only
IPD vpd iin DC 2.5u
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vres = v(xdut.xbias.ns)
wrdata bias.dat vres

ac dec 20 1e3 10e6
let ilp = mag(i(vilp))
let ibp = mag(i(vibp))
wrdata psrr.dat ilp ibp
.endc
.end
