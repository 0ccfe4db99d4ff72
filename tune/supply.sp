* tutti-pilot tuned supply bench: current of the IP's vdd with tune_en high and refclk running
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
set wr_singlescale
set wr_vecnames
save i(vdd) v(xdut.xbias.ns)
tran 2n @STOP@
let idd = -i(vdd)
wrdata idd.dat idd
let row = vector(1)
let vres = v(xdut.xbias.ns)[length(time) - 1]
setscale row
wrdata bias.dat vres
.endc
.end
