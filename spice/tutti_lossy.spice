* tutti-pilot lossy current-mirror integrator: input diode MN1 with its copies and the vpd replica

.subckt tutti_lossy vdd vss vbp vbx x1 d2 ibp vpd

* input node
XMP1T x1 vbp mp1m1 vdd sky130_fd_pr__pfet_01v8 W=95.84 L=16 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58      $ I_B1 about 7 uA at tt, in four fingers; 0.17% narrower than MPB1, which takes out the systematic offset (0.15 to 0.2% of I_B1, larger at ff and 105 C)
XMP1U mp1m1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=95.84 L=16 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMPX1 x1 vbx vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58              $ 0.66 uA keeps MNC conducting at zero light, matched to MPX2
XMN1C x1 x1 n1 vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58             $ self-cascode with its gate on X1, so MN1 keeps about VT_n - VT_lvt of VDS at every corner
XMN1A n1 x1 n1m vss sky130_fd_pr__nfet_01v8 W=22.5 L=20 ad=6.525 as=6.525 pd=45.58 ps=45.58              $ gm1 near 40 uS at 7 uA (gm/ID near 6.5 for the pair), two in series
XMN1B n1m x1 vss vss sky130_fd_pr__nfet_01v8 W=22.5 L=20 ad=6.525 as=6.525 pd=45.58 ps=45.58             $ 900 um2 against MN2

* copies of MN1
XMN2A n2 x1 n2m vss sky130_fd_pr__nfet_01v8 W=22.5 L=20 ad=6.525 as=6.525 pd=45.58 ps=45.58              $ matched to MN1
XMN2B n2m x1 vss vss sky130_fd_pr__nfet_01v8 W=22.5 L=20 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMN2C d2 x1 n2 vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58             $ matched to MN1C, so n1 and n2 agree whatever d2 does
XMN3A ibp x1 n3m vss sky130_fd_pr__nfet_01v8 W=22.5 L=20 ad=6.525 as=6.525 pd=45.58 ps=45.58             $ band-pass output copy
XMN3B n3m x1 vss vss sky130_fd_pr__nfet_01v8 W=22.5 L=20 ad=6.525 as=6.525 pd=45.58 ps=45.58

* photodiode return at the iin level
XMPRA vpd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58             $ four units, 30 uA at tt, 18 uA at ss_cold, above the peak input
XMPRB vpd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPRC vpd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPRD vpd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNR vpd vpd vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ W/L = 2, near the MN1 density at the replica current less 2.5 uA, so vpd sits at the X1 level
.ends tutti_lossy
