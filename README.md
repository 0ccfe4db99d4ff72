# tutti-pilot

tutti-pilot is a current-mode Butterworth biquad in SKY130 (1.8 V devices, 1.62 to 1.98 V, -40 to 105 C) for the monitor photodiode of an optical transceiver. From one photocurrent it gives a 150 kHz low-pass output (ilp) that reports average optical power and a band-pass output (ibp) centred at the same frequency that supervises a pilot tone. The loop is a lossy current-mirror integrator followed by a lossless one, with the second output fed back to the first input, after the technique of "Current-Mirror Based Filters With Reduced Circuit Complexity" (Nako, Psychalinos, Minaei and Yuce, International Journal of Circuit Theory and Applications, 2025), Section 2.1 for the lossless integrator and Section 3 for the two-integrator-loop biquad. A constant-gm bias on res_high_po sets every gm, and a 3-bit static trim of its resistor re-centres the cutoff. In the tuned mode, a half-scale replica of the filter, a correlator and a small state machine on a 19.2 MHz reference clock step a finer bias code until the band-pass centre sits at 150 kHz, which holds at the three sign-off corners but not at some crossings of the operating range (Tuned mode).

    iin ──► X1 [MN1 self-cascoded diode, C1] ──► MN2 ──► MC3 ──► MP3 (level-shifted diode) ──► MP4 ──► MC4 ──► X2 [C2, MN4 sink]
             ▲      └──► MN3 ─────────────────────────────────────────────────────────────────────────────────► ibp
             │                                                                                                    │
             └── MNCC ◄ MNC ◄── F ◄── MN5 (gate X2), MPQ feeds F                                                  │
                                └──► MNO ► MNOC ──────────────────────────────────────────────────────────────────► ilp
    trim[2:0] ───────────────────────────────────────────► tutti_trim (code select, decoder) ─► row[7:0], col[15:0] ─► tutti_bias (ladder, fine code, start-up, low-passes) ─► vbn, vbp, vcg, vbx, vbpr
    refclk, tune_en ─► tutti_tune (prescaler, decisions, code) ─► code[6:0], active ─┘      └─► tcode[6:0]
                         ▲ fast, slow, room     └─► cal, win, rst, strobe, locked
                         └── tutti_pd (two MIM integrators, two latches) ◄── lpr ◄── tutti_replica (half-scale filter on vbn, vbpr, vcg, vbx, calibration source, headroom sense)

The signal and bias nfets run in moderate inversion (gm/ID near 6.5 for a series pair at tt), so the bias current is about 7 uA at tt and spreads about 2x over process, temperature and trim. MN1 and MN2 are cascoded by low-VT devices whose gates sit on X1, and MP3 and MP4 by low-VT pfets on one gate, so both mirrors keep equal drain voltages at every supply. That gate comes from a low-VT diode with a small regular-VT shunt, so the drain room of MP3 and MC3 holds at the mixed corners sf and fs too. Every bias line follows the rail that its devices' sources sit on: the vbp follower has its bulk on its own source, the loop capacitors return to vdd, and vbp and vbn reach the core through 100 kohm low-passes. Supply ripple therefore reaches ilp and ibp at 2.2 uA/V or less between 10 kHz and 1 MHz. The filter core (both integrators, the mirrors and the MIM array) is drawn by one gdstk script and passes DRC and LVS. A Verilog-A model, fitted at each corner to block runs of the extracted core, agrees with the transistors on the LP cutoff within 1.6% and on the BP Q within 0.5%, and carries the records too long for CI. The tuning logic and the decoder have a self-checking bench around the model in Icarus and go through the stock OpenROAD flow. doc/datasheet.md is the datasheet. During a 20 uA overload at ss_cold the vpd replica (18 uA there) runs out and vpd falls to -0.74 V, and ilp recovers to within 10% of its final value within 10.9 us of the overload's end.

## Results

