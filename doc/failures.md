# Design failures

Each entry is a value or circuit that did not work in simulation, with the change that followed. Runs are `signoff sim signoff/tutti.toml BENCH --corner tt` unless a corner or `--at` point is named. Entries up to "The THD bench took over six minutes" are from the first circuit on the schematic. The later ones come from the move to moderate inversion, and their figures are on the schematic unless they say extracted.

## The W/L of 1 for MN1 gave 57 uS, not 35 uS, at 6 uA

Cause: the architecture took W/L = 1 for gm1 = 35 uS at 6 uA, which is gm/ID 5.8 and needs a much weaker device in sky130 (about 270 uA/V2 for nfet_01v8). The first ac run came out with the bias at 2.3 uA and the loop far off.

Fix: the signal and bias nfets run at W/L = 0.375 and gm/ID near 4.1 (tables in sizing/). With every capacitance on X1 counted, the bias settled at about 9 uA at tt instead of 6 uA, and the vbp line devices were widened to W/L = 3.

## Channel lengths above 20 um have no model

Cause: the kit bins nfet_01v8 and pfet_01v8 up to L = 20 um, so L = 32 um failed with "could not find a valid modelname".

Fix: long devices are series pairs of two L = 20 um devices with a shared gate (MN1, MN2, MN3, MB1 units, MN4).

## The k = 0.3 mirror ratios were 7% off

Cause: MP4 (W = 12) against MP3 (W = 40), and MN4 (W = 4.5) against MB1 (W = 15), differ in width and in drain voltage. Narrow-width effects and VDS put MN1 at 0.93 times MP1, a systematic offset of 0.36 uA.

Fix: every ratio in the offset path is made of identical units. MP3 is four units of MP4 and MB1 is four units of MN4, so k = 0.25. The mirror imbalance at X1 fell to about 15 nA.

## The MN4 cascode has no room

Cause: X2 sits at one VGS of MN5 (0.9 V at tt), and a cascode that holds MN4 at the vbn level needs about 0.1 V more than that.

Fix: MN4 is a long series pair without a cascode. Its drain is X2, which is within 20 mV of the vbn level at tt. The dc bench reports an X2 gain gm5/g2 of about 3200, above the 500 the offset budget asks for.

## A cascode gate of X1 plus one VGS does not fit at 1.62 V

Cause: the two-diode stack (MN1 replica plus cascode replica) reaches about 1.55 V at ss_cold, which leaves its pfet source no headroom.

Fix: MN1 and MN2 are both cascoded by matched nfet_01v8_lvt devices with their gates on vcas, so their drains agree whatever vcas is. vcas comes from an MN1 replica at a quarter of its density under an lvt replica, which places the drains about 0.1 V below X1.

## MP3 and MP4 drains differed by 0.27 V

Cause: with an nfet_01v8 follower, d2 sat at 1.18 V while X2 sat at 0.9 V.

Fix: the follower is an nfet_01v8_lvt of W = 60 um in weak inversion, which brings d2 to about 50 mV of X2 at tt.

## The follower sink from vbn left saturation

Cause: g3 sits near 0.4 V at tt and lower at 1.62 V, while a vbn-gated sink needs about 0.38 V. The dc bench reported a 34 mV margin.

Fix: the follower load is a res_high_po resistor of about 13 kohm, which carries about 30 uA at tt.

## The vbp diode loop had 2 degrees of phase margin

Cause: the loop bench showed the follower pole of the vbp line (about 15 pF of pfet gates) close to the unity-gain frequency set by 0.8 pF at nb.

Fix: 7.2 pF of MIM at nb. The loop bench now reports 97 to 103 degrees over the corners.

## Compensating the MP3 loop for margin raised the band-pass gain

Cause: 4 pF at d2 gave 65 degrees but put the MP3 gate pole at 2.4 MHz. The loop delay lowers the damping term of the biquad, and the BP tone at 150 kHz read +0.67 dB. With 0.45 pF at d2 the pole rose to 13 MHz, but the loop gain crossed unity near 40 MHz and the margin was negative.

Fix: 2 pF at d2 in series with a res_high_po lead resistor.

## An 8.5 kohm lead resistor made the MP3 loop ring near 40 MHz

Cause: above the lead zero the loop gain flattens at gm3 Rz, and with the follower and gate capacitance it rose back above one between 16 and 60 MHz with the phase past -180 degrees. The loop bench only looked at the first unity crossing and reported 59 degrees at ff_hot, while a transient from the operating point at ff_hot oscillated with 1.6 V on g3. The same ringing made the startup, lowlight and THD benches fail at ff_hot.

Fix: the resistor is 4.3 kohm, and the loop bench takes the worst margin over every unity crossing, with Middlebrook's double injection so that both sides of the probe keep their loading. The margins are now 52 to 63 degrees, the highest gain above 5 MHz is 0.93 at ff_hot, and the transient at ff_hot is quiet.

## The MP3 and F poles still lifted the BP gain by 0.44 dB

Cause: together the two poles add about 70 ns of delay, against tau2 of 1.5 us.

Fix: a 0.65 pF MIM from X1 to X2 feeds the integrator ahead of the mirror, so its zero cancels most of that delay. The pilot bench reads +0.22 dB at tt, +0.11 dB at ss_cold and +0.17 dB at ff_hot in the last signoff run.

## The start-up injector could not start the bias

Cause: it connected nb to vbn, and in the zero-current state both sit at ground, so no current flowed. The startup bench came up with vbn at 12 mV and the bias-alive check rejected the run.

