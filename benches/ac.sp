* tutti-pilot ac bench: LP and BP response at 2.5 uA
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc

* photodiode
IPD vpd iin DC 2.5u AC 1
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

ac dec 20 100 1e9
let lp = mag(i(vilp))
let bp = mag(i(vibp))
let g3 = mag(v(xdut.g3)/v(iin))
wrdata ac.dat lp bp g3
.endc
.end
