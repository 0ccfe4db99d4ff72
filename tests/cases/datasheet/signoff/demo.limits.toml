kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 105
res = "low"
cap = "low"

[[spec]]
name = "lp_cutoff"
about = "Low-pass -3 dB frequency"
figure = "ac.lp_fc_khz"
unit = "kHz"
min = 115
max = 190

[[spec]]
name = "offset"
about = "Input-referred DC offset, |mean| + 3 sigma"
figure = "offset.lp_offset_na"
unit = "nA"
min = -100
max = 100
samples = 50
statistic = "3sigma"
at = {temp = [-40, 27, 105]}

[[spec]]
name = "model_cutoff"
about = "Model against transistors, low-pass cutoff"
figure = "model.fc_error_pct"
unit = "%"
max = 3

[[spec]]
name = "cutoff_tempco"
about = "Cutoff drift over temperature"
figure = "tempco.fc_drift_pct"
unit = "%"
max = 5
corners = ["tt"]
reason = "typical process only"
stretch = true
