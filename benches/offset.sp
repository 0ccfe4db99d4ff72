* tutti-pilot offset bench: LP output at 1 and 4 uA for the input-referred intercept
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc

* photodiode
IPD vpd iin DC 1u
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i1 = i(vilp)
let b1 = v(xdut.xbias.ns)
set ilp1 = "$&i1"
set vres1 = "$&b1"
alter ipd dc = 4u
op
let i4 = i(vilp)
let b4 = v(xdut.xbias.ns)
set ilp4 = "$&i4"
set vres4 = "$&b4"

let row = vector(2)
let iin = vector(2)
let ilp = vector(2)
let vres = vector(2)
let iin[0] = 1e-6
let iin[1] = 4e-6
let ilp[0] = $ilp1
let ilp[1] = $ilp4
let vres[0] = $vres1
let vres[1] = $vres4
setscale row
wrdata offset.dat iin ilp
wrdata bias.dat vres
.endc
.end
