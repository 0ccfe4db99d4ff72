* model bench: X1 admittance and transfer into X2, with X2 shorted for ac
.include @HEADER@
.include @NETLIST@
.include core.inc

IPD vpd iin DC @IIN@ AC 1

* 1 F leaves the operating point alone and shorts X2 from 10 Hz up
CS2 xcore.x2 ns2 1
VS2 ns2 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100 100k
let y11 = 1 / v(iin)
let ybp = i(vibp) / v(iin)
let y21 = i(vs2) / v(iin)
let y11_re = real(y11)
let y11_im = imag(y11)
let ybp_re = real(ybp)
let y21_re = real(y21)
let y21_im = imag(y21)
wrdata x1.dat y11_re y11_im ybp_re y21_re y21_im
.endc
.end