The figures come from `signoff run signoff/tutti.toml` of 2026-12-24, which simulates the extracted core (Magic, capacitance only) with the bias and the decoder as schematic, at tt, ss_cold and ff_hot. signoff's own table says "on the schematic" for these rows, because the bias and the decoder are schematic; its runs print "Schematic of tutti_trim, tutti_bias", and the core in them is the extracted netlist. The model row compares the Verilog-A model with the extracted core at each corner, and the decoder rows come from its RTL in Icarus and its routed layout. The headroom and X2 gain rows come from `signoff run signoff/tutti_schematic.toml` of the same day on the schematic, because they read devices by name, and that configuration adds the mixed corners sf and fs with typical passives. Worst is the figure furthest toward the limit, and the offset is over 50 mismatch samples at -40, 27 and 105 C. Settling times are to within 10% of the final value. doc/datasheet.md has every row with its source, and the trim table at every corner.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| LP -3 dB frequency at 2.5 uA (kHz) | 115 to 190 | 143.9 | 127.7 | ss_cold | met |
| BP Q | 0.6 to 0.85 | 0.745 | 0.750 | ss_cold | met |
| LP DC gain at 2.5 uA (dB) | -0.5 to 0.5 | -0.011 | -0.032 | ss_cold | met |
| Offset, \|mean\| + 3 sigma (nA) | at most 100 | 79.2 (27 C) | 80.0 | tt, -40 C | met |
| LP THD, 10 kHz, 0.7 uA rms (%) | at most 2 | 0.16 | 0.29 | ss_cold | met |
| LP THD, stretch (%) | at most 1 | 0.16 | 0.29 | ss_cold | met |
| Input noise, 1 to 150 kHz (nA rms) | at most 5 | 2.04 | 2.35 | ff_hot | met |
| Supply current (uA) | at most 200 | 138.3 | | tt only | met |
| Largest trim step at 2.5 uA (%) | at most 7 | 6.86 | 6.86 | tt | met |
| Lowest trim code at 2.5 uA (%) | at most -20 | -22.2 | -21.1 | ss_cold | met |
| Highest trim code at 2.5 uA (%) | at least 20 | 22.0 | 20.5 | ff_hot | met |
| BP gain at the 150 kHz pilot tone, tt (dB) | -0.5 to 0.5 | 0.19 | | tt only | met |
| BP gain at the pilot tone (dB) | -1.5 to 0.5 | 0.19 | 0.30 | ff_hot | met |
| Settling after a supply ramp (us) | at most 100 | 22.5 | 24.8 | ss_cold | met |
| Model against transistors, LP cutoff (%) | at most 3 | 1.29 | 1.53 | ss_cold | met |
| Logic bench failures | 0 | 0 | | Icarus and the model | met |
| Logic reset test, unknown outputs | 0 | 0 | | Icarus | met |
| Logic routing and DRC violations | 0 | 0 | | routed layout | met |
| Logic slack, slow corner, 5% derate, worse of setup and hold (ns) | at least 0 | 0.278 | | routed layout | met |
| Logic slack, fast corner, 5% derate, worse of setup and hold (ns) | at least 0 | 0.157 | | routed layout | met |
| Cutoff drift over temperature, stretch (%) | at most 5 | 8.9 | | tt only | missed (stretch, gates nothing) |
| Model against transistors, BP Q (%) | at most 3 | 0.25 | 0.49 | ff_hot | met |
| Settling after a dark to 0.5 uA step (us) | at most 30 | 3.1 | 3.7 | ss_cold | met |
| Settling after a 1 us ramp with 0.5 uA of light (us) | at most 100 | 35.7 | 38.8 | ff_hot | met |
| Recovery after 100 us of 20 uA overload (us) | at most 30 | 8.2 | 10.9 | ss_cold | met |
| Phase margin of the pfet diode loops (deg) | at least 45 | 68.8 | 63.5 | ff_hot | met |
| Gain margin of the pfet diode loops (dB) | at least 6 | 8.9 | 7.9 | ff_hot | met |
| ilp current change at 1.0 V (%) | -3 to 3 | -0.07 | -0.20 | ff_hot | met |
| ibp current change at 0.75 V (%) | -3 to 3 | -0.39 | -0.48 | ff_hot | met |
| LP DC gain at 1.62/1.98 V and -40/105 C (dB) | -0.5 to 0.5 | -0.028 | -0.044 | ff_hot, 105 C, 1.62 V | met |
| BP Q at 1.62/1.98 V and -40/105 C | 0.6 to 0.85 | 0.769 | 0.794 | ff_hot, -40 C, 1.62 V | met |
| Offset at ss_cold and ff_hot, -40/27/105 C (nA) | at most 100 | | 96.5 | ff_hot, 105 C | met |
| ilp per volt of ac on vdd, 10 kHz to 1 MHz (uA/V) | at most 5 | 0.89 | 1.07 | ss_cold | met |
| ibp per volt of ac on vdd, 10 kHz to 1 MHz (uA/V) | at most 5 | 1.30 | 1.60 | ss_cold | met |
| Worse of the two at 1.62/1.98 V and -40/105 C (uA/V) | at most 5 | 1.99 | 2.18 | ff_hot, 105 C, 1.62 V | met |
| BP gain at the pilot tone with 1 mV of 150 kHz on vdd (dB) | -0.5 to 0.5 | 0.22 | 0.34 | ff_hot | met |
| Worst saturation margin at 1.62/1.98 V and -40/105 C, five corners (mV), schematic | at least 50 | 66.6 | 60.3 | ff_hot, 105 C, 1.62 V | met |
| X2 gain gm5/g2, five corners, schematic | at least 500 | 8485 | 7197 | ff_hot | met |
| Tuned BP centre against 150 kHz (%) | -4 to 4 | 2.01 | 2.01 | tt | met |
| Tuned time to lock from pin code 4 (us) | at most 1000 | 294.3 | 294.3 | tt, ff_hot | met |
| Tuned supply rejection at the held code, worse of ilp and ibp (uA/V) | at most 5 | 1.43 | 2.10 | ss_cold | met |
| Tuned ilp step at a one-code change (%) | at most 2 | 1.09 | | tt only | met |
| Tuned ibp step at a one-code change (%) | at most 2 | 0.81 | | tt only | met |
| Replica against main filter, f90 ratio, 3 sigma of 50 samples (%) | -2.2 to 2.2 | 1.38 | | tt only | met |
| Calibration tone into the main ibp at 150 kHz, ac current into the replica's X1 at the pin code, tt (dB) | at most -60 | -63.2 | | tt only | met |
| Tuned supply current with refclk running (uA) | at most 190 | 214.3 | | tt only | missed (pending) |

