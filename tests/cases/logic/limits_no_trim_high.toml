[[spec]]
name = "trim_step"
figure = "trim.max_step_pct"
max = 7

[[spec]]
name = "trim_low"
figure = "trim.low_pct"
max = -20
