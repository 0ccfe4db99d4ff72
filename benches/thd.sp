* tutti-pilot thd bench: 10 kHz, 0.7 uA rms on 2.5 uA
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc
.options reltol=1e-4 abstol=1e-13

* photodiode, 0.99 uA peak
IPD vpd iin DC 2.5u SIN(2.5u 0.99u 10k)
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vilp) v(xdut.xbias.ns)
tran 0.5u 1.3m 0 0.5u
let ilp = i(vilp)
wrdata thd.dat ilp
let row = vector(1)
let vres = v(xdut.xbias.ns)[length(time) - 1]
setscale row
wrdata bias.dat vres
.endc
.end
