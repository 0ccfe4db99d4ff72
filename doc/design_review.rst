Design review
=============

The architecture was reviewed before any design work. The review worked concrete cases through it and kept only faults with a failing case, and a second reading later added three cases (rows 11 to 13). The first circuit was then read again and tried over the whole operating range (rows 14 to 19). Its change of topology for headroom and offset (moderate inversion, the self-cascode of MN1 and MN2) was reviewed by a reviewer with no part in it, who read the specification and the changed netlists and worked cases through them by simulation (rows 20 to 27), and the follow-up change (the MP3 and MP4 cascodes and the X2 power-up aid) was reviewed the same way (rows 28 to 31). Offset runs at the slow and fast corners, made while the cutoff drift was worked on, found one more (row 32). A review of the signed-off design, tried as a new user would and by reading its netlists, benches and checks and running cases that no bench held, found rows 33 to 38. The table keeps each finding with its failing case, how much it matters, what was done, and the run that covers it.

Status refers to ``signoff run signoff/tutti.toml`` of 2026-12-24, which simulates the extracted core with the bias and the decoder as schematic at tt, ss_cold and ff_hot, and to ``signoff run signoff/tutti_schematic.toml`` for the saturation margins, which read devices by name and so run on the schematic. Rows 1 to 13 first held for the first circuit; their status is the present design's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - A plain pfet_01v8 diode needs about 1.5 V at ss_cold and 1.62 V, which leaves MN2 in triode. MN1 then carries too much and the LP gain falls by about 13 dB.
     - blocks lp_dc_gain, lp_cutoff, bp_q
     - Level-shifted pfet diodes for MP3 and the vbp line. MN1 and MN2 are both cascoded by matched lvt devices from one vcas line, so their drains agree. The next-stage loads are pfet_01v8_lvt diodes.
     - dc and ac benches at every corner, met. The headroom row (signoff/tutti_schematic.toml) holds every device that must be saturated to 50 mV at the three corners and at sf and fs, each with 1.62 and 1.98 V and -40 and 105 C: worst 60.3 mV at ff, 1.62 V, 105 C. The architecture's 100 mV is not reached.
   * - 2
     - The MP3 and MP4 area that matching asks for puts their gate pole near 0.4 MHz. Q rises to about 1 and the BP gain at 150 kHz to +2.2 dB.
     - blocks bp_q, pilot_tt, pilot
     - A follower drives the gates. The diode loop has 2 pF with a 4.3 kohm lead resistor at d2, and a 0.65 pF feedforward capacitor from X1 to X2 cancels most of the remaining loop delay.
     - ac (bp_q, MP3 gate pole) and pilot at every corner, met. BP tone between -0.14 and +0.31 dB on the extracted core.
   * - 3
     - The photocurrent in MN5 does not follow the trimmed bias, which compresses the trim span to about +15% at tt.
     - blocks trim_low, trim_high
     - MPQ feeds F with I_Q near 28 uA at tt, and the ladder steps are widened to 9.6% above code 4 and 10% below it, because fc moves about 0.75 times as far as R.
     - trim at every corner on the extracted core, met: -21.2% to -22.5% and +20.6% to +22.1%, steps up to 6.9%.
   * - 4
     - gm R drifts with the inversion level, so the upper trim span at ss_cold is short with 6.6% steps.
     - blocks trim_high at ss_cold
     - Bias and signal nfets share one inversion level (gm/ID near 4.1), with widened ladder steps.
     - trim at ss_cold: -21.2% and +20.8% with 6.5% steps, met.
   * - 5
     - Pair mismatch taken without the factor sqrt(2), and 105 C taken as the worst temperature, understate the offset.
     - blocks offset
     - Pairs counted with sqrt(2), offset run at -40, 27 and 105 C with 50 samples each.
     - offset bench with mismatch on the extracted core, met: 91.3 nA at 105 C. doc/offset_budget.md gives each group's share.
   * - 6
     - MN5 and a separate output copy MN6 differ in drain voltage by 0.25 to 0.4 V, giving 35 to 55 nA of offset through the I_Q subtraction.
     - blocks offset
     - MN5 feeds the common-gate pair MNC and MNO from node F. Both are cascoded by lvt devices on the same gate, so their drains sit at one voltage whatever the ilp pin does.
     - offset and dc. The systematic offset at tt without mismatch fell from 54 nA to 21 nA, and the LP gain error to +0.05 dB.
   * - 7
     - The finite X2 conductance moves the intercept by 17 to 26 nA.
     - degrades offset margin
     - The architecture cascoded MN4. There is no room for that cascode below X2, so MP4 and MN4 are long units instead (doc/failures.md).
     - The x2_gain row (at least 500) reads 7050 to 9520. MP4 is cascoded by MC4 (row 21).
   * - 8
     - Leaving the gate capacitance out of C1 puts Q at 0.81 to 0.85 and fc at 192 kHz at ff_hot.
     - blocks bp_q, lp_cutoff
     - Q and fc set from every capacitance on X1 and X2, with the measured -3 dB frequency centred.
     - ac at every corner on the extracted core, met: fc 128.1 to 165.1 kHz, Q 0.747 to 0.750; bp_q_range holds Q within 0.71 to 0.80 at the supply and temperature ends.
   * - 9
     - A vpd replica that scales with the bias gives only 6.2 uA at ss_cold against a 6.5 uA peak, so vpd collapses.
     - degrades margin
     - The replica has its own leg of four units, 38 uA at tt.
     - The replica now carries 30 uA at tt and 18 uA at ss_cold. The run at ss_cold with 5 uA plus 1.4 uA peak was made in review (row 27). The overload bench (20 uA for 100 us) shows vpd falling to -0.74 V at ss_cold while the input exceeds the replica, and its own row holds the recovery of ilp to 30 us: 6.7 to 10.8 us, met.
   * - 10
     - A start-up figure reads 0 us on a dead bias, and only one ramp was planned.
     - check could pass without proof
     - settle_us is measured against the known photocurrent, and a record that ends outside the band gives no figure. Ramps of 1 us and 1 ms. Every bench checks its bias reference against the corner nominal and prints no figure when it is dead.
     - startup at every corner, met (6.3 to 8.8 us). The first start-up circuit failed this bench at tt with the bias dead, which was caught (doc/failures.md). No planted start-up fault is built; the two planted faults are a layout slip and a ladder slip (rows 18 and 19).
   * - 11
     - With no light and a die of -30 nA offset, MNC would have to source current into X1. It turns off, X2 drifts to ground, and the output reads zero for hundreds of microseconds when light returns.
     - blocks the input range from 0 uA
     - Matched 0.66 uA sources from a weak-inversion gate line (vbx) feed X1 and the MNO cascode node, so MNC and MNO always conduct. Their mismatch counts as offset.
     - lowlight bench, a dark to 0.5 uA step, own row of at most 30 us: 3.0 to 5.4 us, met. Power-up in the dark is row 26.
   * - 12
     - Each level-shifted diode is a two-pole loop. With the first follower sizing it has about 14 degrees of margin, and no bench shows it.
     - blocks stability evidence
     - Capacitance at the diode node (7.2 pF at nb in the bias, 2 pF with 4.3 kohm at d2) and a loop bench with double injection at the follower gate. The margin is the worst over every unity crossing. An earlier 8.5 kohm lead resistor passed a first-crossing check but oscillated near 40 MHz at ff_hot in a transient. The bench now catches it.
     - loop bench, own rows of at least 45 degrees and 6 dB: 64.6 to 72.1 degrees and 7.8 to 11.1 dB, met (row 16).
   * - 13
     - At ff_hot the overdrives nearly double, so the ilp pin at 0.7 V and the ibp pin at 0.5 V leave MNO and MN3 without headroom, while the benches' loads hold both pins higher.
     - blocks the pin table
     - Pin minimums derived from ff_hot: 1.0 V for ilp and 0.75 V for ibp. The F level is set by an lvt diode under the MNC replica, so it follows VT and part of the overdrive.
     - range bench, own rows of at most 3% current change: ilp within 0.18% and ibp within 0.49%, met. Code 7 at 1.62 V and 105 C is row 20.
   * - 14
     - At ff, 105 C and 1.62 V the first circuit gave fc 113.7 kHz, Q 0.596, LP gain -1.63 dB and a saturation margin of -258 mV: MN2C in triode, MPC and MPG out of saturation. At 1.62 V every process corner failed somewhere. The bias spread 3x with MN1 to MN3 at gm/ID 4.1.
     - blocks lp_cutoff, bp_q, lp_dc_gain over the range
     - Moderate inversion for the signal and bias nfets, the MN1/MN2 self-cascode in place of the vcas line, wider split pair, narrower F diode (doc/failures.md).
     - headroom row at the supply and temperature ends of every corner, worst 60.3 mV; lp_dc_gain_range and bp_q_range on the extracted core at the same points, met.
   * - 15
     - The worst saturation margin at ss_cold was 2.6 mV and no row held it.
     - check could pass without proof
     - The headroom row, at least 50 mV, on a configuration of its own, because the margins read devices by name.
     - signoff/tutti_schematic.toml, met.
   * - 16
     - The MP3 diode loop had 4.4 dB of gain margin at tt (\|T\| -4.4 dB at the -180 degree point near 32 MHz), and the loop sweep began at 1 kHz, above its dominant pole.
     - blocks stability evidence
     - Loop sweep from 1 Hz, gain margin over every -180 degree crossing, 3.2 pF with 2.1 kohm at d2.
     - diode_loop_gain_margin row, at least 6 dB: 7.8 to 11.1 dB; at least 6.8 dB at 1.62 and 1.98 V and -40 and 105 C, codes 4 and 7 (schematic).
   * - 17
     - The bias-alive check held the ibp DC to per-corner values from an earlier run and refused a legal run at ss and 105 C as dead.
     - check could fail without a fault
     - The check reads the bias resistor voltage and fails below kT/q ln 4 at the run's temperature.
     - tests/test_post.py; every bench of the runs above.
   * - 18
     - Measurement tests could not catch faults: phase margin tested in one order, harmonics 8 to 10 never exercised, two guards deletable, a 40 us supply record accepted, cutoff_3db giving 16.4 MHz on the band-pass column.
     - check could pass without proof
     - Each measurement tested on known responses, swapped inputs and garbled files, worst picks in both orders, each guard by a case that trips it; cutoff_3db refuses a response that rises 3 dB above its reference.
     - pytest suite (every guard and worst pick was removed once in a scratch copy and a test failed).
   * - 19
     - A drawn slip can pass LVS, because resistor bodies are not compared, and a netlist slip in the trim ladder changes one step only.
     - check could pass without proof
     - Planted faults: RZ drawn 81 um long (layout) and XR6 typed ten times long (bias netlist).
     - faults in signoff/tutti.toml: caught by diode_loop_gain_margin and trim_step.
   * - 20
     - Code 7 at 1.62 V and 105 C: MN2C 43 mV into triode at tt, the loop dead at ff and with low resistors against tt or ss transistors. d2 follows vdd.
     - degrades the trim range at a crossing
     - None in this design. Code 7 raises fc and is needed where the RC product is high, not at ff and 105 C.
     - signoff/pending, trim_code7_low_supply_hot and crossing_headroom; doc/crossings.md.
   * - 21
     - The systematic offset followed the supply: +7, +35 and +63 nA at 1.62, 1.8 and 1.98 V at tt, from d2 - X2 of 0, 0.20 and 0.42 V, and the offset row runs only at 1.8 V.
     - blocks offset
     - Low-VT cascodes MC3 and MC4 on one gate hold the MP3 and MP4 drains equal. Systematic offset now +8 to +15 nA.
     - offset row; lowlight at ff_hot, 1.98 V (5.4 us) sees the supply end.
   * - 22
     - Random offset 28.7 nA sigma, with MP3/MP4 19.6, MP1 against the vbp line 15.3 and MN4 10.2 nA.
     - blocks offset
     - MP1 and the vbp line at four times the area. Larger MP3/MP4 and MB1/MN4 were tried and dropped (doc/failures.md).
     - make offset-budget (doc/offset_budget.md); offset row 91.3 nA.
   * - 23
     - In the dark MNC carries only the low-light current and MNCC kept 12 mV at ss_cold, code 0.
     - degrades margin
     - MNCC and MNOC at W = 60 (from 120): 21 mV at ss_cold, code 0, dark.
     - No row; the headroom row runs at 2.5 uA.
   * - 24
     - At ss_cold with 6.5 uA the lvt load holds ilp at 0.75 V, below the 1.0 V the range bench uses, and MNOC keeps 44 mV; MNXT was missing from the margin list.
     - check could pass without proof
     - MNXT added to the margin list. The pin table rates ilp from 1.0 V, which the range bench checks.
     - headroom row; range bench.
   * - 25
     - The loop bench refused a healthy loop whose phase at 1 kHz was -95 degrees at ss_cold code 0.
     - check could fail without a fault
     - Sweep from 1 Hz.
     - loop bench at every corner.
   * - 26
     - Power-up in the dark was slow: X2 charged only from the low-light current, 123 us at ss_cold with 0.5 uA after a 1 us ramp, against 100 us.
     - blocks start-up at low light
     - XMNS from vdd to X2 with its gate on F.
     - darkup bench, own row of at most 100 us: 9.1 to 12.4 us.
   * - 27
     - With 5 uA plus a 1.5 uA peak tone at ss_cold the THD near f0 is 2.45% (LP) and 5.05% (BP) at 130 kHz.
     - no row binds it
     - Recorded for the datasheet.
     - review run only.
   * - 28
     - With the cascodes the MP3 loop lost phase at code 7: 43 degrees at ff_hot, 42 degrees at sf, 1.98 V, 105 C, against the 2 pF, 4.3 kohm compensation.
     - degrades stability margin
     - The 3.2 pF, 2.1 kohm compensation (row 16), made after this review.
     - at code 7 and the supply and temperature ends: at least 59 degrees and 7.1 dB (schematic, loop bench with the trim pins at 3'b111).
   * - 29
     - At 105 C and code 7, MP3 and MP4 lose saturation (VSD set by VSG(MPK) - VSG(MC3)), by 4 to 100 mV across processes, and MC4 or MC3 leave it at 1.62 V code 7 or at code 0.
     - degrades margin
     - None. A wider MPK helps MC4 at 1.62 V and hurts MP3 at code 7. Trim rows at ff_hot still met.
     - signoff/pending, trim_code7_low_supply_hot.
   * - 30
     - XMNS conducts after a supply step (up to 5.7 uA, 5.8 pC into X2) and a trim change, although its comment said it stays off.
     - degrades margin
     - Comment corrected; the excursion recovers and shortens the settling.
     - review run only.
   * - 31
     - Under the trapezoidal rule i(vilp) rings from point to point after a supply step, which a 10% settling band can misread.
     - check could fail without a fault
     - Gear integration in the startup, darkup and lowlight benches.
     - those benches at every corner.
   * - 32
     - The offset row runs at typical process only. At ff_hot the bias current is about 1.9 times tt and the systematic offset reaches 20 nA at 105 C, so the extracted core read 112.8 nA there.
     - blocks offset at a corner no locked row held
     - MP1 drawn 0.17% narrower than MPB1, which takes out the systematic part (0.15 to 0.2% of I_B1 at every corner).
     - own row offset_corners (50 samples at ss_cold and ff_hot, -40, 27 and 105 C): 81.2 nA at ff_hot and 64.9 nA at ss_cold; the offset row 69.6 nA at tt. ss with res and cap low at 105 C and 1.62 V still reads -105.1 nA (signoff/pending, crossing_headroom).

   * - 33
     - Supply ripple reaches both outputs almost unattenuated. With 1 V of ac on the IP's vdd alone, ilp carries 59 to 64 uA/V and ibp 70 uA/V at 150 kHz on the extracted core, and 1 mV of 150 kHz ripple moves the pilot gain to +1.67 to +1.99 dB. XCNB returns nb, and through the follower vbp, to vss, so the vbp pfets see 0.57 V of every volt of vdd.
     - degrades the pilot tone's accuracy, with no row to catch it
     - XCNB and the MP3 loop's lead resistor RZ return to vdd. The vbp follower MFB sits in its own p-well with its bulk on its source, so vbp follows nb at unity, and vbp and vbn reach the core through 100 kohm low-passes with 17 pF gate capacitors on their own rails. The start-up now pulls nb down.
     - own rows supply_rejection_ilp, supply_rejection_ibp (worst over 10 kHz to 1 MHz, at most 5 uA/V at every corner), supply_rejection_range (both supply and temperature ends) and pilot_ripple (1 mV of 150 kHz on vdd, within 0.5 dB), met: at most 1.60 and 2.36 uA/V at the corners, 3.28 uA/V at ff_hot, 105 C, 1.62 V, pilot +0.21, -0.13 and +0.33 dB. doc/failures.md, Supply ripple reached both outputs.
   * - 34
     - The mixed process corners were never run. With sf and fs and typical passives the headroom row reads 10.6 mV (MP4) at sf, 1.62 V, 105 C, 8.0 mV at sf, 1.98 V, 105 C and 16.5 mV (MC3) at fs, 1.98 V, 105 C. At sf, 105 C, 1.62 V the offset reads 99.8 nA and at fs, -40 C, 1.98 V the gain margin of the diode loops 6.95 dB.
     - blocks headroom at corners no locked row held
     - vcp from a low-VT diode MPK (W = 0.95, L = 4) that follows MC3 and MC4 across process, with a regular-VT shunt MPKR (W = 3, L = 4) that conducts only when hot, and MF3 widened to 120 um for the MC3 room at fs.
     - headroom row with sf and fs as corners of signoff/tutti_schematic.toml, at 1.62 and 1.98 V and -40 and 105 C, met: worst 60.3 mV (MN2A at ff_hot, 105 C, 1.62 V). Offset at sf, 105 C, 1.62 V -85.2 nA and gain margin at fs, -40 C, 1.98 V 7.5 dB (crossings/crossings.toml, extracted core). sf and fs crossings in doc/crossings.md: every row met at sf, 105 C, 1.98 V and fs, 105 C and -40 C, 1.98 V; at sf, 105 C, 1.62 V code 7 collapses (signoff/pending, trim_code7_low_supply_hot).
   * - 35
     - The decoder's slack is a path delay, not a margin. Zero minimum delays on a virtual clock and the smaller of setup and hold make slack_fast_ns the 0.21 ns of the shortest path, which can't go negative, and each select carries 10 fF where it drives a tap switch of about 40 fF.
     - check could not fail
     - The constraints time setup against half a 19.2 MHz period (10 ns at the inputs, 26.04 ns kept at the outputs for the route to the ladder), load each select with its tap switch's gate charge simulated from the kit at each corner (32.6 and 34.0 fF), and leave hold out because the decoder holds no register. The flow fails if a register appears without a hold figure.
     - flow bench, slack_slow and slack_fast rows (the setup slack at each corner, also printed as setup_slack_slow_ns and setup_slack_fast_ns), met: 14.87 and 15.64 ns. tests/test_flow_figures.py.
   * - 36
     - The logic bench runs the model compiled from its typed-in defaults, so its one-trim-step check judges the constants t0 to t7 and not a run. The model's source claims its defaults are a tt fit, which no longer holds, and the selects reach the model with 0.2 ns ideal edges.
     - check judged constants
     - The bench compares, at every code, the model's cutoff with the decoder's select levels against the same model with the select for that code set by the rule 4 trim2 + 2 trim1 + trim0, so the typed scales cancel. The selects have 0.5 ns edges behind 5 kohm into 50 fF. The source says its defaults are placeholders near a tt fit. With the tuned mode the decoder became a code select and row and column decoder, and its check now reads tcode and every row and column line at each of the 128 codes and the 8 pin codes against the rule tcode = active ? code : 16 trim, so no model constant enters it. The model runs only as the replica of the loop bench, whose checks are on the code sequence.
     - logic_bench and logic_reset rows, met (0 and 0). The decoder_swapped_bits fault, now a swap of two column bits in the 128-code decoder, gives 64 failures.
   * - 37
     - The model row compares the cutoff alone and is nearly blind to C1: C1 scaled by 1.1 in the fit moved the cutoff error at ss_cold from 1.27% to 0.70%, while C2 scaled by 1.1 gave -7.9%.
     - check could pass with a wrong model
     - The model bench prints the model's and the transistors' BP Q and their difference, and reads the capacitances at 100 kHz.
     - own row model_q (at most 3%), met at every corner. Planted fault model_fit_c1 (C1 scaled by 1.2 in the fit) is caught by it at 8.2 to 9.2% while model_cutoff stays met.
   * - 38
     - The cutoff moves with the photocurrent (120.5, 128.1 and 140.2 kHz at 0.5, 2.5 and 5 uA at ss_cold) because MN5 carries I_Q + 2 i_in, and at 0 uA Q reads 0.89 at tt and 0.99 at ss_cold because MNOC cuts off. The datasheet gave neither.
     - datasheet incomplete
     - None in the circuit. The datasheet gives the cutoff and Q at 0, 0.5, 2.5 and 5 uA at each corner.
     - photocurrent bench (benches/photocurrent.sp), run by ``make datasheet`` through ``signoff sim signoff/tutti.toml photocurrent``. No row holds it.

Noted and not counted as faults: a floating trim pin has no defined code and can draw shoot-through current, so the pins must be driven; decoder glitches on a code change last far less than the bias time constant. The review found the loop sign, both transfer functions, THD, thermal noise and supply current to hold, and the runs agree: THD 0.07 to 0.29%, noise 2.0 to 2.7 nA rms, supply 138 uA at tt. The second reviews found the bias free of a latched wrong state with and without light, noise and THD unchanged by the cascodes, and the vpd replica within -67 to +35 mV of X1 with a 130 kHz tone at ss_cold.

Tuned mode
----------

The plan of the tuned mode was reviewed before it was built, by a reviewer who had no part in the plan (findings T1 to T5), and the review of the supply-rejection design added T6 and T7. Status refers to ``signoff run signoff/tutti.toml`` of 2026-12-24 (extracted core, with the bias, the replica and the correlator as schematic and the tuning logic in Verilator), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - T1
     - Current alone cannot reach 150 kHz at the slow-RC crossings (f0 106.6 kHz at code 4 with ss, res and cap high, 105 C, 1.62 V), and at ff with res and cap high, 105 C, 1.62 V the loop passes the fold after code 5, where more current lowers f0.
     - blocks the mode there
     - The replica carries a headroom sense: a quarter-width copy of MP4 with about 200 kohm less drain room than MP4 is compared with a copy that has the same room, and room falls once the first has lost 4.5%. The logic never raises the code while room is low. The switched MIM units for the upper range are not built.
     - tune bench at tt, ss_cold and ff_hot (locked at codes 86, 112 and 54; room fell only for under a microsecond during the search at tt and ss_cold, never at a held code); at some crossings the tuned mode fails: locked rises with the centre more than 4% from 150 kHz at fs, 105 C, 1.62 V (the correlator decides hold at every decision), fs, -40 C, 1.62 V and tt, -40 C, 1.98 V. These and the MIM range are open in signoff/pending (tuned_upper_range_mim, tuned_crossings).
   * - T2
     - The replica had no photodiode capacitance, so the main filter would lock 3.0% low.
     - blocks the accuracy row
     - 1 pF of MIM on the replica's X1 and half of CFF, and the replica's wire loads are half of the drawn core's extracted wiring at each node.
     - replica bench (replica_match, 3 sigma of 50 samples at tt): 1.38%, met; tune_f0 at every corner.
   * - T3
     - A sign-only detector walks c, c+1, c forever, locked never rises, and dropping tune_en snapped the bias back by up to 40%.
     - blocks locked and the hold
     - A ternary correlator (fast, hold, slow) with a 5 mV threshold, one code per change once the search is over and only after two equal decisions, locked after eight holds in a row, and a walk back one code per settling wait.
     - logic bench (logic_bench, 0 failures): lock from pin codes 0 and 7, a 2 ms hold with no code change, tracking of a two-code drift and the walk back, on the model; tune bench code sequence to lock and the walk's first step at every corner. The planted slip tune_lock_count (lock on the seventh hold) is caught by logic_bench.
   * - T4
     - The accuracy budget did not close: 3 sigma of the replica's 0.73% is 2.2%, a sign-only stop is a full step off, and a 1 uA calibration DC is off the main filter's density.
     - blocks the accuracy row
     - I_C = 1.25 uA, so the replica runs at the main filter's 2.5 uA density, and 128 codes of about 0.4% of f0.
     - tune_f0 (within 4% at the three sign-off corners): 2.01% at tt, 0.59% at ss_cold, 0.99% at ff_hot, met; replica_match 1.38%.
   * - T5
     - The tuning logic in d_cosim draws nothing from vdd, so a tuned supply figure would miss the clocked flip-flops.
     - check could pass without proof
     - Everything but the prescaler moves on its terminal count, on one clock. The tune_supply bench adds the current of the synthesised logic, from a transistor run of its sky130_fd_sc_hd cells with refclk running, to the analog current at the code where the replica meets 150 kHz.
     - tuned_supply_current at tt: 214.3 (204.5 uA analog at code 85, 9.8 uA of logic) uA against 190, missed, in signoff/pending with its attempt in doc/failures.md (The tuned supply current read 207 uA at the held code).
   * - T6
     - The 100 kohm bias low-passes slow every code change, vbp and vbn settle at different rates, and one 7% pin step moved ilp by 24% of its DC.
     - blocks the hold and the 2% step budget
     - A settling wait of three calibration periods (20 us) after every change, MCN widened to 250 um so the vbn corner meets the vbp corner, fine devices at L = 8 with a 20 pF capacitor on vbni, and 16 fine steps of about 1.05% of the bias current between taps.
     - tune_step_ilp and tune_step_ibp at tt: 1.09% and 0.81%, met; doc/failures.md (One code step kicked ilp by 3.2% and ibp by 2.3%).
   * - T7
     - Codes 6 and 7 at 1.62 V and 105 C break the supply rejection (10.1 and 7.5 uA/V at code 6, 44.5 uA/V at code 7 at ff with low passives, extracted core).
     - a held code breaks a met row
     - The logic never raises the code while room is low, but a search step of up to 32 codes can land past the code where room falls, and the code is then held there. The tune bench runs the main filter's supply rejection at the held code.
     - tune_supply_rejection at every corner: 1.43 at tt, 2.10 at ss_cold, 1.32 at ff_hot uA/V, met; the pin codes 6 and 7 stay open in signoff/pending (trim_code7_low_supply_hot).
