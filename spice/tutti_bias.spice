* tutti-pilot constant-gm bias, K = 4 beta multiplier on res_high_po with a 128-code tap and K trim

.subckt tutti_bias vdd vss row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vbn vbp vcg vbx vbpr nb nbf alive

* beta multiplier
XMB1AT vbni vbni nb1a vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83       $ four series pairs, W/L = 0.56 in all, moderate inversion (gm/ID near 6.5 at tt) for a low VGS at ff_hot
XMB1AB nb1a vbni vss vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83
XMB1BT vbni vbni nb1b vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83
XMB1BB nb1b vbni vss vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83
XMB1CT vbni vbni nb1c vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83
XMB1CB nb1c vbni vss vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83
XMB1DT vbni vbni nb1d vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83
XMB1DB nb1d vbni vss vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83
XMB2A nb vbni ns vss sky130_fd_pr__nfet_01v8 W=11.25 L=20 ad=3.2625 as=3.2625 pd=23.08 ps=23.08           $ K = 4, each device four MB1 units
XMB2B nb vbni ns vss sky130_fd_pr__nfet_01v8 W=11.25 L=20 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
XMB2C nb vbni ns vss sky130_fd_pr__nfet_01v8 W=11.25 L=20 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
XMB2D nb vbni ns vss sky130_fd_pr__nfet_01v8 W=11.25 L=20 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
XMPB1T vbni vbpi mpb1m1 vdd sky130_fd_pr__pfet_01v8 W=96 L=16 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58   $ vbp density of MP1, two 1536 um2 devices for the vbn to vbp line match
XMPB1U mpb1m1 vbpi vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=16 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMPB2T nb vbpi mpb2m1 vdd sky130_fd_pr__pfet_01v8 W=96 L=16 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58    $ diode of the vbp line
XMPB2U mpb2m1 vbpi vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=16 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58

* level shift of the vbp diode
XMFB vdd nbf vbpi vbpi sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58              $ follower from nb to vbp, weak inversion for gm at 8 uA; in its own p-well on deep n-well, bulk on its source, so vbp follows nb without the body effect
CPW vbpi vdd 80f                                                                                          $ that p-well against the deep n-well on vdd, 30 x 8 um at 1.3 V reverse; the kit's pw2dn diode stalls the operating point
XRSB vbpi vss vss sky130_fd_pr__res_high_po W=1 L=174 mult=1 $ follower load, 57 kohm; a vbn sink leaves saturation at ff_hot
XCNB nb vdd sky130_fd_pr__cap_mim_m3_1 W=80 L=80                                                         $ dominant pole of the diode loop, 12.8 pF; on vdd, so nb follows supply ripple

* start-up
XMSP nst vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ weak pull-up, about 0.5 uA
XMSN nst vbni vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ holds nst low once vbn is up
XMSI nb nst vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ pulls nb, and through the follower vbp, down while nst is high, so every pfet turns on

* cascode gate line for MNC and MNO
XMPG vcg vbpi vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58              $ about 7.7 uA at tt, vbp density
XMNG vcg vcg nf vss sky130_fd_pr__nfet_01v8 W=270 L=12 ad=78.3 as=78.3 pd=540.58 ps=540.58               $ MNC replica at a lower density, so vcg leaves MPG its saturation at 1.62 V and 105 C
XMNH nf nf vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58                  $ low-VT diode sets F near 0.5 V, one VT_lvt plus part of Vov5, so F follows trim and corner

* gate line of the 0.66 uA low-light sources, weak inversion for a low Vdsat at the ilp pin
XMPXDA vbx vbx vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58            $ three units of MPX1
XMPXDB vbx vbx vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPXDC vbx vbx vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNXT vbx vbni nxm vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83         $ one MB1 unit, two in series
XMNXB nxm vbni vss vss sky130_fd_pr__nfet_01v8 W=5.625 L=20 ad=1.6312 as=1.6312 pd=11.83 ps=11.83

* trim ladder, tap 7 nearest the top; the lengths are fitted so that fc steps about 6.5% below code 4
* and 6.8% above it at tt, because fc moves only 0.6 to 0.95 times as far as R in moderate inversion.
* Row r selects tap t<r>, the pin code's own tap.
XR7 ns t7 vss sky130_fd_pr__res_high_po W=1 L=46.860 mult=1
XR6 t7 t6 vss sky130_fd_pr__res_high_po W=1 L=3.169 mult=1
XR5 t6 t5 vss sky130_fd_pr__res_high_po W=1 L=3.724 mult=1
XR4 t5 t4 vss sky130_fd_pr__res_high_po W=1 L=4.395 mult=1
XR3 t4 t3 vss sky130_fd_pr__res_high_po W=1 L=4.810 mult=1
XR2 t3 t2 vss sky130_fd_pr__res_high_po W=1 L=5.624 mult=1
XR1 t2 t1 vss sky130_fd_pr__res_high_po W=1 L=6.586 mult=1
XR0 t1 t0 vss sky130_fd_pr__res_high_po W=1 L=7.617 mult=1

