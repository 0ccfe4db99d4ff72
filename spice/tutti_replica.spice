* tutti-pilot half-scale replica of the filter for the tuned mode, with its calibration source and headroom sense

.subckt tutti_replica_path vdd vss vbn vbp vcg vbx enx x1 lpr d2 d2f g3 vcp

* input node
XMP1T x1 vbp mp1m vdd sky130_fd_pr__pfet_01v8 W=47.92 L=16 nf=2 ad=13.9 as=13.9 pd=96.42 ps=96.42      $ half of MP1, two fingers for its four
XMP1U mp1m vbp vdd vdd sky130_fd_pr__pfet_01v8 W=47.92 L=16 nf=2 ad=13.9 as=13.9 pd=96.42 ps=96.42
XMPX1 x1 vbx vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58              $ half of MPX1, matched to MPX2
XMN1C x1 x1 n1 vss sky130_fd_pr__nfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMN1A n1 x1 n1m vss sky130_fd_pr__nfet_01v8 W=11.25 L=20 ad=3.2625 as=3.2625 pd=23.08 ps=23.08             $ half widths keep every density and so every voltage of the main filter
XMN1B n1m x1 vss vss sky130_fd_pr__nfet_01v8 W=11.25 L=20 ad=3.2625 as=3.2625 pd=23.08 ps=23.08

* copies of MN1
XMN2A n2 x1 n2m vss sky130_fd_pr__nfet_01v8 W=11.25 L=20 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
XMN2B n2m x1 vss vss sky130_fd_pr__nfet_01v8 W=11.25 L=20 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
XMN2C d2 x1 n2 vss sky130_fd_pr__nfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCN3 x1 vss sky130_fd_pr__cap_mim_m3_1 W=34.4 L=34.4    $ 2.4 pF for the gate of the main filter's MN3 at half scale (2.36 to 2.42 pF at 0.7 to 0.85 V in an ac run at tt), without its 4.3 uA

* level-shifted pfet diode
XMP3A x3 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ half-width units, four against one in MP4 for k = 0.25 and half the g3 load
XMP3B x3 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3C x3 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3D x3 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMF3 vdd d2f g3 vss sky130_fd_pr__nfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58    $ a quarter of MF3 at a quarter of its current, for its gate voltage
XRS3 g3 rs3 vss sky130_fd_pr__res_high_po_1p41 L=222.0 mult=1   $ four times the main load for a quarter of the current, shortened for the switch below
XMRS3 rs3 enx vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ cuts the follower load with en low, under 1% of the load
XMG3U g3 enx vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ parks g3 at vdd with en low, so MP3 and MP4 cannot float on
XCD2 d2 nz sky130_fd_pr__cap_mim_m3_1 W=28.28 L=28.28    $ half of CD2, 1.6 pF
XRZ nz vdd vss sky130_fd_pr__res_high_po_1p41 L=16.2 mult=1   $ twice the main lead, so the loop keeps the main filter's poles and zero

* drain cascodes of MP3 and MP4
XMC3 d2 vcp x3 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC4 x2 vcp x4 vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58            $ MC4 density in the same model bin as MC3, which keeps the MP3 and MP4 drains equal
XMPK vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.95 L=7.99 ad=0.2755 as=0.2755 pd=2.48 ps=2.48       $ half of MPK by length, kept inside the main device's model bin
XMPKR vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=7.99 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNKA vcp vbn nk1 vss sky130_fd_pr__nfet_01v8 W=5.84 L=20 ad=1.6936 as=1.6936 pd=12.26 ps=12.26         $ four MB1 units in series, half of MNK
XMNKB nk1 vbn nk2 vss sky130_fd_pr__nfet_01v8 W=5.84 L=20 ad=1.6936 as=1.6936 pd=12.26 ps=12.26
XMNKC nk2 vbn nk3 vss sky130_fd_pr__nfet_01v8 W=5.84 L=20 ad=1.6936 as=1.6936 pd=12.26 ps=12.26
XMNKD nk3 vbn vss vss sky130_fd_pr__nfet_01v8 W=5.84 L=20 ad=1.6936 as=1.6936 pd=12.26 ps=12.26

* lossless integrator node
XMP4 x4 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN4A x2 vbn n41 vss sky130_fd_pr__nfet_01v8 W=5.84 L=20 ad=1.6936 as=1.6936 pd=12.26 ps=12.26           $ four MB1 units in series; half-width units fall in another model bin and move the X2 balance
XMN4B n41 vbn n42 vss sky130_fd_pr__nfet_01v8 W=5.84 L=20 ad=1.6936 as=1.6936 pd=12.26 ps=12.26
XMN4C n42 vbn n43 vss sky130_fd_pr__nfet_01v8 W=5.84 L=20 ad=1.6936 as=1.6936 pd=12.26 ps=12.26
XMN4D n43 vbn vss vss sky130_fd_pr__nfet_01v8 W=5.84 L=20 ad=1.6936 as=1.6936 pd=12.26 ps=12.26

