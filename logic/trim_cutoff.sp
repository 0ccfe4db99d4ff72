* tutti-pilot biquad model: LP response at the select levels of the decoder run and of the reference
.include "@HEADER@"
.include "@LOADS@"

* photodiode
VSS vss 0 0
IPD vpd iin DC 2.5u AC 1
CPD vpd iin 2p
RPD vpd iin 10Meg

* select drivers, set code by code, into the gates of the ladder switches
VSEL0 drv0 0 0
VSEL1 drv1 0 0
VSEL2 drv2 0 0
VSEL3 drv3 0 0
VSEL4 drv4 0 0
VSEL5 drv5 0 0
VSEL6 drv6 0 0
VSEL7 drv7 0 0
@SELECT_LOADS@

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
