* tutti-pilot trim bench: LP response at each of the eight codes, 2.5 uA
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
let vsup = v(vdd_src)
set vsup = "$&vsup"

* code 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
op
let vr = v(xdut.xbias.ns)
set vres0 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata trim_0.dat lp

* code 1
alter vt0 dc = $vsup
alter vt1 dc = 0
alter vt2 dc = 0
op
let vr = v(xdut.xbias.ns)
set vres1 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata trim_1.dat lp

* code 2
alter vt0 dc = 0
alter vt1 dc = $vsup
alter vt2 dc = 0
op
let vr = v(xdut.xbias.ns)
set vres2 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata trim_2.dat lp

* code 3
alter vt0 dc = $vsup
alter vt1 dc = $vsup
alter vt2 dc = 0
op
let vr = v(xdut.xbias.ns)
set vres3 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata trim_3.dat lp

* code 4
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vsup
op
let vr = v(xdut.xbias.ns)
set vres4 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata trim_4.dat lp

* code 5
alter vt0 dc = $vsup
alter vt1 dc = 0
alter vt2 dc = $vsup
op
let vr = v(xdut.xbias.ns)
set vres5 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata trim_5.dat lp

* code 6
alter vt0 dc = 0
alter vt1 dc = $vsup
alter vt2 dc = $vsup
op
let vr = v(xdut.xbias.ns)
set vres6 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata trim_6.dat lp

* code 7
alter vt0 dc = $vsup
alter vt1 dc = $vsup
alter vt2 dc = $vsup
op
let vr = v(xdut.xbias.ns)
set vres7 = "$&vr"
ac dec 40 1k 1meg
let lp = mag(i(vilp))
wrdata trim_7.dat lp

let row = vector(8)
let vres = vector(8)
let vres[0] = $vres0
let vres[1] = $vres1
let vres[2] = $vres2
let vres[3] = $vres3
let vres[4] = $vres4
let vres[5] = $vres5
let vres[6] = $vres6
let vres[7] = $vres7
setscale row
wrdata bias.dat vres
.endc
.end