Fix: the injector pulls vbp to ground while nst is high, which turns on every pfet of the bias.

## The trim steps were compressed to 0.75 of the resistor steps

Cause: the photocurrent share of MN5 and the inversion level change with the bias, so a 7% resistor step moved fc by about 5.3%. The first trim run gave -18.6% and +16.4%.

Fix: the ladder steps are 9.6% above code 4 and 10% below it. The trim bench gives -21.2%, +21.1% and a largest step of 6.7% at tt, and -20.2%, +20.6% and 6.7% at ss_cold. 

## MNC and MNO drain voltages made a 1% gain and offset error

Cause: MNC drains at X1 (0.98 V) and MNO at the ilp pin (1.2 to 1.3 V). With an output conductance near 3%/V the ratio fell from 1.017 at 1 uA to 1.007 at 4 uA, which reads as 54 nA of offset. A longer or smaller MNC pair only brought it to 41 nA.

Fix: MNC and MNO each get an lvt cascode on the vcg gate, so their drains sit at one voltage whatever the pin does. The 0.66 uA source that returns the low-light current feeds the MNO cascode node instead of the ilp pin, for the same reason and because a pfet on the pin would leave saturation at ff_hot, where the lvt load holds the pin only 0.39 V below vdd. The offset at tt without mismatch is now 21 nA and the LP gain error +0.05 dB.

## F set by a resistor drop could not cover trim and corners

Cause: F was a fixed res_high_po drop of the bias current above the MNC replica. The drop scales with the bias current, 1/R^2 under trim, while the MN5 overdrive scales with 1/R. At code 0 F fell below the MN5 overdrive and fc collapsed to 78 kHz at tt, and at ff_hot the vcg source left saturation.

Fix: an lvt diode under the MNC replica sets F at one low VT plus part of the overdrive, so it follows both. MNC and MNO run at W/L = 1.33 to keep their saturation voltage low at ff_hot.

## The low-light sources left saturation at ff_hot

Cause: on the vbp line their saturation voltage is near 0.4 V at ff_hot.

Fix: a separate gate line (vbx) from three diode-connected units in weak inversion, fed by one MB1 unit, brings it near 0.1 V.

## The vbp follower sink left saturation at ff_hot

Cause: vbp sits at 0.62 V at ff_hot and a vbn-gated sink needs 0.66 V there.

Fix: a 57 kohm res_high_po load, as for the MP3 follower.

## The trim rows failed at ff_hot

Cause: at ff_hot codes 6 and 7 ran the bias at about three times its tt current. MP3 then needed a larger gate drive, d2 fell, and MN2C and MN2 left saturation, so fc dropped from code 6 to code 7. The lower steps also compressed to about 5% there, and the lowest code reached -18.5%.

Fix: the moderate-inversion design below. The trim rows are met at every corner on the extracted core.

## The THD bench took over six minutes

Cause: reltol = 1e-5 with a 0.2 us step over 1.5 ms.

Fix: reltol = 1e-4 and a 0.5 us step over 1.3 ms (thirteen periods, the last ten measured).

## Fast and hot at low supply stopped working

Cause: `signoff sim signoff/tutti.toml ac dc --corner ff_hot --at vdd=1.62` gave lp_fc 113.7 kHz, Q 0.596, LP gain -1.63 dB and a worst saturation margin of -258 mV. The bias current spread about 3x over process, temperature and trim (5.4 uA at ss_cold, 9.3 uA at tt, 16.7 uA at ff_hot, 1.7 times more at code 7), and MN1, MN2 and MN3 sat at gm/ID 4.1, so their overdrive grew with it. MN2C was in triode because d2 follows vdd, and the vcas line left MPC no room. At 1.62 V every process corner failed somewhere, not only ff.

Fix: the signal and bias nfets run 1.5 times wider (gm/ID near 6.5 for a pair at tt), so the bias is about 7 uA at tt and spreads 2x. MN1C and MN2C have their gates on X1 (a self-cascode), which removes the vcas line and keeps about VT_n - VT_lvt across MN1. The split pair MNC/MNO and its cascodes were widened and F is set by a narrower lvt diode. The worst margin over tt, ss and ff at 1.62 and 1.98 V and -40 and 105 C is now 58 mV at code 4 (signoff/tutti_schematic.toml, headroom row).

## In moderate inversion the upper trim span compressed at ff_hot

Cause: with MN5 at W = 8.5, L = 4 in strong inversion, gm5 grew more slowly than gm1 over the codes, Q fell from 0.77 to 0.69 at code 7 and fc rose only 14% from code 4 to 7 at ff_hot. Making MN5 narrower to keep Q put it out of saturation at 105 C.

Fix: MN5 is W = 27, L = 10, closer to the bias in inversion, and the feedforward capacitor (30 x 30, later 33 x 33 um) takes Q back to 0.74. The ladder lengths were refitted from the measured steps (6.5% below code 4 and 6.8% above at tt).

## The offset row took six attempts

