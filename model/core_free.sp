* model bench: operating point, MN5 law, LP and BP response of the transistors
.include @HEADER@
.include @NETLIST@
.include core.inc

* photodiode
IPD vpd iin DC @IIN@ AC 1
CPD vpd iin 2p
RPD vpd iin 10Meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vres = v(xbias.ns)
wrdata bias.dat vres
let v1 = v(iin)
let v2 = v(xcore.x2)
let ilp = i(vilp)
let ibp = i(vibp)
wrdata op.dat v1 v2 ilp ibp

* MN5 through the closed loop: ilp is half its current above I_Q
dc ipd @SWEEP5@
let v2 = v(xcore.x2)
let ilp = i(vilp)
wrdata law5.dat v2 ilp

ac dec 20 100 1e9
let lp = mag(i(vilp))
let bp = mag(i(vibp))
wrdata lp.dat lp bp
.endc
.end
