* tutti-pilot startup bench: supply ramps of 1 us and 1 ms from zero, 2.5 uA of light
.include ../spice/tutti_pilot.spice

* Gear integration: the trapezoidal rule rings from point to point on i(vilp) after the supply
* ramp, by up to 0.45 uA on the extracted core, while the mean is right.
.options method=gear
.param ramp = 1u

* supply, ramped from zero through 1 ohm; the load supply follows it
VDD vdd_src 0 PWL(0 0 {ramp} {vdd})
RDD vdd_src vdd 1
VSS vss 0 0
VLOAD vload 0 PWL(0 0 {ramp} {vdd})

* trim pins follow the supply, as a driven 3'b100
VT0 trim0_src 0 0
VT1 trim1_src 0 0
VT2 trim2_src 0 PWL(0 0 {ramp} {vdd})
RT0 trim0_src trim0 1k
RT1 trim1_src trim1 1k
RT2 trim2_src trim2 1k

* refclk and tune_en held low, logic outputs into pad loads
.include pinmode.inc

* next-stage loads
VILP ldlp ilp 0
XMLP ldlp ldlp vload vload sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
VIBP ldbp ibp 0
XMBP ldbp ldbp vload vload sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* photodiode
IPD vpd iin DC 2.5u
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vilp) v(xdut.xbias.ns)
tran 10n 200u 0 20n uic
let ilp = i(vilp)
let vdd = v(vdd)
let iin = 2.5e-6 + 0 * time
wrdata startup_fast.dat vdd ilp iin
let vr = v(xdut.xbias.ns)[length(time) - 1]
set vres_fast = "$&vr"

alterparam ramp = 1m
reset
tran 100n 1.2m 0 100n uic
let ilp = i(vilp)
let vdd = v(vdd)
let iin = 2.5e-6 + 0 * time
wrdata startup_slow.dat vdd ilp iin
let vr = v(xdut.xbias.ns)[length(time) - 1]
set vres_slow = "$&vr"

let row = vector(2)
let vres = vector(2)
let vres[0] = $vres_fast
let vres[1] = $vres_slow
setscale row
wrdata bias.dat vres
.endc
.end
