* tutti-pilot biquad model: LP response at the select levels of the decoder run
.include "@HEADER@"
.include "@LOADS@"

* photodiode
VSS vss 0 0
IPD vpd iin DC 2.5u AC 1
CPD vpd iin 2p
RPD vpd iin 10Meg

* select pins, set code by code to the levels of the decoder run
VSEL0 sel0 0 0
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VSEL4 sel4 0 0
VSEL5 sel5 0 0
VSEL6 sel6 0 0
VSEL7 sel7 0 0

N1 iin vpd ilp ibp vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tutti_model
.model tutti_model tutti_biquad

.control
pre_osdi @MODEL@
set num_threads=1
set wr_singlescale
set wr_vecnames
save vilp#branch

@CODES@
.endc
.end
