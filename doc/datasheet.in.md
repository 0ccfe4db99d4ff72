# tutti-pilot datasheet

tutti-pilot is a second-order current-mode Butterworth filter for the monitor photodiode of an optical transceiver, built in SKY130 with 1.8 V devices. From one photocurrent it gives a 150 kHz low-pass output (ilp) that reports average optical power, and a band-pass output (ibp) centred at the same frequency that supervises a pilot tone. It runs from 1.62 to 1.98 V over -40 to 105 C.

The filter is a loop of two current-mirror integrators. A lossy integrator (tau1) drives a lossless one (tau2), and the second output is fed back negatively to the first input:

    LP = 1 / (s^2 tau1 tau2 + s tau2 + 1)      BP = s tau2 / (s^2 tau1 tau2 + s tau2 + 1)

With tau2 = 2 tau1 the Q is sqrt(tau1 / tau2) = 0.707, and the band-pass peaks at unity gain with zero phase at the centre frequency. A constant-gm bias on res_high_po sets every gm, so the cutoff follows 1/(R C) of the kit's resistor and MIM capacitors, and a 3-bit static trim of the bias resistor re-centres it. A tuned mode locks the band-pass centre to 150 kHz against a 19.2 MHz reference clock instead, at the three sign-off corners but not at some crossings of the operating range (Tuned mode).

## Block diagram

    iin ──► X1 [MN1 self-cascoded diode, C1] ──► MN2 ──► MC3 ──► MP3 (level-shifted diode) ──► MP4 ──► MC4 ──► X2 [C2, MN4 sink]
             ▲      └──► MN3 ─────────────────────────────────────────────────────────────────────────────────► ibp
             │                                                                                                    │
             └── MNCC ◄ MNC ◄── F ◄── MN5 (gate X2), MPQ feeds F                                                  │
                                └──► MNO ► MNOC ──────────────────────────────────────────────────────────────────► ilp
    trim[2:0] ──────────────────────────────────► tutti_trim (code select, decoder) ─► row[7:0], col[15:0] ─► tutti_bias (ladder, fine code, start-up) ─► vbn, vbp, vcg, vbx, vbpr
    refclk, tune_en ─► tutti_tune (prescaler, decisions, code) ─► code[6:0], active ─┘      └─► tcode[6:0]
                         ▲ fast, slow, room     └─► cal, win, rst, strobe, locked
                         └── tutti_pd (two MIM integrators, two latches) ◄── lpr ◄── tutti_replica (half-scale filter, calibration source, headroom sense)

| Block | Contents |
|---|---|
| tutti_core | the drawn core: both integrators, the feedback and output mirrors, and the common-centroid MIM array of C1 and C2 |
| tutti_bias | constant-gm beta multiplier on res_high_po with its start-up, the 8-tap trim ladder and 15 fine-code devices, and a bias-alive output |
| tutti_trim | code select (the trim pins or the tuned code) and the row and column decoder of the ladder, in sky130_fd_sc_hd cells |
| tutti_tune | tuning logic on refclk, in sky130_fd_sc_hd cells |
| tutti_replica | half-scale copy of the filter with a calibration current source and a headroom sense, off in pin mode |
| tutti_pd | correlator of the replica's LP output, two MIM integrators and two clocked latches, off in pin mode |