1. The first circuit: |mean| + 3 sigma of 125 to 128 nA (mean near +25 nA, sigma 33 nA).
2. Moderate inversion and the self-cascode: 115 to 127 nA. Sigma fell to 25 nA, but the mean rose to +35 to +54 nA. The MP3 drain d2 follows vdd while the MP4 drain X2 follows VGS5, and the 0.19 V between them at tt moved the intercept by 121 nA/V (`make offset-budget`).
3. MP3 and MP4 as series pairs of L = 20 raised their VSG to 1.58 V at ff, 105 C, so the MP3 follower ran out of room and MN2C fell 175 mV into triode at 1.62 V. Dropped.
4. MP1 and the vbp line as series pairs at the same width halved the vbp density, and trim_high at ff_hot fell to 18.5%. Dropped.
5. MP3 and MP4 at W = 20 in series pairs brought the MP3 diode loop to -5 degrees of phase margin at ff_hot. Dropped. The same sizes tried again with the final compensation still gave 7 to 25 degrees and a pilot gain of +0.78 dB.
6. Low-VT cascodes MC3 and MC4 on one gate (vcp from a wide diode MPK) hold the MP3 and MP4 drains equal at every supply. The mean fell to +8 to +15 nA, and with MP1 against the vbp line at four times the area (W = 96 in series pairs of L = 16, same density) sigma is about 26 nA. The extracted core gives 91.3 nA at 105 C in `signoff sim signoff/tutti.toml offset --corner tt`.

MB1 and MN4 at four times the area (stacks of four L = 20 devices) cut their share from 11.3 to 6.0 nA, but a bias at L = 80 against MN1 at L = 40 no longer tracked over the codes, and trim_high at ff_hot fell to 19.6% on the extracted core. They were put back.

## The bias-alive check refused legal runs

Cause: it held the ibp current to per-corner values from an earlier run, so `--at temp=105` at ss and every new corner name were refused as a dead bias.

Fix: every bench writes the voltage across the bias resistor, and the check fails any value below kT/q ln 4 at the run's temperature, which no live K = 4 beta multiplier goes under.

## Power-up in the dark took 128 us at ss_cold

Cause: X2 starts at 0 V and charges only from k times the 0.66 uA low-light current until MN5 turns on. With 0.5 uA of light after a 1 us ramp, ilp settled 128 us after the ramp at ss_cold (benches/darkup.sp), against 100 us for the start-up row.

Fix: XMNS (W = 2, L = 1) from vdd to X2 with its gate on F conducts while MN5 is off and F sits near vdd. The dark power-up row reads 9.7 to 14 us now. It also conducts for a few microseconds after a supply step or a trim change, which speeds the recovery of X2.

## The MP3 diode loop had 3.4 to 4.4 dB of gain margin

Cause: the loop bench, now swept from 1 Hz, showed |T| of -3.4 dB at ff_hot where the phase passes -180 degrees near 30 MHz. Above the lead zero the loop gain flattens at gm3 Rz.

Fix: 3.2 pF (40 x 40 um) at d2 with a 2.1 kohm lead resistor. The gain margin is 7.6 to 11 dB and the phase margin 64 to 72 degrees at every corner, and at least 6.8 dB and 59 degrees at 1.62 and 1.98 V, -40 and 105 C, codes 4 and 7. The slower MP3 diode raised the pilot gain to +0.43 dB at ff_hot, so the feedforward capacitor went to 33 x 33 um.

## Settling figures rang on the extracted core

Cause: after the supply ramp, i(vilp) alternated by up to 0.45 uA from one time point to the next under the trapezoidal rule, around the right mean, and the startup and dark power-up posts read it as unsettled at tt.

Fix: the startup, darkup and lowlight benches use Gear integration.

## Code 7 at 1.62 V and 105 C is short of headroom

Cause: d2 = vdd - VSG(MP3) + VGS(MF3) follows vdd, and at code 7 and 105 C the bias current is near 3 times its tt value at ff. At tt, 1.62 V, 105 C, code 7 MN2C is 43 mV into triode, and at ff it loses the loop. The MP3 cascodes add the same trade: a wider MPK gives MC4 room at 1.62 V and code 4, but takes VSD from MP3 and MP4 at code 7 and 105 C (-34 mV at ss and -31 mV at ff, 1.98 V). The same limit shows at code 4 with ss transistors against low resistors at 105 C and 1.62 V, where MP4 is 42 mV short (doc/crossings.md). MP3 and MP4 units at W = 16 fix that point but take the MP3 loop gain margin to 4.3 dB at ff_hot, and 4.8 pF at d2 to restore it lifts the pilot gain to +0.34 dB, so they were not taken.

Attempts, each with the trim bench of crossings/crossings.toml at ff, 105 C and 1.62 V on the schematic:

1. A wider MPK, above: MC4 gains room at code 4, and MP3 and MP4 lose 31 to 34 mV at code 7 and 105 C.
2. MF3 at W = 30 (more VGS, so d2 sits higher for MN2C): code 6 holds (+3.0% from code 4) and code 7 still collapses, -47.7% from code 4. The headroom row keeps 61.6 mV and the MP3 loop 7.9 dB and 63 degrees at ff_hot.
3. MF3 at W = 15: code 7 at -33.5% and code 6 at +8.2% against the +12.8% it needs for the 7% step. Headroom 59.9 mV, loop 8.3 dB and 63 degrees.

Fix: not done. d2 follows vdd - VSG(MP3), which at ff, 105 C and code 7 leaves no room for MN2C at 1.62 V, and a higher follower VGS takes it from MC3. Code 7 is the upward trim, which a part at 105 C and ff does not need; doc/crossings.md and signoff/pending carry it.

## Codes 6 and 7 at 1.62 V and 105 C break the supply rejection

