* tutti-pilot photocurrent bench: LP and BP response at 0, 0.5, 2.5 and 5 uA
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc

* photodiode
IPD vpd iin DC 0 AC 1
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* dark
alter ipd dc = 0
op
let vr = v(xdut.xbias.ns)
set vres0 = "$&vr"
ac dec 40 100 10meg
let lp = mag(i(vilp))
let bp = mag(i(vibp))
wrdata photocurrent_0ua.dat lp bp

* 0.5 uA
alter ipd dc = 0.5u
op
let vr = v(xdut.xbias.ns)
set vres1 = "$&vr"
ac dec 40 100 10meg
let lp = mag(i(vilp))
let bp = mag(i(vibp))
wrdata photocurrent_0p5ua.dat lp bp

* 2.5 uA
alter ipd dc = 2.5u
op
let vr = v(xdut.xbias.ns)
set vres2 = "$&vr"
ac dec 40 100 10meg
let lp = mag(i(vilp))
let bp = mag(i(vibp))
wrdata photocurrent_2p5ua.dat lp bp

* 5 uA
alter ipd dc = 5u
op
let vr = v(xdut.xbias.ns)
set vres3 = "$&vr"
ac dec 40 100 10meg
let lp = mag(i(vilp))
let bp = mag(i(vibp))
wrdata photocurrent_5ua.dat lp bp

let row = vector(4)
let vres = vector(4)
let vres[0] = $vres0
let vres[1] = $vres1
let vres[2] = $vres2
let vres[3] = $vres3
setscale row
wrdata bias.dat vres
.endc
.end