At DC the band-pass current is zero, so MN1 carries its bias current whatever the input, and the loop makes MNC and MNO each carry exactly the photocurrent. That is why ilp equals the input DC and why the offset comes only from the balance of the bias currents at X1 and X2.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | input | photocurrent into the pin, 0 to 5 uA DC plus a tone |
| vpd | output | photodiode return at the iin DC level |
| ilp | output | sinks i_lp, equal to the input DC, for pin voltages from 1.0 V to vdd |
| ibp | output | sinks I_B1 + i_bp (I_B1 about 7 uA at tt), for pin voltages from 0.75 V to vdd |
| trim0, trim1, trim2 | input | static cutoff trim, 1.8 V CMOS, must be driven (untrimmed code 3'b100) |
| refclk | input | 19.2 MHz reference of the tuned mode, 1.8 V CMOS; ignored while tune_en is low |
| tune_en | input | static, 1.8 V CMOS, must be driven; high selects the tuned mode |
| locked | output | high once the tuned code has held for eight decisions, with the band-pass centre within 4% of 150 kHz at the sign-off corners; valid only while refclk runs |
| tcode0 to tcode6 | output | the bias code in use, 16 trim in pin mode, for test and telemetry |

The photodiode sits between vpd and iin, so its leakage resistance sees only the small difference between the two pins rather than a rail. Note that ibp carries the DC bias current I_B1 under the band-pass signal, and the next stage must take it out.

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply vdd | 1.62 | 1.98 | V |
| Temperature | -40 | 105 | C |
| Input photocurrent, DC | 0 | 5 | uA |
| ilp pin voltage | 1.0 | vdd | V |
| ibp pin voltage | 0.75 | vdd | V |
| Photodiode capacitance, benched | | 2 | pF |
| Photodiode shunt resistance, benched | 10 | | Mohm |

Every bench drives the photodiode model (a current source with 2 pF and 10 Mohm in parallel) and loads ilp and ibp with the next stage's input, a diode-connected pfet_01v8_lvt (W = 10 um, L = 2 um) on a supply equal to vdd. The sign-off corners are:

{{corners}}

The saturation margins (signoff/tutti_schematic.toml) also run the mixed corners sf and fs (1.8 V, 27 C, typical resistors and capacitors), and like the three above each of them at 1.62 and 1.98 V and -40 and 105 C.

## Using the trim

The pins trim2, trim1 and trim0 select one of eight taps of the bias resistor ladder. They are static 1.8 V CMOS inputs that go straight to the decoder's gates with no pull resistor, so they must be tied or driven from a register. Code 3'b100 is the untrimmed cutoff. Each code up raises the cutoff by 6 to 7% at 2.5 uA, and the codes span a little over 20% either way at the three sign-off corners. The step grows as the light falls and exceeds 7% at 0.5 uA, and at 5 uA the codes span less than 20% either way. At some crossings of the operating range the steps reach 7.43% or the top code only +19.2% (doc/crossings.md), and code 3'b111 at 1.62 V and 105 C leaves the core short of headroom, as the open items below describe.

A part is trimmed by measuring the low-pass -3 dB frequency at code 3'b100, taking the ratio of the target to it, and choosing the code whose ratio to code 4 in the table below comes nearest. For example, a part that reads 12% low at code 3'b100 takes code 3'b110, two steps up, which lands within 1% of the target.

The table gives the LP -3 dB frequency at 2.5 uA for every code, from the trim bench of the whole filter on the extracted core (`signoff run signoff/tutti.toml`). The step is the change from the code below, in percent of the lower code's cutoff.

{{trim}}

## Tuned mode

With tune_en low the part is in pin mode, set by the trim pins alone, and every row below that does not name the tuned mode is judged there. With tune_en high and refclk running, a half-scale replica of the filter on the same bias lines is driven by a 150 kHz square calibration current (refclk/128), and a correlator tells whether the replica's centre is above, below or within a hold zone of 150 kHz once every two calibration periods (13.3 us). The tuning logic searches a 7-bit bias code from the pin code (16 trim) in halving steps from 32 codes, waits 20 us after every change for the bias lines to settle, then moves one code at a time after two equal decisions, and raises locked after eight holds in a row. One code moves the bias current by about 1.05% and f0 by about 0.4%. Codes run from 0 to 127, about -22% to +28% of the f0 of code 64 at tt. The replica's headroom sense (room) falls where the main filter keeps about 50 mV of drain room. The logic reads room before each change and never raises the code while room is low, but a search step of up to 32 codes can land past the code where room falls, and the code is then held there. When tune_en falls, the code walks back to the pin code one step every 20 us before the logic returns to reset, so the outputs see no jump. If refclk stops, the code holds and locked must be ignored.

The replica locks its LP's -90 degree point, which sits about 2% below the main filter's band-pass peak, so the tuned band-pass centre reads 0.6 to 2.0% above 150 kHz at the three corners. At some crossings locked rises with the centre more than 4% from 150 kHz (fs at 105 C and 1.62 V, where the correlator decides hold at every decision, fs at -40 C and 1.62 V, and tt at -40 C and 1.98 V), so there locked does not show that the centre is at 150 kHz, as the open items below describe. The replica carries 1 pF for half of the benched 2 pF photodiode, so a photodiode of another capacitance moves the tuned centre. In the tuned mode the replica, the correlator and the logic add about 52 uA of supply current at tt, and the tuned code at tt lies about 21 codes above the pin code, which adds about 20 uA more in the bias and the core, so the tuned supply reads 214 uA at tt (the tuned_supply_current row below, missed). The cal_coupling row below is taken with an ac current into the replica's X1 at the pin code, at tt. With the calibration switch running at the held code the tone in ibp is larger, and at ff_hot it exceeds -60 dB.

## Results

Each table holds every row of one sign-off configuration, the rows of the specification and the project's own. The tt column is the figure at the typical corner. Where a row sweeps supply or temperature at each corner, it is the typical corner's figure nearest the limit, with its setting in parentheses. Worst is the figure that signoff judged, the one nearest the limit over every corner, and Where is its corner with any temperature (temp, in C) or supply (vdd, in V) setting, as the run names it. A stretch row is printed and gates nothing. Settling times are to within 10% of the final value.

The source says what was simulated. "extracted core, schematic bias" is the drawn core from its Magic extraction (capacitance only), with the bias and the decoder as schematic. "schematic" is every block as schematic, which the saturation margins need because they read devices by name. "model against transistors" marks a row that compares the Verilog-A model with the transistors, and the logic rows come from the RTL of the tuning logic and decoder in Icarus and their layout from OpenROAD. The tuned rows come from the whole circuit with the tuning logic built by Verilator. A run's date is the day (UTC) on which its report.json was written.

{{rows}}

## Response

{{response}}

## Response against photocurrent

The results above judge the cutoff and Q at 2.5 uA, but both move with the light level. MN5 carries I_Q + 2 i_in, so its gm rises with the photocurrent and the cutoff rises with it. In the dark MNOC cuts off, which raises Q and also drops the LP small-signal gain below one, so the dark cutoff is taken 3 dB below that lower level. No row holds these figures.

{{photocurrent}}

## Supply rejection

The table and plot give the small-signal ilp and ibp currents for each volt of ac on vdd, with 2.5 uA of photocurrent. For example, 1 uA/V at 150 kHz means that 1 mV of ripple at the pilot frequency puts 1 nA of false tone on ibp. Every bias line follows the rail that its devices' sources sit on, and vbp and vbn reach the core through 100 kohm low-passes, so little ripple is left above a few kHz. The rejection is worst near the centre frequency, because there the bias current's small supply dependence, which cancels between X1 and X2 at DC, reaches the outputs through the two nodes' different transfer functions. The next stage's supply is not included: the benches keep the loads on a quiet supply.

{{psrr}}

## Layout

![drawn core](layout_core.png)

The drawn core holds both integrators, the feedback and output mirrors and the common-centroid array of C1 and C2 units inside a ring of dummies. The matched groups (MN1, MN2 and MN3, MP3 and MP4, MNC and MNO) are interdigitated or in common centroid with their cascodes beside them.

## Model

The Verilog-A model (model/tutti_biquad.va) is fitted at each corner to block runs of the extracted core by the model bench, whose cutoff row (model_cutoff) is in the results above. The records too long for CI run on it. The plot and tables below are THD against amplitude at 10 kHz on 2.5 uA DC from `make model-thd` (doc/model_thd.md), with the transistors' THD and noise from the thd and noise benches at the same corner. The 21 ms pilot-tone record with seeded input noise is in doc/model_pilot.md.

{{model}}

## Open items

{{open}}