With tune_en low every row is met in pin mode as before. Some pin-mode figures moved with the tuned mode's changes to the shared bias: MCN grew from 100 to 250 um and vbni gained a 20 pF gate capacitor, which lowered the supply rejection figures and the input noise and slowed the settling after a supply ramp (15.7 to 22.5 us at tt) and after a ramp with light (22.0 to 35.7 us). The offset rows moved (67.9 to 79.2 nA at tt, 81.2 to 96.5 nA at the corners) with no change to the DC circuit of pin mode: the new blocks' devices draw mismatch from the same seeded sequence, so the core's 50 samples are not those of the earlier run. The rows after the logic's are the project's own. The tuned rows come from the tune, replica and tune_supply benches of the same run, with the tuning logic built by Verilator into d_cosim and, for the supply row, from a transistor run of its synthesised cells. The five planted faults (the MP3 loop resistor drawn ten times long, a typo in the trim ladder, MNO drawn 69 um wide in place of 96, two trim bits swapped in the decoder, and C1 taken 1.2 times too large in the model fit) are each caught by the row named in signoff/tutti.toml. The offset budget of each matched group is in doc/offset_budget.md (`make offset-budget`), the runs at the crossings of the operating range are in doc/crossings.md (`make crossings`), and the review of the design with the run that covers each finding is in doc/design_review.rst.

## Model

model/tutti_biquad.va is the two-node model: X1 with the EKV law of MN1, its conductance and C1, X2 with the mirror ratio k, g2 and C2, the split that returns half of MN5's current to X1, the lag of node F, the input offset, and current noise at X1, X2 and F. The model bench (`signoff sim signoff/tutti.toml model --corner tt`, tutti/model_bench.py) runs the extracted core at the corner it is given: an operating point and a sweep for MN5's law, a sweep with X2 held for MN1's law, ac runs with one node shorted at a time for the admittances, and short-circuit and closed-loop noise. It fits the model, runs it, and prints the cutoff and BP Q errors with the parameters. The model's cutoff sits 1.04 to 1.53% above the transistors' at the three corners and within 1.8% at 1.62 and 1.98 V and -40 and 105 C at every corner, and its Q within 0.5% at the corners and 0.81% at those ends. Its input noise is within 3% of the transistors' (doc/model_thd.md). The model's defaults are placeholders near a tt fit; every bench passes the fit of its own run. The records too long for CI run on the model: `make model-thd` (doc/model_thd.md, THD against amplitude) and `make model-pilot` (doc/model_pilot.md, a 21 ms pilot-tone record with seeded input noise).

## Tuned mode