Cause: the same lack of room as code 7's, one code earlier. The supply-rejection rows run at code 4 alone. The psrr bench at ff_hot with `--at vdd=1.62` (ff with low passives, 105 C) and the trim pins at code 6 gives 10.1 uA/V at ilp (worst near 32 kHz) and 7.50 uA/V at ibp (near 45 kHz) on the extracted core, because MN2C sits 117 mV into triode on the schematic there. At code 7 the same run gives 44.5 uA/V at ibp (at 10 kHz, the band's edge). At -40 C and 1.62 V the same corner holds 2.2 and 3.4 uA/V at code 6, and 2.5 and 3.9 uA/V at code 7. These runs were made with `signoff sim signoff/tutti.toml psrr --corner ff_hot --at vdd=1.62` and the pin fixture set to each code, on the pin-mode design before the tuned mode.

Fix: not done in pin mode, where codes 6 and 7 are the upward trim that a part at ff and 105 C does not need. In tuned mode the logic never raises the code while the replica's room signal is low, but a search step of up to 32 codes can land past the code where room falls, and the code is then held there; the tune bench prints the supply rejection at the code it holds. signoff/pending carries both codes.

## The two-node model put the cutoff 4.8% off

Cause: the model first carried gm1, k, gm5/2, the two conductances and the three capacitances, all read from ac runs of the extracted core at tt, and its LP cutoff came out 4.8% below the transistors'. The feedback from X2 into X1 had an imaginary part equal to 10.2 pF over the 1 to 10 kHz decade, against 0.6 pF the other way, from the pole of node F (the MN5 drain, about 1.5 MHz).

Fix: node F is a first-order lag of tau5 in the model, taken from that imaginary part less the X1 to X2 capacitance (about 103 ns). The model now sits 0.7 to 1.5% above the transistors at the three corners and at 1.62 and 1.98 V, -40 and 105 C.

## The model found a second operating point at ss_cold

Cause: MN3, the BP copy, has a little more gm than the whole X1 node holds, so g1 (the X1 conductance left over by the MN1 law) came out at -100 nS. Against the photodiode's 10 Mohm that gave the model a second DC solution with X1 at -60 kV, and ngspice took it at ss_cold and ff_hot.

Fix: the model bench scales MN1's law down to the X1 node where MN3's law gives more, and g1 is at least zero in the model.

## The model's noise came out 1.4 to 1.85 times the transistors'

Cause: the node sources were the short-circuit noise currents of X1 and X2, and 93% of X1's came from the bias lines (MPB1, MPB2, MB1, MB2). In the closed loop that noise reaches X1 and the feedback together and largely cancels, so two independent sources counted it in full (4.8 nA against 2.9 nA at tt, from the model records). The transistors' input noise also rises from 40 kHz on, which no node source gave: MN5 and MPQ add noise at F, and the split sends it to X1 and ilp alike.

Fix: the model bench fits the transistors' closed-loop input noise up to 300 kHz with the two node sources scaled by one white and one flicker share (0.09 to 0.18) and a white source at F that the model splits like MN5's current. The model's noise is now 12% under the transistors' over 1 to 150 kHz at every corner (2.59 against 2.96 nA at tt).

## MP3 and MP4 leave saturation with ss transistors against low resistors at 105 C

Cause: the cascodes hold the MP3 and MP4 drains at VSG(MPK) - VSG(MC3) below vdd, which follows MPK's current, while MP3's own Vdsat grows faster with the high bias current that low resistors give at 105 C. At ss with res and cap low, 105 C and 1.62 V, MP4 is 42 mV and MP3 37 mV into triode at code 4 (headroom bench of crossings/crossings_schematic.toml, schematic). The LP gain, fc and Q still hold there.

Attempts, each on the schematic with the headroom bench at that crossing and at tt, ss_cold, ff_hot and ff with res and cap high, each at 1.62 and 1.98 V and -40 and 105 C:

1. MP3 and MP4 units at W = 16 (lower Vdsat) alone: the MP3 loop gain margin fell to 4.3 dB at ff_hot, and 4.8 pF at d2 to restore it lifted the pilot gain to +0.34 dB.
2. The same units with CD2 at 49 x 49 um: the crossing reaches +36 mV, but ff with res and cap high at 105 C and 1.98 V falls to -11 mV.
3. MPK narrower, for more VSD at MP3 and MP4: W = 30 gives -6 mV at the crossing and 42.9 mV at ff_hot, 105 C, 1.62 V (under the 50 mV row); W = 20 gives +24 mV and 14.9 mV there.

Fix: not done at the time. One drain reference for MP3 and MP4 couldn't follow both the ss, low-resistor Vdsat and the MC3 and MC4 room at ff with high resistors within 1.62 V.

The low-VT MPK with its regular-VT shunt MPKR, made later for the mixed corners (see The cascode reference failed at the mixed corners sf and fs), also lifts MP3 and MP4 to 52.8 and 59.0 mV at this crossing at 1.62 and 1.98 V. The row still misses there, now on MPG of the bias (37.5 mV at 1.62 V) and MN1A (49.2 mV at 1.98 V). The offset row reads -105.1 nA at 105 C and 1.62 V (50 samples, extracted core), where it read -154 nA, and the pilot gain +0.39 dB, where it read +0.51 dB.

## The untrimmed cutoff drifts out of its window over temperature

Cause: at every corner fc falls about 9% from 27 C to 105 C and rises as much at -40 C, so the extracted core spans 106.1 to 200.0 kHz over the five corners of the tempco runs, against 115 to 190 kHz. About a third of the drift is the +514 ppm/K of res_high_po. The rest comes from the signal devices in moderate inversion. On the schematic at tt, gm1 rises 12.8% and gm5 17.6% from 105 C to -40 C while the ladder falls only 7.3%, and MN5 also carries a photocurrent share that does not follow the bias. A flat fc needs the bias current to rise about 2.5 times over the range, against 1.7 times now.

