* tutti-pilot drawn core alone: LP DC gain at 2.5 uA, bias and decoder as schematic
.include ../spice/tutti_pilot.spice
.include ../benches/supply.inc
.include ../benches/pins.inc
.include ../benches/pinmode.inc
.include ../benches/loads.inc

* photodiode
IPD vpd iin DC 2.5u
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
op
let core_lp_gain_db = 20 * log10(i(vilp) / 2.5e-6)
print core_lp_gain_db
.endc
.end
