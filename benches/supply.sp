* tutti-pilot supply bench: vdd current of the IP at 2.5 uA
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
save i(vdd) v(xdut.xbias.ns)
tran 0.1u 100u 0 0.1u
let idd = -i(vdd)
wrdata supply.dat idd
let row = vector(1)
let vres = v(xdut.xbias.ns)[length(time) - 1]
setscale row
wrdata bias.dat vres
.endc
.end
