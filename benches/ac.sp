* tutti-pilot ac bench: LP and BP response at 2.5 uA
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include loads.inc

* photodiode
IPD vpd iin DC 2.5u AC 1
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iref = i(vibp)
wrdata bias.dat iref

ac dec 20 100 1e9
let lp = mag(i(vilp))
let bp = mag(i(vibp))
let g3 = mag(v(xdut.g3)/v(iin))
wrdata ac.dat lp bp g3
.endc
.end
