* tutti-pilot feedback and output mirrors: MN5 with the common-gate split at F

.subckt tutti_mirrors vdd vss vbp vbx vcg x1 x2 ilp

XMN5 f x2 vss vss sky130_fd_pr__nfet_01v8 W=27 L=10 ad=7.83 as=7.83 pd=54.58 ps=54.58                    $ gm5 near 170 uS at 29 uA, long and wide enough that gm5 follows the bias over trim codes
XMPQA f vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58               $ I_Q, three units of 9.5 uA
XMPQB f vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPQC f vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNC nc vcg f vss sky130_fd_pr__nfet_01v8 W=96 L=12 ad=27.84 as=27.84 pd=192.58 ps=192.58                $ feedback half of the split, wide for a low Vdsat at 105 C
XMNO no vcg f vss sky130_fd_pr__nfet_01v8 W=96 L=12 ad=27.84 as=27.84 pd=192.58 ps=192.58                $ output half, matched to MNC
XMNCC x1 vcg nc vss sky130_fd_pr__nfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58            $ low-VT cascodes on the same gate hold nc and no equal, so the split
XMNOC ilp vcg no vss sky130_fd_pr__nfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58           $ does not follow the X1 to ilp voltage difference; wide so nc sits high enough for MNC
XMPX2 no vbx vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58              $ returns the 0.66 uA that MPX1 adds at X1, at the cascode node so ilp can reach vdd

* power-up aid: charges X2 while MN5 is still off and F sits near vdd. In steady state its VGS
* is -0.2 to -0.5 V at code 4; supply steps and trim changes turn it on for a few microseconds,
* which only hastens the recovery of X2.
XMNS vdd f x2 vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ small, X2 needs only its first 0.8 V from it

.ends tutti_mirrors