* feedback and output mirrors
XMN5 f x2 vss vss sky130_fd_pr__nfet_01v8 W=13.5 L=10 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPQA f vbp pq1 vdd sky130_fd_pr__pfet_01v8 W=12.57 L=4 ad=3.645 as=3.645 pd=25.72 ps=25.72              $ I_Q at half scale, three MPQ pairs in series
XMPQB pq1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12.57 L=4 ad=3.645 as=3.645 pd=25.72 ps=25.72
XMPQC f vbp pq2 vdd sky130_fd_pr__pfet_01v8 W=12.57 L=4 ad=3.645 as=3.645 pd=25.72 ps=25.72
XMPQD pq2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12.57 L=4 ad=3.645 as=3.645 pd=25.72 ps=25.72
XMPQE f vbp pq3 vdd sky130_fd_pr__pfet_01v8 W=12.57 L=4 ad=3.645 as=3.645 pd=25.72 ps=25.72
XMPQF pq3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12.57 L=4 ad=3.645 as=3.645 pd=25.72 ps=25.72
XMNC nc vcg f vss sky130_fd_pr__nfet_01v8 W=48 L=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMNO no vcg f vss sky130_fd_pr__nfet_01v8 W=48 L=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMNCC x1 vcg nc vss sky130_fd_pr__nfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMNOC lpr vcg no vss sky130_fd_pr__nfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPX2 no vbx vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNS vdd f x2 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C1 at half scale, 10 units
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

* C2 at half scale, 20 units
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

* photodiode and feedforward at half scale
XCPD x1 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2     $ 1.0 pF for half the benched 2 pF photodiode
XCFF x1 x2 sky130_fd_pr__cap_mim_m3_1 W=23.29 L=23.29    $ 1.1 pF, half of CFF

* wire loads, half of the drawn core's extracted wiring at each node (517 fF at X1 with the iin pin,
* 578 fF at X2), so the replica keeps pace with the extracted core
CWX1 x1 vss 260f
CWX2 x2 vss 290f
CWD2 d2 vss 57f
CWG3 g3 vss 60f
CWF f vss 51f
CWVCP vcp vss 52f
.ends tutti_replica_path

.subckt tutti_replica vdd vss vbn vbp vcg vbx cal en lpr room

* enable buffers
XMEN1P enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN1N enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMEN2P enx enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2N enx enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* own gate lines, passed from the bias while en is high and parked on the rail that turns them off
XMLPN vbp enx vbpr vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLPP vbp enb vbpr vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLPU vbpr enx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLXN vbx enx vbxr vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLXP vbx enb vbxr vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLXU vbxr enx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNN vbn enx vbnr vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLNP vbn enb vbnr vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLND vbnr enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLGN vcg enx vcgr vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLGP vcg enb vcgr vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLGD vcgr enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-scale signal path, with the MP3 diode loop closed here
XPATH vdd vss vbnr vbpr vcgr vbxr enx x1 lpr d2 d2 g3 vcp tutti_replica_path

* calibration source, 0 or 2 I_C into X1 by cal
XMCA cs vbpr vdd vdd sky130_fd_pr__pfet_01v8 W=3.66 L=8 ad=1.061 as=1.061 pd=7.9 ps=7.9          $ two units of I_C = 1.25 uA at tt; the correlator's copy is one more unit
XMCB cs vbpr vdd vdd sky130_fd_pr__pfet_01v8 W=3.66 L=8 ad=1.061 as=1.061 pd=7.9 ps=7.9
XMCL1P calb cal vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL1N calb cal vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCL2P calx calb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL2N calx calb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSX x1 calx cs vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ low-VT, because X1 leaves a regular nfet too little gate drive at 1.62 V and high codes
XMSD dump calb cs vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC dump dump dm1 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58        $ MN1 at the density of 2 I_C, so the dump follows the X1 level over codes and cs hardly moves when cal steers
XMDA dm1 dump dm2 vss sky130_fd_pr__nfet_01v8 W=7.3 L=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
XMDB dm2 dump vss vss sky130_fd_pr__nfet_01v8 W=7.3 L=20 ad=2.117 as=2.117 pd=15.18 ps=15.18

* headroom canary: an MP4 copy with less drain room than MP4, against a copy with the same room
XMKP kp g3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.25 L=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08     $ quarter of MP4 here, a tenth more load on g3
XRK kp kx4 vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1     $ about 200 kohm of drain room offset, set so that room falls where the main filter keeps 50 mV at 1.62 V and 105 C
XMKC kx2 vcp kx4 vdd sky130_fd_pr__pfet_01v8_lvt W=1.25 L=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMRP rx4 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.25 L=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMRC rx2 vcp rx4 vdd sky130_fd_pr__pfet_01v8_lvt W=1.25 L=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMKNA kx2 kx2 mknm vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ MN5 density, so the cascode drains sit at the X2 level; pairs, because W below 0.55 um at L = 20 takes a bin whose pclm turns negative at ss
XMKNB mknm kx2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRNA rx2 rx2 mrnm vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRNB mrnm rx2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* current compare
XMKMA pm kx2 mkmm vss sky130_fd_pr__nfet_01v8 W=0.88 L=20 ad=0.2552 as=0.2552 pd=2.34 ps=2.34   $ 5% wider than its diode: room falls once the canary has lost 4.5% against the reference
XMKMB mkmm kx2 vss vss sky130_fd_pr__nfet_01v8 W=0.88 L=20 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
XMPD pm pm vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE cmp pm vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRMA cmp rx2 mrmm vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRMB mrmm rx2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCD cmp enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ room low with en low
XMR1P cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ long, so cmp passing slowly through mid-rail draws little
XMR1N cmpb cmp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2P room cmpb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2N room cmpb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
CWLPR lpr vss 20f
CWVBPR vbpr vss 30f
CWVBNR vbnr vss 20f
CWVCGR vcgr vss 20f
CWVBXR vbxr vss 20f
CWCS cs vss 5f
CWCMP cmp vss 5f
CWROOM room vss 5f
.ends tutti_replica
