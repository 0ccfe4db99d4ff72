# Decoder flow

The trim decoder (rtl/tutti_trim.sv) goes through the stock OpenROAD-flow-scripts flow for sky130hd, from synthesis to a routed GDS, and then through the platform's KLayout DRC deck. `make flow` runs it, and signoff/tutti.toml runs the same script as the command bench `flow`. The script needs FLOW_HOME and PDK_ROOT, and make, yosys, openroad, klayout and ngspice on PATH. It writes everything under build/flow/, which it empties first, and uses two cores. A whole run takes a little over a minute here.

## Files

| File | Contents |
|---|---|
| config.mk | design configuration for the flow (floorplan, slow and fast corners, port buffers) |
| tutti_trim.sdc | input-to-output budget through a virtual 19.2 MHz clock |
| run_flow.py | computes the select load, runs the flow and the DRC deck, then prints the figures |
| flow_figures.py | reads the bias netlist, the gate charge and each figure from its report |
| corner_slack.tcl, antennas.tcl | OpenROAD sessions on the routed database |

## Constraints

The decoder is static and combinational. It has no clock and no register, so it is timed as one input-to-output budget. The code on trim[2:0] is either held or launched by a register of the host's 19.2 MHz domain, and a code change must turn its tap switch on within half a period (26.04 ns after the launching edge). The constraints use a virtual clock of 52.08 ns with these delays:

| Pins | Delay | Covers |
|---|---|---|
| trim[2:0] | 10 ns input delay, buf_2 driving cell | the host's clock-to-output and its route to the pins |
| sel[7:0] | 26.04 ns output delay | the half period after the select must be at the ladder, and the route to it |
| sel[7:0] | one tap switch gate as load | the gate each select drives |

That leaves the decoder 16.04 ns. Hold is a false path between the pins, because there is no register to hold for.

Each select drives exactly one gate, that of its tap switch in the bias ladder (XMS0 to XMS7 in spice/tutti_bias.spice). The script reads that switch from the netlist and fails unless every select reaches one gate and all eight switches are the same device. It then ramps the gate of one switch from 0 V to the supply and back in ngspice, with the kit's models in the HSPICE compatibility mode at the corner of each Liberty (ss at 100 C and 1.60 V, ff at -40 C and 1.95 V), and takes the load as the rising charge over the supply. The falling charge must agree within 1%. The result is an average over the swing, so it lies between the gate's capacitance below threshold and its on-state capacitance. The SDC reads the load from TUTTI_SELECT_LOAD_PF, so it can't be read without the script. The flow's own repair gets the larger of the two loads, and each corner is timed with its own.

## Figures

| Figure | Counted or read | Source |
|---|---|---|
| select_load_slow_ff, select_load_fast_ff | gate charge of one tap switch over the supply | select_load_slow/gate_charge.log, select_load_fast/gate_charge.log |
| violations | router DRC errors after the last iteration | `detailedroute__route__drc_errors` in logs/.../5_2_route.json |
| | plus nets that break the antenna rule, each once | `check_antennas` on 6_final.odb |
| | plus markers of the KLayout deck, each as often as it occurs | reports/.../6_drc.lyrdb of `make drc` |
| setup_slack_slow_ns, slack_slow_ns | worst setup slack at ss_100C_1v60 | corner_slack.tcl |
| setup_slack_fast_ns, slack_fast_ns | worst setup slack at ff_n40C_1v95 | corner_slack.tcl |

The specification's slack rows read slack_slow_ns and slack_fast_ns, which carry the same value as the setup figures. Each slack comes from a session that loads one corner's Liberty alone, 6_final.odb, tutti_trim.sdc and the flow's 6_final.spef, with a derate of 0.95 on early and 1.05 on late paths. The session must find every driver annotated and every path timed, since an unconstrained path shows as an infinite slack.

Hold slack is printed only for a netlist that contains a register. The session counts the registers at each corner and reports hold slack when there are any, and the script fails if it finds registers without a hold figure. For the decoder it prints the line "hold slack: not timed, the routed decoder holds no register", which is not a figure.

The platform's deck asks for four threads, so the script runs a copy of it with one. The deck checks the metal and via layers and the manufacturing grid. Its front-end rules are switched off, so the layers inside the cells are not checked here. The flow's `make lvs` does not run as installed, so there is no LVS of the routed decoder here. The route from the decoder to the ladder at the top level is not part of this flow, and its wire load is left to the output delay.

Any failed step, missing report or line that does not read as expected stops the script with a message and no figure.

## Results

A run here gave 0 violations and these figures:

| Figure | Slow | Fast |
|---|---|---|
| select load | 32.55 fF | 34.04 fF |
| setup slack | 14.87 ns | 15.64 ns |

The worst path at the slow corner runs from trim[1] to sel[5] through the input buffer, an and3b_2 and the output buffer, 1.17 ns in all.