Four changes to the bias were simulated, each with the ladder rescaled to centre the cutoff:

1. K = 2 (two MB2 units, ladder at 0.57 times its length). The core sits nearer strong inversion, where the current follows 1/(mu R^2) and rises faster with temperature. K = 8 moved the other way (9.5% drift at tt on the schematic).
2. MPB2 as one short device (W = 4.9, L = 2). At a fixed VSG a short pfet gains less current with temperature than the L = 32 pair of MPB1, so the MPB1 to MPB2 ratio rises with temperature, and the beta multiplier multiplies that ratio about three times into the current. It steepens the cutoff against the resistor corner as well (200.4 against 111.3 kHz at 27 C, from 184.8 and 116.3).
3. A thick-oxide nfet_g5v0d10v5 (W = 60, L = 1) beside MB2. Its VGS falls 1.4 mV/K at low density, while MB1 sits near its zero-temperature-coefficient point, so it conducts only when hot and raises K with temperature.
4. A thick-oxide leg (W = 160, L = 1, gate on vbn) from nb over its own 130 kohm res_high_po to ground, ladder at 1.31 times its length. It adds a current that is near zero at -40 C, rises steeply, and follows R only in part.

Extracted cutoff at -40, 27 and 105 C (kHz), with the worst headroom row value at tt, ss_cold and ff_hot:

| Attempt | tt | ss_cold | ff_hot | ss, res and cap low | ff, res and cap high | tt drift | Worst headroom |
|---|---|---|---|---|---|---|---|
| As built | 157.1, 144.7, 132.1 | 128.3, 118.1, 108.2 | 198.5, 183.0, 165.5 | 200.0, 184.8, 167.5 | 126.4, 116.3, 106.1 | 8.7% | 60.9 mV |
| 1 | 158.1, 146.8, 135.1 | 128.9, 119.8, 110.8 | 199.7, 185.3, 168.7 | 200.7, 186.7, 169.8 | 126.3, 117.4, 108.1 | 8.0% | 49.8 mV |
| 2 | 151.5, 146.9, 139.4 | 124.5, 120.0, 113.8 | 191.7, 187.4, 176.8 | 206.3, 200.4, 103.2 | 114.4, 111.3, 105.9 | 5.1% | 10.9 mV |
| 3 | 152.6, 144.1, 140.9 | 124.6, 116.7, 113.1 | 193.0, 184.8, 181.2 | 193.6, 183.0, 169.5 | 123.2, 116.9, 114.6 | 5.9% | -39.1 mV |
| 4 | 148.3, 147.0, 139.9 | 119.1, 118.6, 113.9 | 191.0, 188.6, 176.5 | 186.7, 186.7, 170.8 | 120.8, 119.5, 113.5 | 4.8% | -0.5 mV |

Attempt 4 came closest. Every version that flattens the drift raises the hot current, and the worst headroom falls at ff_hot, 105 C and 1.62 V (MN2C) and at ss_cold, 105 C and 1.98 V (MP3 and MP4, 40 mV in attempt 4). Attempts 1 and 2 also widened the trim steps to 7.8 and 9.3% at tt. In attempt 4 the leg does not follow the taps, so the trim span differs by corner. With the taps refitted, the largest step is 7.2% at tt and 7.7% at ss_cold while ff_hot reaches only -19.3% and +18.5%, and no single ladder fits both. Attempt 4 also raised the offset to 100.8 nA at tt and 125.7 nA at ff_hot (from 91.3 and 112.8) and moved the pilot tone at ss_cold from -0.14 to -0.55 dB. The ac, dc, loop, startup and dark power-up rows held.

Fix: not done, and the bias is as built. The bias can only choose the current, because every current in the core follows the vbn and vbp lines, and at ss_cold and 105 C no current meets both the window and the headroom row. With the ladder at 0.90 times its length the cutoff there reaches 115.4 kHz, but MP3 and MP4 keep only 36.0 mV at 1.62 V and 32.5 mV at 1.98 V. The window needs more room in the lossless integrator at 105 C first. A temperature shape like that of attempt 4 can then follow, with a leg that the taps also scale.

## The trim rows miss at the crossings

Cause: the cutoff moves less than the ladder resistance in moderate inversion, and by how much less depends on the corner. Over the three upper steps the transistors with high resistors at 105 C give 6.04% a step (+19.2% at code 7) and ss with low resistors at -40 C gives 7.38% (+23.8%), a ratio of 1.22. One ladder needs a ratio of at most 1.116 to give +20% at the first within 7% steps at the second.

Attempts, each keeping the code 4 resistance and with the trim bench of crossings/crossings.toml on the extracted core at ss, 105 C, 1.62 V (res and cap high), ff with res and cap high at 105 C, ss with res and cap low at -40 C, and ff_hot at -40 C:

| Upper ladder steps | Code 7 at ss, 105 C (%) | Code 7 at ff, high RC, 105 C (%) | Largest step, ss low RC (%) | Largest step, ff, -40 C (%) |
|---|---|---|---|---|
| as built | 19.24 | 19.21 | 7.43 | 7.18 |
| 1. all three 5% shorter | 18.32 | 18.28 | 7.05 | 6.89 |
| 2. all three 5% longer | 20.18 | 20.14 | 7.86 | 7.48 |
| 3. 8%, 3% longer and 3% shorter from code 4 up | 19.85 | 19.81 | 7.85 | 7.67 |

