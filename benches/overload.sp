* tutti-pilot overload bench: 2.5 uA, a 100 us overload of 20 uA, then 2.5 uA again
.include ../spice/tutti_pilot.spice

* Gear integration: the trapezoidal rule rings from point to point on i(vilp) after large steps.
.options method=gear
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc

* photodiode, 20 uA from 50 to 150 us with 100 ns edges
IPD vpd iin PWL(0 2.5u 50u 2.5u 50.1u 20u 150u 20u 150.1u 2.5u)
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vilp) v(xdut.xbias.ns) v(vpd)
tran 20n 400u 0 50n
let ilp = i(vilp)
let target = 2.5e-6 * (time gt 150.05e-6)
let vpd = v(vpd)
wrdata overload.dat ilp target vpd
let row = vector(1)
let vres = v(xdut.xbias.ns)[length(time) - 1]
setscale row
wrdata bias.dat vres
.endc
.end