With tune_en high and a 19.2 MHz clock on refclk, the band-pass centre is locked to 150 kHz at the three sign-off corners. At some crossings locked rises with the centre more than 4% from 150 kHz (fs at 105 C and 1.62 V, where the correlator decides hold at every decision, fs at -40 C and 1.62 V, and tt at -40 C and 1.98 V), so there locked does not show that the centre is at 150 kHz. A half-scale replica of the filter (tutti_replica) sits on the same bias lines as the main filter, with 1 pF of MIM on its X1 for half the benched photodiode, and is driven by a square calibration current of 0 or 2.5 uA at refclk/128, 150.0 kHz. At its centre the replica's LP output lags the calibration current by 90 degrees. The correlator (tutti_pd) steers the LP current less its mean onto one 5 pF MIM integrator in the first half of the period and onto another in the second, and after a period two clocked latches compare the difference against plus and minus a 5 mV threshold: fast, slow or hold. The tuning logic (rtl/tutti_tune.sv) then moves the bias code. It starts at the pin code, searches in halving steps from 32 codes, waits three calibration periods (20 us) after every change so that the bias lines settle, then tracks one code at a time after two equal decisions, and raises locked after eight holds in a row. When tune_en falls, the code walks back to the pin code one step per settling wait, and the logic goes back to reset. The main filter's signal path is never switched.

| tune_en | refclk | Code | Behaviour |
|---|---|---|---|
| 0 | ignored | the pin code, 16 trim | the signed-off pin mode; the replica and the detector are off and the logic is held in reset |
| 0 to 1 | running | searched from the pin code | locked stays low until eight holds in a row |
| 1 | running | tracked, one code per change | at most one change per settling wait and two equal decisions |
| 1 to 0 | running | walks back to the pin code | one code per settling wait, then reset |
| 1 | stopped | held | the filter keeps its last code; locked is valid only while refclk runs |

The bias code is tcode = 16 row + column. The row picks one of the eight ladder taps, which are the pin codes' taps, and the column turns on one of 15 fine devices beside MB2 of the beta multiplier, so that each code raises the bias current by about 1.05% and f0 by about 0.4%. The pin code p is code 16p on its own tap with no fine device, so pin mode is the signed-off bias exactly. The codes reach about -22% to +28% of the f0 of code 64 at tt. The replica's headroom sense (room) falls once a copy of its MP4 with less drain room than MP4 starts to lose current. The logic reads room before each change and never raises the code while room is low, but a search step of up to 32 codes can land past the code where room falls, and the code is then held there.

The replica locks at its LP's -90 degree point, which sits about 2% below the main filter's BP magnitude peak, so the tuned BP centre reads 0.6 to 2.0% above 150 kHz at the three corners (2.01% at tt, on the extracted core, `signoff run signoff/tutti.toml` of 2026-12-24). The loop locked within 194 to 294 us, at codes 86, 112 and 54 at tt, ss_cold and ff_hot, and the replica's room signal fell only for under a microsecond at the search's first code at tt and ss_cold, never at a held code. The replica and the detector take their vbp from a low-pass of their own, because the calibration swing on a shared vbp reached the main ibp at -58.8 dB.

The tune bench (`signoff sim signoff/tutti.toml tune`, tutti/tune_bench.py, decks in tune/) runs the whole circuit from tune_en rising at pin code 4, with refclk through 1 kohm with 1 ns edges and the tuning logic built by Verilator into d_cosim, until locked, then drops tune_en for 36 us, in which the walk back takes its first step. It prints the code sequence, the time to lock, the largest ilp and ibp excursion after a one-code change, and the analog supply current at the held code, and then runs the main filter at the held code for its BP centre and supply rejection. It takes about 14 minutes of CPU at each corner. The replica bench runs the replica against the main filter over 50 mismatch samples and the calibration tone's coupling into the main ibp, and the tune_supply bench adds the current of the synthesised tuning logic, from a transistor run of its cells with refclk running, to the analog current at the pin code.

## Logic

rtl/tutti_tune.sv is the tuning logic and rtl/tutti_trim.sv the code select and ladder decoder (tcode = active ? code : 16 trim, a one-hot row of tcode[6:4] and a one-hot column of tcode[3:0]). The logic bench (`make logic`, logic/run_logic.py) runs them in Icarus. A reset test starts every pin unknown and then floating, counts unknown outputs once the pins are driven, and takes the logic through lock, walk back, loss of bias and a stopped clock. The decoder check drives every code 0 to 127 on the tuning path and every pin code through d_cosim in ngspice and checks tcode and exactly one row and one column at each. The loop bench closes the tuning loop around the Verilog-A model as the replica (the model has the code pins) with a stand-in for the correlator, and checks lock from pin codes 0 and 7 within 1 ms, a 2 ms hold with no code change, tracking of a two-code drift and the walk back to the pin code. The flow bench (`make flow`, flow/run_flow.py, flow/README.md) takes both through the stock OpenROAD flow on sky130hd at 19.2 MHz with the slow and fast corners, and reads the violations and the setup and hold slack at each corner with a 5% derate, with every output loaded by the gates it drives. The routed logic has 363 cells, above the 300 that the plan allowed.

