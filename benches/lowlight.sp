* tutti-pilot low-light bench: input step from zero to 0.5 uA
.include ../spice/tutti_pilot.spice

* Gear integration: the trapezoidal rule rings from point to point on i(vilp) after the input
* step, as it does after a supply ramp by up to 0.45 uA on the extracted core, while the mean is right.
.options method=gear
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc

* photodiode, dark until 50 us, then 0.5 uA with a 100 ns edge
IPD vpd iin PWL(0 0 50u 0 50.1u 0.5u)
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vilp) v(xdut.xbias.ns)
tran 20n 250u 0 50n
let ilp = i(vilp)
let iin = 0.5e-6 * (time gt 50.05e-6)
wrdata lowlight.dat ilp iin
let row = vector(1)
let vres = v(xdut.xbias.ns)[length(time) - 1]
setscale row
wrdata bias.dat vres
.endc
.end
