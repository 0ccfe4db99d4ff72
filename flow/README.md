# Logic flow

The tuning logic and the ladder decoder (rtl/tutti_tune.sv and rtl/tutti_trim.sv under rtl/tutti_logic.sv) go through the stock OpenROAD-flow-scripts flow for sky130hd, from synthesis to a routed GDS, and then through the platform's KLayout DRC deck. `make flow` runs it, and signoff/tutti.toml runs the same script as the command bench `flow`. The script needs FLOW_HOME and PDK_ROOT, and make, yosys, openroad, klayout and ngspice on PATH. It writes everything under build/flow/, which it empties first, and uses two cores. A whole run takes about three minutes here.

## Files

| File | Contents |
|---|---|
| config.mk | design configuration for the flow (floorplan, slow and fast corners, port buffers, clock tree buffer) |
| tutti_logic.sdc | refclk at 19.2 MHz, input and output budgets and output loads |
| loads.py | the gates and routes that each output drives |
| run_flow.py | computes the ladder loads, runs the flow and the DRC deck, then prints the figures |
| flow_figures.py | reads the gate charge and each figure from its report |
| corner_slack.tcl, antennas.tcl, cells.tcl | OpenROAD sessions on the routed database |

## Constraints

Everything runs on refclk (52.08 ns). The prescaler's terminal count enables the rest of the logic, so there is one clock and no generated clock. refclk arrives through 1 kohm with 1 ns edges, so its input transition is 1 ns.

| Pins | Budget | Covers |
|---|---|---|
| tune_en, alive, trim[2:0], fast, slow, room | 5 ns max, 1 ns min input delay, buf_2 driving cell | the replica's and detector's latches and the host's register, and their routes |
| every output | 5 ns max, 1 ns min output delay | the route to the bias, the replica, the detector or the host |

Each output is loaded by what it drives in the circuit (flow/loads.py). A row line drives one tap switch of the bias ladder (nfet_01v8, W = 10 um, L = 0.5 um) and a column line one fine-code switch (W = 2 um, same length), each with 20 fF of estimated route. The script ramps the gate of one tap switch from 0 V to the supply and back in ngspice, with the kit's models at the corner of each Liberty (ss at 100 C and 1.60 V, ff at -40 C and 1.95 V), takes the gate load as the rising charge over the supply (the falling charge must agree within 1%), and scales it by width for a column switch. cal, win, rst and strobe get 20 fF, and locked and tcode[6:0] 50 fF for the host. The SDC reads the loads from the environment, so it can't be read without the script. The flow's own repair gets the larger of the two corners' loads, and each corner is timed with its own.

## Figures

| Figure | Counted or read | Source |
|---|---|---|
| switch_gate_slow_ff, switch_gate_fast_ff | gate charge of one tap switch over the supply | switch_gate_slow/gate_charge.log, switch_gate_fast/gate_charge.log |
| cells | cells of the routed design, tap and fill cells left out | cells.tcl on 6_final.odb |
| violations | router DRC errors after the last iteration | `detailedroute__route__drc_errors` in logs/.../5_2_route.json |
| | plus nets that break the antenna rule, each once | `check_antennas` on 6_final.odb |
| | plus markers of the KLayout deck, each as often as it occurs | reports/.../6_drc.lyrdb of `make drc` |
| setup_slow_ns, hold_slow_ns | worst setup and hold slack at ss_100C_1v60 | corner_slack.tcl |
| setup_fast_ns, hold_fast_ns | worst setup and hold slack at ff_n40C_1v95 | corner_slack.tcl |
| slack_slow_ns, slack_fast_ns | the worse of setup and hold at each corner | |

The specification's slack rows read slack_slow_ns and slack_fast_ns. Each slack comes from a session that loads one corner's Liberty alone, 6_final.odb, tutti_logic.sdc and the flow's 6_final.spef, with propagated clocks and a derate of 0.95 on early and 1.05 on late paths. The session must find every driver annotated and every path timed, since an unconstrained path shows as an infinite slack, and it fails without registers or without a hold figure.

The platform's deck asks for four threads, so the script runs a copy of it with one. The deck checks the metal and via layers and the manufacturing grid. Its front-end rules are switched off, so the layers inside the cells are not checked here. The flow's `make lvs` does not run as installed, so there is no LVS of the routed logic here.

Any failed step, missing report or line that does not read as expected stops the script with a message and no figure.

## Results

A run here on the 128-code logic gave 363 cells, 0 violations and these figures:

| Figure | Slow | Fast |
|---|---|---|
| tap switch gate | 32.55 fF | 34.04 fF |
| setup slack | 40.22 ns | 41.42 ns |
| hold slack | 0.278 ns | 0.157 ns |

Hold is the tighter side at both corners, because the 1 ns minimum input delay leaves little between an input pin and the first flip-flop.
