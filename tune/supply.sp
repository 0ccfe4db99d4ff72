* tutti-pilot tuned supply bench: current of the IP's vdd with tune_en high and refclk running, at the pin code
.include @HEADER@
.include @NETLIST@
.include top.inc

.param period = {1 / 19.2e6}
VREF refclk_src 0 PULSE(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
RREF refclk_src refclk 1k
VTEN tune_en_src 0 PWL(0 0 1u 0 1.001u {vdd})
RTEN tune_en_src tune_en 1k
CREF refclk 0 5f
CTEN tune_en 0 5f
CLOCKED locked 0 10f
CTC0 tcode0 0 10f
CTC1 tcode1 0 10f
CTC2 tcode2 0 10f
CTC3 tcode3 0 10f
CTC4 tcode4 0 10f
CTC5 tcode5 0 10f
CTC6 tcode6 0 10f

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save i(vdd) v(xdut.xbias.ns) v(tcode0) v(tcode1) v(tcode2) v(tcode3) v(tcode4) v(tcode5) v(tcode6)
tran 2n @STOP@ 0 10n
let idd = -i(vdd)
let b0 = v(tcode0)
let b1 = v(tcode1)
let b2 = v(tcode2)
let b3 = v(tcode3)
let b4 = v(tcode4)
let b5 = v(tcode5)
let b6 = v(tcode6)
wrdata idd.dat idd b0 b1 b2 b3 b4 b5 b6
let row = vector(1)
let vres = v(xdut.xbias.ns)[length(time) - 1]
setscale row
wrdata bias.dat vres
.endc
.end
