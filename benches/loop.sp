* tutti-pilot loop bench: loop gain of the level-shifted pfet diodes (MP3 and the vbp diode)
* Each loop is probed at its follower gate with a series voltage injection and a shunt current
* injection, and the two runs are combined as T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's
* double injection). This keeps the loading of both sides, which a plain voltage break at the
* gate loses once the d2 node is resistive at high frequency.
.include ../spice/tutti_pilot.spice
.include pins.inc

* The decoder's code and active inputs sit at 0, the tuning logic's state in pin mode.

* copy A: MP3 loop opened at the core pins d2 and d2f (the follower gate), which tutti_pilot joins
VDDA vdda 0 {vdd}
VLOADA vloada 0 {vdd}
IPDA vpda iina DC 2.5u
CPDA vpda iina 2p
RPDA vpda iina 10Meg
XMLPA ilpa ilpa vloada vloada sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBPA ibpa ibpa vloada vloada sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTRIMA vdda 0 trim0 trim1 trim2 0 0 0 0 0 0 0 0
+ tca0 tca1 tca2 tca3 tca4 tca5 tca6
+ ra0 ra1 ra2 ra3 ra4 ra5 ra6 ra7
+ ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10 ca11 ca12 ca13 ca14 ca15 tutti_trim
XBIASA vdda 0 ra0 ra1 ra2 ra3 ra4 ra5 ra6 ra7
+ ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10 ca11 ca12 ca13 ca14 ca15 vbna vbpa vcga vbxa vbpra nba nba alivea tutti_bias
XCOREA vdda 0 vbna vbpa vcga vbxa iina vpda ibpa ilpa d2a d2fa g3a tutti_core
VPA d2a d2fa DC 0 AC 1
IIA 0 d2fa DC 0 AC 0

* copy B: vbp loop opened between nb and the follower gate
VDDB vddb 0 {vdd}
VLOADB vloadb 0 {vdd}
IPDB vpdb iinb DC 2.5u
CPDB vpdb iinb 2p
RPDB vpdb iinb 10Meg
XMLPB ilpb ilpb vloadb vloadb sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBPB ibpb ibpb vloadb vloadb sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTRIMB vddb 0 trim0 trim1 trim2 0 0 0 0 0 0 0 0
+ tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 tcb6
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 tutti_trim
XBIASB vddb 0 rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 vbnb vbpb vcgb vbxb vbprb nbb nbfb aliveb tutti_bias
XCOREB vddb 0 vbnb vbpb vcgb vbxb iinb vpdb ibpb ilpb d2b d2b g3b tutti_core
VPB nbb nbfb DC 0 AC 1
IIB 0 nbfb DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let row = vector(2)
let vres = vector(2)
let vres[0] = v(xbiasa.ns)
let vres[1] = v(xbiasb.ns)
setscale row
wrdata bias.dat vres

* voltage injection, from 1 Hz because the MP3 loop's dominant pole sits at 200 to 400 Hz and the
* margins read the phase from a positive real start
ac dec 20 1 1g
let tva = -v(d2a) / v(d2fa)
let tvb = -v(nbb) / v(nbfb)

* current injection
alter vpa ac = 0
alter vpb ac = 0
alter iia ac = 1
alter iib ac = 1
ac dec 20 1 1g
let tia = -i(vpa) / (i(vpa) + 1)
let tib = -i(vpb) / (i(vpb) + 1)
let ta = (ac1.tva * tia - 1) / (ac1.tva + tia + 2)
let tb = (ac1.tvb * tib - 1) / (ac1.tvb + tib + 2)

let re = real(ta)
let im = imag(ta)
wrdata loop_mp3.dat re im
let re = real(tb)
let im = imag(tb)
wrdata loop_vbp.dat re im
.endc
.end
