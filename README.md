# tutti-pilot

tutti-pilot is a current-mode Butterworth biquad in SKY130 (1.8 V devices, 1.62 to 1.98 V, -40 to 105 C) for the monitor photodiode of an optical transceiver. From one photocurrent it gives a 150 kHz low-pass output (ilp) that reports average optical power and a band-pass output (ibp) centred at the same frequency that supervises a pilot tone. The loop is a lossy current-mirror integrator followed by a lossless one, with the second output fed back to the first input, after the technique of "Current-Mirror Based Filters With Reduced Circuit Complexity" (Nako, Psychalinos, Minaei and Yuce, International Journal of Circuit Theory and Applications, 2025), Section 2.1 for the lossless integrator and Section 3 for the two-integrator-loop biquad. A constant-gm bias on res_high_po sets every gm, and a 3-bit static trim of its resistor re-centres the cutoff.

    iin ──► X1 [MN1 self-cascoded diode, C1] ──► MN2 ──► MC3 ──► MP3 (level-shifted diode) ──► MP4 ──► MC4 ──► X2 [C2, MN4 sink]
             ▲      └──► MN3 ─────────────────────────────────────────────────────────────────────────────────► ibp
             │                                                                                                    │
             └── MNCC ◄ MNC ◄── F ◄── MN5 (gate X2), MPQ feeds F                                                  │
                                └──► MNO ► MNOC ──────────────────────────────────────────────────────────────────► ilp
    trim[2:0] ─► tutti_trim ─► sel[7:0] ─► tutti_bias (ladder, start-up) ─► vbn, vbp, vcg, vbx

The signal and bias nfets run in moderate inversion (gm/ID near 6.5 for a series pair at tt), so the bias current is about 7 uA at tt and spreads about 2x over process, temperature and trim. MN1 and MN2 are cascoded by low-VT devices whose gates sit on X1, and MP3 and MP4 by low-VT pfets on one gate, so both mirrors keep equal drain voltages at every supply. The filter core (both integrators, the mirrors and the MIM array) is drawn by one gdstk script and passes DRC and LVS. The Verilog-A model, the decoder's bench and flow, and the datasheet are not built yet (see Open items). During a 20 uA overload at ss_cold the vpd replica (18 uA there) runs out and vpd falls to -0.74 V, and ilp recovers within 10.8 us of the overload's end.

## Results