## Layout

![drawn core](doc/layout_core.png)

The core is 365 x 354 um (129,000 um2), most of it the common-centroid array of 20 C1 and 40 C2 units of 20 x 20 um MIM inside a ring of dummies. MN1, MN2 and MN3 are interdigitated with end dummies, MP3's four units and MP4 share one row in common centroid with their cascodes beside them, and MNC and MNO are interdigitated with their cascodes in the same order. `signoff run signoff/tutti_core.toml` reports zero DRC errors in KLayout's and Magic's rules, an LVS match of 104 devices and 13 ports, 2.9 pF of extracted wiring, and the core's own LP DC gain row at tt, ss_cold and ff_hot.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | input | photocurrent into the pin, 0 to 5 uA DC plus a tone |
| vpd | output | photodiode return at the iin DC level |
| ilp | output | sinks i_lp, equal to the input DC, for pin voltages from 1.0 V to vdd |
| ibp | output | sinks I_B1 + i_bp (I_B1 about 7 uA at tt), for pin voltages from 0.75 V to vdd |
| trim0, trim1, trim2 | input | static cutoff trim, 1.8 V CMOS, must be driven; untrimmed code 3'b100 |
| refclk | input | 19.2 MHz reference for the tuned mode, 1.8 V CMOS; ignored while tune_en is low |
| tune_en | input | static, 1.8 V CMOS, must be driven; high selects the tuned mode |
| locked | output | high once the tuned code has held for eight decisions, with the band-pass centre within 4% of 150 kHz at the sign-off corners; valid while refclk runs |
| tcode0..tcode6 | output | the bias code in use (16 trim + fine code), for test and telemetry |

The photodiode (a current source with 2 pF and 10 Mohm) sits between vpd and iin. The benches load ilp and ibp with a diode-connected pfet_01v8_lvt (W = 10 um, L = 2 um) on a supply equal to vdd, the input of the next stage.

## Blocks

| Block | File | Ports |
|---|---|---|
| tutti_bias | spice/tutti_bias.spice | vdd vss row0..row7 col0..col15 vbn vbp vcg vbx vbpr nb nbf alive |
| tutti_trim | spice/tutti_trim.spice (generated from rtl/tutti_trim.sv) | vdd vss trim0..trim2 code0..code6 active tcode0..tcode6 row0..row7 col0..col15 |
| tutti_tune | rtl/tutti_tune.sv, run in the benches as its Verilator build through spice/tutti_tune.spice | vdd vss refclk tune_en alive trim0..trim2 fast slow room cal win rst strobe code0..code6 active locked |
| tutti_replica | spice/tutti_replica.spice | vdd vss vbn vbp vcg vbx cal en lpr room |
| tutti_pd | spice/tutti_pd.spice | vdd vss vbp en lpr win rst strobe fast slow |
| tutti_lossy | spice/tutti_lossy.spice | vdd vss vbp vbx x1 d2 ibp vpd |
| tutti_lossless | spice/tutti_lossless.spice | vdd vss vbn d2 d2f x2 g3 |
| tutti_mirrors | spice/tutti_mirrors.spice | vdd vss vbp vbx vcg x1 x2 ilp |
| tutti_caps | spice/tutti_caps.spice | x1 x2 vss |
| tutti_core | spice/tutti_core.spice, drawn by layout/tutti_core.py | vdd vss vbn vbp vcg vbx iin vpd ibp ilp d2 d2f g3 |
| tutti_pilot | spice/tutti_pilot.spice | vdd vss iin vpd ibp ilp trim0..trim2 refclk tune_en locked tcode0..tcode6 |

The ports nb and nbf of the bias, and d2 and d2f of the core, are the two ends of each level-shifted diode loop. They are tied together one level up, and the loop bench opens the loop between them. g3, the MP3 gate, is a core pin so that the ac bench can probe it on the extracted core. The core's sub-blocks carry no estimated wire loads, because the drawn core is simulated from its extraction; the bias keeps its estimates.

