# Decoder flow

The trim decoder (rtl/tutti_trim.sv) goes through the stock OpenROAD-flow-scripts flow for sky130hd, from synthesis to a routed GDS, and then through the platform's KLayout DRC deck. `make flow` runs it, and signoff/tutti.toml runs the same script as the command bench `flow`. The script needs FLOW_HOME and PDK_ROOT, and make, yosys, openroad and klayout on PATH. It writes everything under build/flow/, which it empties first, and uses two cores. A whole run takes about a minute here.

## Files

| File | Contents |
|---|---|
| config.mk | design configuration for the flow (floorplan, slow and fast corners, port buffers) |
| tutti_trim.sdc | input-to-output budget through a virtual 10 ns clock |
| run_flow.py | runs the flow and the DRC deck, then prints the figures |
| flow_figures.py | reads each figure from its report |
| corner_slack.tcl, antennas.tcl | OpenROAD sessions on the routed database |

## Figures

| Figure | Counted or read | Source |
|---|---|---|
| violations | router DRC errors after the last iteration | `detailedroute__route__drc_errors` in logs/.../5_2_route.json |
| | plus nets that break the antenna rule, each once | `check_antennas` on 6_final.odb |
| | plus markers of the KLayout deck, each as often as it occurs | reports/.../6_drc.lyrdb of `make drc` |
| slack_slow_ns | worst of setup and hold slack at ss_100C_1v60 | corner_slack.tcl |
| slack_fast_ns | worst of setup and hold slack at ff_n40C_1v95 | corner_slack.tcl |

Each slack comes from a session that loads one corner's Liberty alone, 6_final.odb, tutti_trim.sdc and the flow's 6_final.spef, with a derate of 0.95 on early and 1.05 on late paths. The session must find every driver annotated and every path timed, since an unconstrained path shows as an infinite slack.

The platform's deck asks for four threads, so the script runs a copy of it with one. The deck checks the metal and via layers and the manufacturing grid. Its front-end rules are switched off, so the layers inside the cells are not checked here. The flow's `make lvs` does not run as installed, so there is no LVS of the routed decoder here.

Any failed step, missing report or line that does not read as expected stops the script with a message and no figure.

## Constraints

Inputs and outputs get 2 ns each of the 10 ns period for setup, a buf_2 driver and a 10 fF load. The min delays are zero, so the hold slack is the decoder's own shortest path rather than a 4 ns margin.

A run here gave 0 violations, setup and hold slack of 4.94 and 0.62 ns at the slow corner, and 5.66 and 0.21 ns at the fast one.