The figures come from `signoff run signoff/tutti.toml` of 2026-12-24, which simulates the extracted core (Magic, capacitance only) with the bias and the decoder as schematic, at tt, ss_cold and ff_hot. signoff's own table says "on the schematic" for these rows, because the bias and the decoder are schematic; its runs print "Schematic of tutti_trim, tutti_bias", and the core in them is the extracted netlist. The headroom and X2 gain rows come from `signoff run signoff/tutti_schematic.toml` of the same day on the schematic, because they read devices by name. Worst is the figure furthest toward the limit, and the offset is over 50 mismatch samples at -40, 27 and 105 C.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| LP -3 dB frequency (kHz) | 115 to 190 | 144.5 | 128.1 | ss_cold | met |
| BP Q | 0.6 to 0.85 | 0.747 | 0.750 | ss_cold | met |
| LP DC gain at 2.5 uA (dB) | -0.5 to 0.5 | 0.028 | 0.077 | ff_hot | met |
| Offset, \|mean\| + 3 sigma (nA) | at most 100 | 87.4 (27 C) | 91.3 | tt, 105 C | met |
| LP THD, 10 kHz, 0.7 uA rms (%) | at most 2 | 0.16 | 0.29 | ss_cold | met |
| LP THD, stretch (%) | at most 1 | 0.16 | 0.29 | ss_cold | met |
| Input noise, 1 to 150 kHz (nA rms) | at most 5 | 2.94 | 3.38 | ff_hot | met |
| Supply current (uA) | at most 200 | 138.9 | | tt only | met |
| Largest trim step (%) | at most 7 | 6.90 | 6.90 | tt | met |
| Lowest trim code (%) | at most -20 | -22.3 | -21.2 | ss_cold | met |
| Highest trim code (%) | at least 20 | 22.1 | 20.6 | ff_hot | met |
| BP gain at the 150 kHz pilot tone, tt (dB) | -0.5 to 0.5 | 0.20 | | tt only | met |
| BP gain at the pilot tone (dB) | -1.5 to 0.5 | 0.20 | 0.31 | ff_hot | met |
| Settling after a supply ramp (us) | at most 100 | 6.9 | 8.8 | ss_cold | met |
| Cutoff drift over temperature, stretch (%) | at most 5 | 8.7 | | tt only | missed (stretch, gates nothing) |
| Verilog-A model against transistors, cutoff (%) | at most 3 | | | | not built |
| Decoder bench failures | 0 | | | | not built |
| Decoder reset test, unknown outputs | 0 | | | | not built |
| Decoder routing and DRC violations | 0 | | | | not built |
| Decoder slack, slow and fast, 5% derate (ns) | at least 0 | | | | not built |
| Settling after a dark to 0.5 uA step (us) | at most 30 | 3.0 | 5.4 | ff_hot | met |
| Settling after a 1 us ramp with 0.5 uA of light (us) | at most 100 | 10.5 | 12.4 | ss_cold | met |
| Recovery after 100 us of 20 uA overload (us) | at most 30 | 8.1 | 10.8 | ss_cold | met |
| Phase margin of the pfet diode loops (deg) | at least 45 | 69.2 | 64.6 | ff_hot | met |
| Gain margin of the pfet diode loops (dB) | at least 6 | 9.1 | 7.8 | ff_hot | met |
| ilp current change at 1.0 V (%) | -3 to 3 | -0.07 | -0.18 | ff_hot | met |
| ibp current change at 0.75 V (%) | -3 to 3 | -0.39 | -0.49 | ff_hot | met |
| LP DC gain at 1.62/1.98 V and -40/105 C (dB) | -0.5 to 0.5 | 0.066 | 0.077 | ff_hot, 105 C, 1.98 V | met |
| BP Q at 1.62/1.98 V and -40/105 C | 0.6 to 0.85 | 0.770 | 0.795 | ff_hot, -40 C, 1.62 V | met |
| Worst saturation margin at 1.62/1.98 V and -40/105 C (mV), schematic | at least 50 | | 60.9 | ff_hot, 105 C, 1.62 V | met |
| X2 gain gm5/g2, schematic | at least 500 | | 7050 | ff_hot | met |

The rows after the not-built ones are the project's own. The offset budget of each matched group is in doc/offset_budget.md (`make offset-budget`), the runs at the crossings of the operating range are in doc/crossings.md (`make crossings`), and the review of the design with the run that covers each finding is in doc/design_review.rst. The response at tt is in doc/response_tt.png.

## Layout

![drawn core](doc/layout_core.png)

The core is 373 x 354 um (132,000 um2), most of it the common-centroid array of 20 C1 and 40 C2 units of 20 x 20 um MIM inside a ring of dummies. MN1, MN2 and MN3 are interdigitated with end dummies, MP3's four units and MP4 share one row in common centroid with their cascodes beside them, and MNC and MNO are interdigitated with their cascodes in the same order. `signoff run signoff/tutti_core.toml` reports zero DRC errors in KLayout's and Magic's rules, an LVS match of 103 devices and 13 ports, 2.9 pF of extracted wiring, and the core's own LP DC gain row at tt, ss_cold and ff_hot.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | input | photocurrent into the pin, 0 to 5 uA DC plus a tone |
| vpd | output | photodiode return at the iin DC level |
| ilp | output | sinks i_lp, equal to the input DC, for pin voltages from 1.0 V to vdd |
| ibp | output | sinks I_B1 + i_bp (I_B1 about 7 uA at tt), for pin voltages from 0.75 V to vdd |
| trim0, trim1, trim2 | input | static cutoff trim, 1.8 V CMOS, must be driven; untrimmed code 3'b100 |

The photodiode (a current source with 2 pF and 10 Mohm) sits between vpd and iin. The benches load ilp and ibp with a diode-connected pfet_01v8_lvt (W = 10 um, L = 2 um) on a supply equal to vdd, the input of the next stage.

## Blocks

