* model bench: short-circuit noise current of X1 and X2
.include @HEADER@
.include @NETLIST@
.include core.inc

IPD vpd iin DC @IIN@ AC 1
CS1 iin ns1 1
VS1 ns1 0 0
CS2 xcore.x2 ns2 1
VS2 ns2 0 0

* short-circuit currents as voltages for .noise, 1 V/A
HN1 n1 0 VS1 1
HN2 n2 0 VS2 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(n1) ipd dec 5 10 1meg
setplot noise1
let s1 = onoise_spectrum
wrdata noise1.dat s1
setplot const
noise v(n2) ipd dec 5 10 1meg
setplot noise3
let s2 = onoise_spectrum
wrdata noise2.dat s2
.endc
.end
