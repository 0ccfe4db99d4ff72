* model bench: MN1 law and mirror ratio with X2 held at its operating point
.include @HEADER@
.include @NETLIST@
.include core.inc

IPD vpd iin DC @IIN@
VH2 xcore.x2 0 DC @V2Q@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ipd @SWEEP1@
let v1 = v(iin)
let ibp = i(vibp)
let ix2 = i(vh2)
wrdata law1.dat v1 ibp ix2
.endc
.end
