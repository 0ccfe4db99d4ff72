* tutti-pilot lossless current-mirror integrator: level-shifted MP3 diode, MP4 and the X2 sink

.subckt tutti_lossless vdd vss vbn d2 d2f x2 g3

* level-shifted pfet diode
XMP3A x3 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58                $ four units against one in MP4, k = 0.25
XMP3B x3 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3C x3 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3D x3 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF3 vdd d2f g3 vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.6 ps=240.6             $ low-VT follower keeps d2 high enough for MN2C at 1.62 V; wide, so d2 sits low enough for MC3 at fs, 105 C, 1.98 V
XRS3 g3 vss vss sky130_fd_pr__res_high_po_1p41 L=55.69 mult=1 $ follower load, about 30 uA; a vbn sink would leave triode with g3 near 0.4 V
XCD2 d2 nz sky130_fd_pr__cap_mim_m3_1 W=40 L=40 $ dominant pole of the diode loop, 3.2 pF
XRZ nz vdd vss sky130_fd_pr__res_high_po_1p41 L=8.1 mult=1 $ 2.1 kohm lead; more raises the loop gain near 30 MHz, where its phase passes -180 degrees

* drain cascodes of MP3 and MP4
XMC3 d2 vcp x3 vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58                $ low-VT cascodes on one gate hold the MP3 and MP4 drains equal
XMC4 x2 vcp x4 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                  $ whatever d2 and X2 do, which removes most of the systematic offset
XMPK vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.95 L=4 ad=0.2755 as=0.2755 pd=2.48 ps=2.48                $ low-VT diode, so vcp follows the threshold of MC3 and MC4 from sf to fs
XMPKR vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58                         $ near its own threshold, takes 11 to 18% of MNK's current at 105 C and little when cold, which holds the MP3 to MC3 split down when hot
XMNKA vcp vbn nkm vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83         $ one MB1 unit of two in series
XMNKB nkm vbn vss vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83

* lossless integrator node
XMP4 x4 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58                 $ MP3 unit, long for the X2 gain
XMN4A x2 vbn n4m vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83           $ k = 0.25 of I_B1, one MB1 unit of two in series
XMN4B n4m vbn vss vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83
.ends tutti_lossless
