* tutti-pilot loop bench: loop gain of the level-shifted pfet diodes (MP3 and the vbp diode)
* Each loop is probed at its follower gate with a series voltage injection and a shunt current
* injection, and the two runs are combined as T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's
* double injection). This keeps the loading of both sides, which a plain voltage break at the
* gate loses once the d2 node is resistive at high frequency.
.include ../spice/tutti_pilot.spice
.include pins.inc

* copy A: MP3 loop opened between d2 and the follower gate
VDDA vdda 0 {vdd}
VLOADA vloada 0 {vdd}
IPDA vpda iina DC 2.5u
CPDA vpda iina 2p
RPDA vpda iina 10Meg
XMLPA ilpa ilpa vloada vloada sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
VIBPA ldbpa ibpa 0
XMBPA ldbpa ldbpa vloada vloada sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTRIMA vdda 0 trim0 trim1 trim2 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 tutti_trim
XBIASA vdda 0 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 vbna vbpa vcga vbxa nba nba tutti_bias
XLOSSYA vdda 0 vbpa vbxa iina d2a ibpa vpda tutti_lossy
XLOSSLESSA vdda 0 vbna d2a d2fa x2a g3a tutti_lossless
XMIRRORSA vdda 0 vbpa vbxa vcga iina x2a ilpa tutti_mirrors
XCAPSA iina x2a 0 tutti_caps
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
XTRIMB vddb 0 trim0 trim1 trim2 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 tutti_trim
XBIASB vddb 0 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vbnb vbpb vcgb vbxb nbb nbfb tutti_bias
XLOSSYB vddb 0 vbpb vbxb iinb d2b ibpb vpdb tutti_lossy
XLOSSLESSB vddb 0 vbnb d2b d2b x2b g3b tutti_lossless
XMIRRORSB vddb 0 vbpb vbxb vcgb iinb x2b ilpb tutti_mirrors
XCAPSB iinb x2b 0 tutti_caps
VPB nbb nbfb DC 0 AC 1
IIB 0 nbfb DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iref = i(vibpa)
wrdata bias.dat iref

* voltage injection
ac dec 20 1k 1g
let tva = -v(d2a) / v(d2fa)
let tvb = -v(nbb) / v(nbfb)

* current injection
alter vpa ac = 0
alter vpb ac = 0
alter iia ac = 1
alter iib ac = 1
ac dec 20 1k 1g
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
