* tutti-pilot dc bench: LP gain at 2.5 uA
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc

* photodiode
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

let iin = 2.5e-6
let ilp = i(vilp)
wrdata dc.dat iin ilp
.endc
.end
