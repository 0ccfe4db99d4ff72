* tutti-pilot correlator for the tuned mode: lpr less I_C steered into two integrators, read by two clocked latches

* clocked comparator with two input pairs: dec rises when x + rx is above y + ry
.subckt tutti_pd_latch vdd vss clk x y rx ry dec
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX p x tail vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58          $ 32 um2 each, about 1.2 mV of offset (sigma) for the four inputs against the 5 mV threshold
XMRX p rx tail vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMY q y tail vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRY q ry tail vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNP out outq p vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNQ outq out q vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP out outq vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPQ outq out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while clk is low
XMCO out clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCOQ outq clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP p clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCQ q clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter and its dummy; a load on one side alone shifts the threshold by several mV
XMOP dec out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON dec out vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP outqb outq vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN outqb outq vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tutti_pd_latch

.subckt tutti_pd vdd vss vbp en lpr win rst strobe fast slow

* enable buffers
XMEN1P enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN1N enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMEN2P enx enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2N enx enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* own vbp line, parked at vdd with en low
XMLPN vbp enx vbpp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLPP vbp enb vbpp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLPU vbpp enx vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lpr input, the next-stage diode at half scale, and its copy
XMPL lpr lpr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ holds lpr near 1.2 V as the main ilp sits on its load
XMPLM sum lpr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ its gain error is common to both integrators and drops out of A - B

* I_C, subtracted at sum
XMIC t1 vbpp vdd vdd sky130_fd_pr__pfet_01v8 W=3.66 L=8 ad=1.061 as=1.061 pd=7.9 ps=7.9               $ one unit of the replica's calibration source
XRT t1 t0 vss sky130_fd_pr__res_high_po_0p35 L=3.04 mult=1                                           $ threshold, I_C across it gives t1 - t0 of 5 mV
XCT0 t0 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30                                                   $ equal caps on t0 and t1 take the latches' kickback alike; with less on t1 it moved
XCT1 t1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30                                                   $ more and pulled both thresholds toward the latch outputs
XCT2 t1 t0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XMNI t0 t0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ t0 near 0.75 V, the reset level of both integrators
XMNIM sum t0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump, a diode twice the density of MNI on 2 I_C of its own, so td stays within a few tens of mV of t0
* while it takes I_lp - I_C, and sum hardly moves when it is switched back to an integrator
XMIDA td vbpp vdd vdd sky130_fd_pr__pfet_01v8 W=3.66 L=8 ad=1.061 as=1.061 pd=7.9 ps=7.9
XMIDB td vbpp vdd vdd sky130_fd_pr__pfet_01v8 W=3.66 L=8 ad=1.061 as=1.061 pd=7.9 ps=7.9
XMND td td vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrators, about 5 pF each
XCA ia vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCB ib vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* input buffers
XMW1P winb win vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW1N winb win vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMW2P winx winb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2N winx winb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR1P rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1N rstb rst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2P rstx rstb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2N rstx rstb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1P strb strobe vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1N strb strobe vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2P strx strb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2N strx strb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* run = not (strobe or rst)
XMRUP1 run1 strobe vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRUP2 run rst run1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRUN1 run strobe vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRUN2 run rst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHP hold run vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN hold run vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ga = win and run
XMGAP1 ga1 winb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGAP2 ga hold ga1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGAN1 ga winb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGAN2 ga hold vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGAIP gab ga vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGAIN gab ga vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gb = not win and run
XMGBP1 gb1 winx vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGBP2 gb hold gb1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGBN1 gb winx vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGBN2 gb hold vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGBIP gbb gb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGBIN gbb gb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch clocks: fast on strobe and en; slow about 100 ns later and released with strobe. The fast
* latch kicks A, B, t0 and t1 while it regenerates, and that kick made the slow latch decide wrongly
* near the threshold when both ran together.
XMKP1 clkb strx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP2 clkb enx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN1 clkb strx kn1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN2 kn1 enx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKIP clk clkb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKIN clk clkb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDL strx sd vss sky130_fd_pr__res_high_po_0p35 L=63 mult=1                                    $ 100 kohm into 1 pF
XCDL sd vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XMDL1P sdb sd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ long, for the slow edge from the RC
XMDL1N sdb sd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL2P sdx sdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDL2N sdx sdb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLP1 clksb strx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP2 clksb sdx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP3 clksb enx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN1 clksb strx ln1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLN2 ln1 sdx ln2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLN3 ln2 enx vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLIP clks clksb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLIN clks clksb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering: A while win, B while not win, the dump while strobe or rst
XMSAN sum ga ia vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSAP sum gab ia vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBN sum gb ib vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBP sum gbb ib vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDN sum hold td vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDP sum run td vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset of both integrators to t0
XMRAN ia rstx t0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRAP ia rstb t0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRBN ib rstx t0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRBP ib rstb t0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decisions
XFAST vdd vss clk ia ib t0 t1 fast tutti_pd_latch
XSLOW vdd vss clks ib ia t0 t1 slow tutti_pd_latch

* wire loads
CWLPR lpr vss 20f
CWSUM sum vss 10f
CWIA ia vss 10f
CWIB ib vss 10f
CWT0 t0 vss 10f
CWT1 t1 vss 10f
CWTD td vss 10f
CWVBPP vbpp vss 10f
CWCLK clk vss 10f
CWCLKS clks vss 10f
CWFAST fast vss 5f
CWSLOW slow vss 5f
.ends tutti_pd
