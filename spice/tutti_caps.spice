* tutti-pilot integrating capacitors, 1:2 array of 20 x 20 um cap_mim_m3_1 units

.subckt tutti_caps x1 x2 vss

* C1, 20 units
XC1U1 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U2 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U3 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U4 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U5 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U6 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U7 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U8 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U9 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U10 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U11 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U12 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U13 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U14 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U15 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U16 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U17 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U18 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U19 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1U20 x1 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* C2, 40 units
XC2U1 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U2 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U3 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U4 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U5 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U6 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U7 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U8 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U9 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U10 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U11 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U12 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U13 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U14 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U15 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U16 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U17 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U18 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U19 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U20 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U21 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U22 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U23 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U24 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U25 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U26 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U27 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U28 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U29 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U30 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U31 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U32 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U33 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U34 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U35 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U36 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U37 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U38 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U39 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC2U40 x2 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* feedforward from X1 to X2, a zero that cancels the delay of the MP3 and F poles; 2.2 pF holds
* the pilot-tone gain within +0.3 dB
XCFF x1 x2 sky130_fd_pr__cap_mim_m3_1 W=33 L=33
.ends tutti_caps