Fix: not done. Each ladder trades one row for the other at these crossings, and at the three locked corners the as-built ladder meets all three trim rows. The ladder stays as built.

## The offset row missed at ff_hot

Cause: the sign-off run holds the offset row at typical process (at -40, 27 and 105 C). At ff_hot the bias current is about 1.9 times tt, sigma(I) = gm sigma(VT) grows with it, and the systematic offset reaches 20 nA at 105 C. The extracted core gives 112.8 nA (sigma 29.8 nA) at ff_hot and 105 C, and ss with res and cap low gives -133.5 nA at 105 C, where MP3 and MP4 also leave saturation. ss_cold gives 75.4 nA and ff with res and cap high 78.0 nA. A copy of the offset budget at ff_hot (schematic) puts 22.2 of the 28.8 nA sigma in MP3 and MP4, 19.9 nA of it in MP4.

Attempts, with the offset bench on the schematic (50 samples, fixed seeds) at ff_hot, where the as-built design gives 106.2 nA:

1. MP3 and MP4 units at W = 16: 106.3 nA. In moderate inversion gm rises with W almost as fast as sigma(VT) falls.
2. Every MP3 and MP4 unit as a series pair of W = 20, L = 20 (four times the area at the same W/L): 83.0 nA at ff_hot and 68.2 nA at tt, but four times the gate load on g3 takes the MP3 loop to 6.9 to 24.7 degrees and 1.0 to 4.0 dB, and the ac post refuses the g3 response (12 to 20 dB of peaking).
3. MP4 alone as such a pair: the stacked device no longer matches the single MP3 units, the offset row reads -296 to -500 nA at ff_hot, Q rises to 0.78 to 0.81 and the pilot gain to +0.37 to +0.96 dB.

The series pairs of attempt 2 need a follower for g3 with four times the gm (about 90 uA more supply current at tt, against 61 uA of margin) or a slower MP3 diode, which the pilot row does not leave room for.

Fix: the systematic part. It is 0.15 to 0.2% of I_B1 at every corner (10.5 nA at tt, 20.3 nA at ff_hot and 105 C), so MP1 is drawn 0.17% narrower than MPB1 (W = 95.84 against 96). On the extracted core the row now reads 78.5 nA at tt, 93.1 nA at ff_hot (96.6 nA at 1.62 V), 73.2 nA at ss_cold and 67.8 nA at ff with res and cap high. ss with res and cap low still reads -154 nA at 105 C, where MP3 and MP4 are in triode (see MP3 and MP4 leave saturation with ss transistors against low resistors at 105 C).

## Supply ripple reached both outputs at 60 to 75 uA/V

Cause: the bias lines did not follow the rail that their devices' sources sit on. XCNB returned nb to vss, so above the vbp loop's bandwidth nb, and vbp through its follower, stayed put while vdd moved, and the vbp pfets (MP1, MPQ, MPR) turned 0.57 V of every volt of vdd into current at X1 and F. CD2's lead resistor RZ returned the MP3 loop to vss the same way, which moved the source-gate voltage of MP3 and MP4. Even with both on vdd, the nfet follower MFB passes only about 0.8 of nb to vbp because of its body effect, and the vbn line copies what is left through MPB1. The psrr bench (ac on the IP's vdd alone) read 68 to 75 uA/V at tt, ss_cold and ff_hot on the extracted core, and the pilot bench with 1 mV of 150 kHz ripple read up to +1.99 dB.

Attempts, with the psrr bench on the extracted core at tt unless named (ilp and ibp, worst over 10 kHz to 1 MHz):

1. XCNB and RZ on vdd: 15.8 and 16.8 uA/V (schematic core).
2. With that, XCNB cut to 1.8 pF for a faster vbp loop and a 100 kohm low-pass from the bias into the core's vbp: 2.7 and 3.1 uA/V, but the loop bench read a phase margin of 4.7 degrees at tt and -2.2 degrees at ff_hot for the vbp loop. At 4.5 pF it read 5.0 and 5.6 uA/V with 37 degrees at ff_hot, and at 7.2 pF 7.8 and 8.5 uA/V with 70 degrees, so the loop speed alone cannot do it.
3. XCNB back at 12.8 pF on vdd, with 1 Mohm low-passes into the core's vbp and vbn, each with a 9 pF gate capacitor to its own rail: 1.3 and 1.7 uA/V, and the input noise fell to 2.05 nA because the low-passes also take out the bias's own noise. The lines then charge through 1 Mohm at power-up, so start-up took 131 us and dark power-up 169 us. With 300 kohm: 2.3 and 3.3 uA/V, and still 65 and 77 us.
4. MFB in its own p-well on deep n-well with its bulk on its source, so vbp follows nb at unity, and 100 kohm low-passes with 17 pF gate capacitors: 1.26 and 1.89 uA/V at tt, 1.67 and 2.42 at ss_cold, 1.23 and 1.87 at ff_hot, and at most 3.41 uA/V at 1.62 and 1.98 V, -40 and 105 C (ff_hot, 105 C, 1.62 V). Start-up takes 12.5 to 17.1 us and dark power-up 21 to 22 us, the input noise is 1.96 to 2.70 nA, and the vbp loop keeps 79 to 82 degrees.

Two side failures came with attempt 4. The kit's pw2dn diode at the new p-well stalled the operating point for minutes and then left the bias dead, so the junction is carried as its capacitance (80 fF at 1.3 V reverse). With XCNB on vdd, nb starts at vdd, the follower holds vbp near vdd, and the operating point settled with the bias dead, so the start-up device MSI now pulls nb down instead of vbp.