## Getting started

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`), together with ngspice, OpenVAF, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD-flow-scripts under FLOW_HOME and the SKY130 kit under PDK_ROOT, and Python 3.11 with numpy and gdstk (pytest for the tests, matplotlib for `make plots`, `make datasheet` and the model records). Only a run whose last line is SIGNOFF PASS is signed off.

On a fresh machine, from the project root:

    python3 -m pip install numpy gdstk && make layout pilot   # main job: the pilot tone through the whole circuit at tt
    bash .ci/run                                               # tests: tables, decoder, layout, model and logic library rebuilt, pytest, signoff runs

`make bench BENCH=ac CORNER=ss_cold` runs one bench at one corner, `make sizing` prints the device sizes from the gm/ID tables, `make tables` and `make trim` rebuild the generated files (sizing/*.csv and spice/tutti_trim.spice), `make tune` builds the tuning logic's Verilator library that the whole-circuit benches load, `make layout` draws the core into build/layout/, `make model` compiles the Verilog-A model, and `make layout-png` redraws doc/layout_core.png. Outside CI, `make crossings` (about an hour on eight cores, the tune bench included) rewrites doc/crossings.md, `make offset-budget` (about two minutes) rewrites doc/offset_budget.md, `make model-thd` (about a minute) and `make model-pilot` (about eight minutes) rewrite the model records, and `make datasheet` rewrites doc/datasheet.md from the last sign-off runs and a fresh photocurrent sweep (`signoff sim signoff/tutti.toml photocurrent`).

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the generated decoder netlist |
| layout/ | the gdstk script that draws the core, and the deck of the core's own row |
| rtl/, synth/ | tuning logic and decoder RTL and their Yosys scripts |
| model/ | the Verilog-A model and the decks of the model bench |
| logic/, flow/ | the tuning logic's bench and reset test, and the OpenROAD flow script and constraints of the logic |
| tune/ | the decks of the tune bench (tutti/tune_bench.py) and of the tuned supply bench |
| tools/ | the gate-netlist to SPICE converter, the offset budget, the model records, the datasheet generator and the response plot |
| benches/ | plain ngspice decks, one a bench, with shared supply, trim pin and load fixtures |
| tutti/ | measurements (post of every bench), the model bench and its fits, gm/ID tables and sizing |
| sizing/ | gm/ID tables, generated by `python3 -m tutti.gmid` |
| signoff/ | configurations (the filter on its extracted core, the drawn core, the schematic margins), the locked limits and the pending list |
| crossings/ | the crossing-run script and its configurations of the passives-against-transistors and mixed corners |
| tests/ | pytest suite, with the project's own inputs and the planted fault patches in tests/cases/ |
| doc/ | the datasheet (doc/datasheet.md, `make datasheet`), design review, design failures, offset budget, crossing runs, plots |

## Open items

signoff/pending lists every figure still missed, with its best figure and where its attempts are recorded (doc/failures.md). Apart from the stretch row, they lie at combinations of the operating range that no locked corner holds (doc/crossings.md, `make crossings` of 2026-12-24, extracted core, with the saturation margins on the schematic). The untrimmed cutoff leaves its window at the RC-worst crossings over temperature (105.3 to 199.3 kHz), and one trim code brings each back. The trim rows miss by up to 0.9% at some crossings, because the cutoff follows the ladder by a different share at each. With ss transistors against low resistors at 105 C, MP3 and MP4 now keep 52.8 mV or more, but MPG of the bias holds 37.5 mV at 1.62 V and MN1A 49.2 mV at 1.98 V, and the offset row reads -105.1 nA there at 1.62 V. Code 7 at 1.62 V and 105 C runs out of headroom at ff, sf and with low resistors. The sf and fs crossings at 105 C and 1.98 V and fs at -40 C meet every row they run. The stretch tempco row reads 8.9% against 5%. In the tuned mode, the supply current at tt misses its 190 uA (see the results above), because the tuned code sits 17 codes above the pin code and the replica draws 37.6 uA; the switched MIM units for the upper tuning range are not built, so the slow-RC crossings are out of the tuned range; at some crossings locked rises with the band-pass centre more than 4% from 150 kHz (Tuned mode); the long records of the tuned mode on the model are not built; and the datasheet does not yet give the tuned centre's move with photodiode capacitance and photocurrent. The routed logic has 363 cells against the 300 of the plan.
