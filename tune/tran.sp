* tutti-pilot tuned bench: tune_en rising at pin code 4 until locked, then falling
.include @HEADER@
.include @NETLIST@
.include top.inc

* refclk at 19.2 MHz with 1 ns edges. The tune_en pin rises once the operating point has settled,
* and falls when VTOFF is raised after lock.
.param period = {1 / 19.2e6}
VREF refclk_src 0 PULSE(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
VTEN tune_on 0 PWL(0 0 @RISE@ 0 {@RISE@ + 1n} {vdd})
VTOFF tune_on tune_en_src DC 0
RTEN tune_en_src tune_en 1k
RREF refclk_src refclk 1k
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
* ngspice cuts trtol from 7 to 1 for the bridges of the logic, which took 40% more time points here;
* the bridges' 0.5 ns edges and the 6.7 us calibration period need no tighter truncation control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(locked) v(tune_en) v(tcode0) v(tcode1) v(tcode2) v(tcode3) v(tcode4) v(tcode5) v(tcode6)
+ i(vilp) i(vibp) i(vdd) v(xdut.room) v(xdut.fast) v(xdut.slow) v(xdut.xbias.ns)
stop when v(locked) > @HALF@
tran @STEP@ @STOP@ 0 @TMAX@

* after lock, tune_en falls and the walk back takes its first step
let tstop = time[length(time) - 1]
if tstop < @STOP@ * 0.999
  alter vtoff dc = @VDD@
  let tend = tstop + @AFTER@
  delete all
  stop when time > $&tend
  resume
end
let ten = v(tune_en)
let lock = v(locked)
let b0 = v(tcode0)
let b1 = v(tcode1)
let b2 = v(tcode2)
let b3 = v(tcode3)
let b4 = v(tcode4)
let b5 = v(tcode5)
let b6 = v(tcode6)
let ilp = i(vilp)
let ibp = i(vibp)
let room = v(xdut.room)
let idd = -i(vdd)
wrdata tune.dat ten lock b0 b1 b2 b3 b4 b5 b6 ilp ibp room idd
let row = vector(1)
let vres = v(xdut.xbias.ns)[length(time) - 1]
setscale row
wrdata bias.dat vres
.endc
.end
