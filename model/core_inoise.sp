* model bench: input-referred noise of the LP output of the transistors
.include @HEADER@
.include @NETLIST@
.include core.inc

* photodiode
IPD vpd iin DC @IIN@ AC 1
CPD vpd iin 2p
RPD vpd iin 10Meg

* LP ammeter current as a voltage for .noise, 1 V/A
HLP nlp 0 VILP 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(nlp) ipd dec 5 10 1meg
setplot noise1
let sin = inoise_spectrum
wrdata inoise.dat sin
.endc
.end
