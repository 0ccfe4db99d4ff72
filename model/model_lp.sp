* model bench: LP and BP response and input noise of the Verilog-A model at the untrimmed code
.include @HEADER@
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/loads.inc

IPD vpd iin DC @IIN@ AC 1
CPD vpd iin 2p
RPD vpd iin 10Meg

* code 64 on the code pins
VCODE on 0 1.8
NBQ iin vpd ilp ibp vss 0 0 0 0 0 0 on tutti_model
.model tutti_model tutti_biquad @PARAMS@

* LP ammeter current as a voltage for .noise, 1 V/A
HLP nlp 0 VILP 1

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ilp = i(vilp)
wrdata model_op.dat ilp
ac dec 20 100 1e9
let lp = mag(i(vilp))
let bp = mag(i(vibp))
wrdata model_lp.dat lp bp
noise v(nlp) ipd dec 5 10 1meg
setplot noise1
let sin = inoise_spectrum
wrdata model_inoise.dat sin
.endc
.end
