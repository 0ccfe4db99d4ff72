* tutti-pilot noise bench: input-referred noise of the LP output, 1 to 150 kHz
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc

* photodiode
IPD vpd iin DC 2.5u AC 1
CPD vpd iin 2p
RPD vpd iin 10Meg

* LP ammeter current as a voltage for .noise, 1 V/A
HLP nlp 0 VILP 1

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vres = v(xdut.xbias.ns)
wrdata bias.dat vres
noise v(nlp) ipd dec 20 500 300k
setplot noise1
let inoise = inoise_spectrum
wrdata noise.dat inoise
.endc
.end
