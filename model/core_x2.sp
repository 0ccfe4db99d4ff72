* model bench: X2 admittance and transfer into X1, with X1 shorted for ac
.include @HEADER@
.include @NETLIST@
.include core.inc

IPD vpd iin DC @IIN@
IX2 0 xcore.x2 DC 0 AC 1
CS1 iin ns1 1
VS1 ns1 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100 100k
let y22 = 1 / v(xcore.x2)
let y12 = i(vs1) / v(xcore.x2)
let y22_re = real(y22)
let y22_im = imag(y22)
let y12_re = real(y12)
let y12_im = imag(y12)
wrdata x2.dat y22_re y22_im y12_re y12_im
.endc
.end
