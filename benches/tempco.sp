* tutti-pilot tempco bench: LP response at -40, 27 and 105 C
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

* -40 C
option temp = -40
op
let vr = v(xdut.xbias.ns)
set vres_m40 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata tempco_m40.dat lp

* 27 C
option temp = 27
op
let vr = v(xdut.xbias.ns)
set vres_27 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata tempco_27.dat lp

* 105 C
option temp = 105
op
let vr = v(xdut.xbias.ns)
set vres_105 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata tempco_105.dat lp

let row = vector(3)
let vres = vector(3)
let vres[0] = $vres_m40
let vres[1] = $vres_27
let vres[2] = $vres_105
setscale row
wrdata bias.dat vres
.endc
.end