Fix: attempt 4, with XCNB and RZ on vdd. The pilot bench with 1 mV of 150 kHz ripple reads +0.21 dB at tt, -0.13 dB at ss_cold and +0.33 dB at ff_hot, within 0.07 dB of the pilot bench without ripple at every supply and temperature end.

## The cascode reference failed at the mixed corners sf and fs

Cause: MP3 and MP4 keep VSG(MPK) - VSG(MC3) of drain room, with MPK a regular-VT pfet and MC3 and MC4 low-VT ones. In this kit the low-VT pfet moves about 0.15 V further than the regular one between sf and fs, so the split between MP3 and MC3 moved the wrong way with process. On the schematic headroom bench, MP3 and MP4 read 9.3 to 12.1 mV at sf, 105 C (1.62 and 1.98 V) and MC3 14.3 mV at fs, 105 C, 1.98 V, against the 50 mV row. The total room of the stack was enough at every point.

Attempts, each on the schematic headroom bench at tt, ss_cold, ff_hot, sf and fs, nominal and at 1.62 and 1.98 V and -40 and 105 C (25 points, worst margin):

1. MPK as a single low-VT diode, swept over W = 0.42 to 4 um and L = 0.5 to 20 um, with MF3 at W = 60 and 120: best 54.7 mV (W = 3.5, L = 12), and 46.8 mV at W = 1, L = 4 (MC4 at ff_hot, 105 C, 1.62 V). One size trades MP4 at sf, -40 C against MC4 at ff_hot, 105 C, and 0.1 um of width moves the worst by 10 to 30 mV.
2. A low-VT MPK with a res_high_po resistor of 20 to 80 um at its source: best 46.0 mV. The drop grows with the bias current when hot, which pushes the split the wrong way.
3. A low-VT MPK under a copy of MC4 with a 130 to 300 kohm resistor at its source (the drop tracking Vdsat): -137 to +28 mV, with far too much rise with temperature.
4. A self-cascode reference (a regular-VT pfet with its gate on vcp under a low-VT diode), W = 2 to 40 um at L = 20: -635 to -123 mV. Its drop has to exceed VT of the regular device less VSG(MC3), about 0.45 V.
5. A low-VT MPK with a regular-VT pfet in parallel: wide or short shunts (W = 4 to 50 um at L = 1, W = 16 to 50 um at L = 4) clamp vcp and collapse sf at 105 C (-133 to +35 mV). A narrow one (W = 2 to 3.5 um, L = 4) that conducts only when hot gives 56.9 to 60.3 mV.

Fix: attempt 5 with MPK at W = 0.95, L = 4 (low-VT) and MPKR at W = 3, L = 4 (regular VT), and MF3 widened from 60 to 120 um, because with MF3 at 60 um the same pair gave 35.4 mV (MC3 at fs, 105 C, 1.98 V). The worst of the 25 points is 60.3 mV (MN2A at ff_hot, 105 C, 1.62 V), and the lossless integrator's own devices keep 64.2 mV or more. MPK's width sits in a narrow optimum: 0.90 and 1.00 um give 54.5 and 56.7 mV. MPKR takes 0.2 to 1% of MNK's current at -40 C and 11 to 18% at 105 C, which holds vcp up when hot, where MC4 needs the room. The offset at sf, 105 C, 1.62 V now reads -85.2 nA (50 samples, extracted core, 99.8 nA before) and the gain margin of the diode loops at fs, -40 C, 1.98 V reads 7.5 dB (6.95 dB before).

## The model fit broke when the bias lines got low-passes

Cause: with the bias lines reaching the core through RC low-passes (1 Mohm in an intermediate version), the core's pfet gates on vbp made the capacitance at X1 depend on frequency, so C1 read at 10 kHz came out up to 3 pF high and the model's Q sat 3.01% from the transistors' at tt, 1.62 V, 105 C. The resistors' noise also has a shape that none of the model's noise terms follows, so the closed-loop noise fit returned a negative share and the model bench failed at ff_hot and at tt, 1.98 V, -40 C.

Fix: the fit reads the capacitances at 100 kHz, near the cutoff, and fits the closed-loop noise shares with each one held at or above zero. With the 100 kohm low-passes of the present bias the model rows are met at every corner, and the model's input noise is within 4% of the transistors'.

## One code step kicked ilp by 3.2% and ibp by 2.3%

Cause: the first tuned bias had 96 codes, 12 ladder rows of 8 fine steps, and each fine step raised the bias current by about 2.3% at tt, because the current moves about 2.2 times as far as f0 in this bias. ibp carries I_B1, so its DC moves by the whole current step, and I_Q moves by the same share ahead of the loop that balances it at F, which ilp shows as a transient. At a row change the widest fine device (W = 9.39 um, L = 20) turned on together with the tap switch, and its channel charge, drawn from vbni, kicked vbp by 8 mV for a 2.2 mV step. The tune bench at tt read 3.19% on ilp and 2.32% on ibp for the step 58 to 57, and a deck that steps the code at tt (schematic) read 7.9% on ilp from code 48 to 47.

Attempts, each on that step deck at tt, schematic, over the steps 58-57, 57-58, 47-48, 48-47 and 40-41:

