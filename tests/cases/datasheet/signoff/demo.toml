include = "signoff/demo.limits.toml"

[[cell]]
name = "tutti_bias"
schematic = "spice/tutti_bias.spice"

[[cell]]
name = "tutti_core"
schematic = "spice/tutti_core.spice"
layout = "build/layout/tutti_core.gds"
parasitics = "c"

[[spec]]
name = "lp_dc_gain_range"
about = "LP DC gain at both supply and temperature ends"
figure = "dc.lp_gain_db"
unit = "dB"
min = -0.5
max = 0.5
at = {vdd = [1.62, 1.98], temp = [-40, 105]}

[[spec]]
name = "loop_margin"
about = "Phase margin of the diode loops"
figure = "loop.pm_deg"
unit = "deg"
min = 45