* tap switches, about 150 ohm on
XMS0 t0 row0 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS1 t1 row1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2 t2 row2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS3 t3 row3 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS4 t4 row4 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS5 t5 row5 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS6 t6 row6 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS7 t7 row7 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fine code: col j adds a device of its own to MB2, which raises the bias current in sixteen steps
* of about 1.05% across one tap step at row 5. The ladder keeps its taps, so the pin codes (col 0)
* are the bias exactly as without it. L = 8 keeps the channel charge that a device draws from vbni
* when it turns on small; at L = 20 the widest one kicked ilp by 8% at a row change.
XMK1 nb vbni k1 vss sky130_fd_pr__nfet_01v8 W=0.6 L=16.81 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ W/L fitted at row 5 for equal steps; the narrowest is lengthened, because W below 0.55 um at L = 8 to 20 takes a bin whose pclm turns negative at ss
XMKS1 k1 col1 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ source side, where ns leaves the switch its whole gate drive
XMK2 nb vbni k2 vss sky130_fd_pr__nfet_01v8 W=0.6003 L=8 ad=0.1741 as=0.1741 pd=1.781 ps=1.781
XMKS2 k2 col2 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK3 nb vbni k3 vss sky130_fd_pr__nfet_01v8 W=0.9013 L=8 ad=0.2614 as=0.2614 pd=2.383 ps=2.383
XMKS3 k3 col3 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK4 nb vbni k4 vss sky130_fd_pr__nfet_01v8 W=1.169 L=8 ad=0.3391 as=0.3391 pd=2.918 ps=2.918
XMKS4 k4 col4 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK5 nb vbni k5 vss sky130_fd_pr__nfet_01v8 W=1.423 L=8 ad=0.4128 as=0.4128 pd=3.427 ps=3.427
XMKS5 k5 col5 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK6 nb vbni k6 vss sky130_fd_pr__nfet_01v8 W=1.685 L=8 ad=0.4885 as=0.4885 pd=3.949 ps=3.949
XMKS6 k6 col6 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK7 nb vbni k7 vss sky130_fd_pr__nfet_01v8 W=1.952 L=8 ad=0.566 as=0.566 pd=4.483 ps=4.483
XMKS7 k7 col7 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK8 nb vbni k8 vss sky130_fd_pr__nfet_01v8 W=2.226 L=8 ad=0.6454 as=0.6454 pd=5.031 ps=5.031
XMKS8 k8 col8 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK9 nb vbni k9 vss sky130_fd_pr__nfet_01v8 W=2.508 L=8 ad=0.7272 as=0.7272 pd=5.595 ps=5.595
XMKS9 k9 col9 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK10 nb vbni k10 vss sky130_fd_pr__nfet_01v8 W=2.797 L=8 ad=0.8111 as=0.8111 pd=6.173 ps=6.173
XMKS10 k10 col10 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK11 nb vbni k11 vss sky130_fd_pr__nfet_01v8 W=3.086 L=8 ad=0.895 as=0.895 pd=6.753 ps=6.753
XMKS11 k11 col11 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK12 nb vbni k12 vss sky130_fd_pr__nfet_01v8 W=3.365 L=8 ad=0.9757 as=0.9757 pd=7.309 ps=7.309
XMKS12 k12 col12 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK13 nb vbni k13 vss sky130_fd_pr__nfet_01v8 W=3.651 L=8 ad=1.059 as=1.059 pd=7.881 ps=7.881
XMKS13 k13 col13 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK14 nb vbni k14 vss sky130_fd_pr__nfet_01v8 W=3.946 L=8 ad=1.144 as=1.144 pd=8.472 ps=8.472
XMKS14 k14 col14 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK15 nb vbni k15 vss sky130_fd_pr__nfet_01v8 W=4.25 L=8 ad=1.232 as=1.232 pd=9.08 ps=9.08
XMKS15 k15 col15 ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A fine device that turns on draws its channel charge from vbni, and the dip came through to ilp
XMCI vss vbni vss vss sky130_fd_pr__nfet_01v8 W=140 L=20 ad=40.6 as=40.6 pd=280.58 ps=280.58       $ gate capacitor to vss, 19.8 to 21.3 pF in the same run as MCN

* bias alive for the tuning logic's reset: nst sits near vdd only while the beta multiplier is off
XMAP alive nst vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN alive nst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias lines to the core through low-passes against the rail that each line's sources sit on, so
* ripple that the bias loop lets through above a few kHz does not reach the core
XRF vbpi vbp vss sky130_fd_pr__res_high_po W=1 L=300 mult=1                                      $ about 100 kohm against 30 pF of core pfet gates and MCP
XMCP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58           $ gate capacitor to vdd, 13.3 to 14.9 pF measured over the corners and the supply and temperature ends
XRN vbni vbn vss sky130_fd_pr__res_high_po W=1 L=300 mult=1                                      $ about 100 kohm against 4 pF of core nfet gates and MCN
XMCN vss vbn vss vss sky130_fd_pr__nfet_01v8 W=250 L=20 ad=72.5 as=72.5 pd=500.58 ps=500.58       $ gate capacitor to vss, 35.4 to 38.1 pF in an ac run of the device alone at 0.75 to 0.95 V over tt, ss, ff and -40 to 105 C; 2.5 times MCP, so vbn settles with vbp after a code step, which cut the ilp kick of a step by a quarter

* The replica and the detector take vbp from their own low-pass, because the calibration swing that
* their gates couple into a shared vbp reached the main ibp at -58.8 dB
XRFR vbpi vbpr vss sky130_fd_pr__res_high_po W=1 L=600 mult=1                                    $ about 200 kohm against the half-scale gates and MCPR, near the vbp time constant
XMCPR vdd vbpr vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=20 ad=14.5 as=14.5 pd=100.58 ps=100.58       $ gate capacitor to vdd, half of MCP

* wire loads
CWVBN vbn vss 30f
CWVBNI vbni vss 20f
CWVBP vbp vss 40f
CWVBPI vbpi vss 20f
CWVBPR vbpr vss 30f
CWNB nb vss 20f
CWNS ns vss 40f
CWVCG vcg vss 20f
CWVBX vbx vss 30f
CWALIVE alive vss 5f
CWCOL0 col0 vss 5f
.ends tutti_bias