1. 1 and 4 pF on the ladder top ns, against a break in the tap change: no change (7.79 and 7.39% at 48 to 47).
2. 20 pF on vbni: ilp 1.93 to 5.63%, ibp unchanged at 2.2 to 3.0%.
3. The bias low-passes at 200 and 300 kohm, and 300 kohm with 20 pF on vbni: ilp at best 1.42 to 2.69%, ibp still 2.24 to 2.34% within a row, because a slower line leaves the DC step as it is, and 1% settling of vbp would need 50 to 60 us.
4. Fine devices at L = 8 with W scaled by 1/2.5: the row-change kick was gone (3.84% of ilp for a 2.79% DC step, against 3.10% for 1.90% within a row).

Fix: 128 codes, eight rows on the pin taps by sixteen fine devices at L = 8, fitted at row 5 for equal steps of 1.05% of the bias current (0.54 to 2.22% over every code at tt, monotonic), MCN widened to 250 um so vbn settles with vbp, and a 20 pF gate capacitor MCI on vbni. The step deck then reads 0.98 to 1.52% on ilp and 1.04 to 1.61% on ibp at tt. The pin codes sit on column 0 of their own tap, so pin mode is the bias as before.

## The calibration tone reached the main ibp at -58.8 dB

Cause: the replica and the detector took their vbp from the bias output that also feeds the core. The replica's X1 and F swing with the calibration current, and their drain-gate capacitance on the replica's pfets (MP1, MPQ, the calibration source) put that swing on the shared vbp. The replica bench read -58.8 dB at tt (50 samples within 0.3 dB), against -60 dB.

A 1 mF capacitor on each of the replica's own gate lines in turn (ac only) gave -66.2 dB for vbp, -59.5 dB for vbn, -58.8 dB for vbx and -54.6 dB for vcg, so vbp carried most of it.

Fix: the bias gives the replica and the detector a line of their own, vbpr, through 200 kohm from vbpi with half of MCP, near the vbp time constant. The replica bench reads -64.4 dB at tt. Giving vbn the same treatment read -63.3 dB and was left out.

## The operating point failed at ss_cold with the replica switched off

Cause: four devices of the replica's headroom sense were nfets of W = 0.42 and 0.44 um at L = 20, which fall in the kit's bin for W of 0.42 to 0.55 um and L of 8 to 20 um. At ss the bin's pclm turns negative (-0.0043), which ngspice reports only with its model check on and otherwise turns into NaN in the iterations. With tune_en low those devices sit near cut-off, and the operating point of every bench failed at ss_cold (ac, tune), while tt passed. Removing the replica, or only its headroom sense, let it converge.

Fix: each of those devices is a series pair of W = 0.84 um (0.88 for the 5% wider one) at L = 20, the same W/L in the next bin, and the narrowest fine device of the bias is W = 0.6, L = 16.81 instead of W = 0.5, L = 14.01. The ac bench converges at ss_cold and its four supply and temperature ends.

## The tune transient took four seconds of CPU a microsecond

Cause: the d_cosim bridges make ngspice cut trtol from 7 to 1 for the whole circuit, and tran's maximum step defaulted to its 2 ns print step. 20 us of the whole circuit with refclk running took 78 s for 21,300 time points at tt.

Fix: `set xtrtol=7` and a 10 ns maximum step in the tune deck, which took 42 s for 10,200 points. Most of the rest are the refclk edges, about 13 points each. The tune bench at tt takes about 14 minutes of CPU.

## The tune bench stopped two microseconds after lock

Cause: after the run stopped at locked, the deck raised VTOFF and resumed for 45 us, but the first `stop when` was still set and stopped the run again at the next point. The walk back's first step was never in the record, so at tt, where the search ends in a step of two codes, the bench had no one-code step and printed no step figures.

Fix: `delete all` before the second `stop when`.

## The logic current run ran past 30 minutes

Cause: the transistor run of the synthesised tuning logic had a 0.1 ns print step, which ngspice also took as its largest step, so 4.2 us of about 3000 cell transistors needed over 42,000 time points.

Fix: a 0.5 ns largest step, with the clock's 1 ns edges setting the rest.

## The tuning logic locked with active low

Cause: when tune_en rose again in the clock in which a walk back reached the pin code, active fell in that clock while tune_en was still inside its synchroniser. The reset request stayed off because tune_en was high, and the WALK state returned to the search with active still low, so the decoder kept the pin code and the loop ran open to a lock. The reset test in Icarus found it with a case that raises tune_en at the end of a walk.

Fix: the WALK state raises active again when it sees tune_en high.

## The tuned supply current read 207 uA at the held code

Cause: the tuned mode holds code 82 at tt, about 18 codes above the pin code, because the pin mode centres the LP cutoff at 146 kHz and so the band-pass centre near 139.6 kHz. At that code the bias and the core draw 155.2 uA against 138.3 uA at the pin code, and the replica drew 49.8 uA, against 41 uA in the plan: its MP3 follower took 15.9 uA and its copy of MN3, kept for its share of the X1 capacitance, 4.3 uA. With 4.5 uA for the detector and 9.8 uA for the logic, the supply read 219 uA at code 82 (operating point, schematic, tt).

Attempt 1: the MN3 copy replaced by 2.4 pF of MIM, its gate capacitance at the X1 level, and the replica's follower at a quarter of MF3's width and current, which keeps its gate voltage. The replica then draws 37.6 uA at code 82, and the replica bench moves from 0.32% to 0.64% mean and 0.17% to 0.20% sigma of f0 ratio (3 sigma of 50 samples 1.30% against 2.2%). The tune_supply bench then reads 208.8 uA at tt (199.0 uA analog at code 81 with refclk running, 9.8 uA of logic), still over 190 uA.
