* tutti-pilot lossy current-mirror integrator: input diode MN1 with its copies and the vpd replica

.subckt tutti_lossy vdd vss vbp vbx x1 d2 ibp vpd vcas

* input node
XMP1 x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=16 ad=13.92 as=13.92 pd=96.58 ps=96.58            $ I_B1 about 9 uA, 770 um2 against MPB1 for the offset
XMPX1 x1 vbx vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58              $ 0.66 uA keeps MNC conducting at zero light, matched to MPX2
XMN1C x1 vcas n1 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58            $ cascode, so MN1 and MN2 see the same drain voltage
XMN1A n1 x1 n1m vss sky130_fd_pr__nfet_01v8 W=15 L=20 ad=4.35 as=4.35 pd=30.58 ps=30.58              $ gm1 near 36 uS at gm/ID 4.1, two in series
XMN1B n1m x1 vss vss sky130_fd_pr__nfet_01v8 W=15 L=20 ad=4.35 as=4.35 pd=30.58 ps=30.58             $ 600 um2 against MN2

* copies of MN1
XMN2A n2 x1 n2m vss sky130_fd_pr__nfet_01v8 W=15 L=20 ad=4.35 as=4.35 pd=30.58 ps=30.58              $ matched to MN1
XMN2B n2m x1 vss vss sky130_fd_pr__nfet_01v8 W=15 L=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMN2C d2 vcas n2 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58            $ matched to MN1C, low Vov so the stack fits at 1.62 V
XMN3A ibp x1 n3m vss sky130_fd_pr__nfet_01v8 W=15 L=20 ad=4.35 as=4.35 pd=30.58 ps=30.58             $ band-pass output copy
XMN3B n3m x1 vss vss sky130_fd_pr__nfet_01v8 W=15 L=20 ad=4.35 as=4.35 pd=30.58 ps=30.58

* cascode gate, about 0.1 V below X1 plus the cascode VGS
XMPC vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58              $ 4.5 uA at vbp density
XMNC2 vcas vcas nc1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ MN2C replica at the same density
XMNC1 nc1 nc1 vss vss sky130_fd_pr__nfet_01v8 W=15 L=20 ad=4.35 as=4.35 pd=30.58 ps=30.58            $ MN1 at a quarter of its density

* photodiode return at the iin level
XMPRA vpd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58             $ four units, 38 uA, still above the peak input at ss_cold
XMPRB vpd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPRC vpd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPRD vpd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNR vpd vpd vss vss sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58              $ W/L = 1.5, about the MN1 density, so vpd sits at the X1 level
.ends tutti_lossy