| Block | File | Ports |
|---|---|---|
| tutti_bias | spice/tutti_bias.spice | vdd vss sel0..sel7 vbn vbp vcg vbx nb nbf |
| tutti_trim | spice/tutti_trim.spice (generated from rtl/tutti_trim.sv) | vdd vss trim0 trim1 trim2 sel0..sel7 |
| tutti_lossy | spice/tutti_lossy.spice | vdd vss vbp vbx x1 d2 ibp vpd |
| tutti_lossless | spice/tutti_lossless.spice | vdd vss vbn d2 d2f x2 g3 |
| tutti_mirrors | spice/tutti_mirrors.spice | vdd vss vbp vbx vcg x1 x2 ilp |
| tutti_caps | spice/tutti_caps.spice | x1 x2 vss |
| tutti_core | spice/tutti_core.spice, drawn by layout/tutti_core.py | vdd vss vbn vbp vcg vbx iin vpd ibp ilp d2 d2f g3 |
| tutti_pilot | spice/tutti_pilot.spice | vdd vss iin vpd ibp ilp trim0 trim1 trim2 |

The ports nb and nbf of the bias, and d2 and d2f of the core, are the two ends of each level-shifted diode loop. They are tied together one level up, and the loop bench opens the loop between them. g3, the MP3 gate, is a core pin so that the ac bench can probe it on the extracted core. The core's sub-blocks carry no estimated wire loads, because the drawn core is simulated from its extraction; the bias keeps its estimates.

## Getting started

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`), together with ngspice, Magic, netgen, KLayout, Yosys and the SKY130 kit under PDK_ROOT, and Python 3.11 with numpy and gdstk (pytest for the tests, matplotlib for `make plots`). Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends in SIGNOFF OPEN.

On a fresh machine, from the project root:

    python3 -m pip install numpy gdstk && make layout pilot   # main job: the pilot tone through the whole circuit at tt
    bash .ci/run                                               # tests: tables, decoder and layout rebuilt, pytest, signoff run

`make bench BENCH=ac CORNER=ss_cold` runs one bench at one corner, `make sizing` prints the device sizes from the gm/ID tables, `make tables` and `make trim` rebuild the generated files (sizing/*.csv and spice/tutti_trim.spice), `make layout` draws the core into build/layout/, and `make layout-png` redraws doc/layout_core.png. Outside CI, `make crossings` (a few minutes) rewrites doc/crossings.md and `make offset-budget` (about a minute) rewrites doc/offset_budget.md; `make plots` needs `python3 -m pip install matplotlib`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the generated decoder netlist |
| layout/ | the gdstk script that draws the core, and the deck of the core's own row |
| rtl/, synth/, tools/ | decoder RTL, its Yosys script, the gate-netlist to SPICE converter, the response plot, the offset budget |
| benches/ | plain ngspice decks, one a bench, with shared supply, trim pin and load fixtures |
| tutti/ | measurements (post of every bench), gm/ID tables and sizing |
| sizing/ | gm/ID tables, generated by `python3 -m tutti.gmid` |
| signoff/ | configurations (the filter on its extracted core, the drawn core, the schematic margins), the locked limits and the pending list |
| crossings/ | the crossing-run script and its configurations of the passives-against-transistors corners |
| tests/ | pytest suite, with our own inputs and the planted fault patches in tests/cases/ |
| doc/ | the datasheet (doc/datasheet.md, `make datasheet`), design review, design failures, offset budget, crossing runs, plots |

## Open items

signoff/pending lists every row still missed with its reason, and every part not built yet. The Verilog-A model and its bench, the decoder's Icarus bench, reset test and OpenROAD flow, the planted model and decoder faults, and the datasheet are not built, so the model and logic rows are not measured. Trim code 7 at 1.62 V and 105 C runs out of headroom (MN2C, and at 105 C MP3 and MP4 by up to 34 mV at 1.98 V), which code 4 does not except with ss transistors against low resistors at 105 C and 1.62 V (MP4 42 mV short). At the RC-worst crossings the cutoff leaves its window untrimmed and one trim code brings it back, and the trim rows miss by up to 0.8% there (doc/crossings.md). The stretch tempco row reads 8.7% against 5%.
