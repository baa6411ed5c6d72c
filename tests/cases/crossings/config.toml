kind = "models"
kit = "asap7"

[models]
no_liberty = "test case"

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = -40
params = {res_scale = 1.2, cap_scale = 1.2}

[[corner]]
name = "fast"
process = "ff"
vdd = 0.735
temp = 125
params = {res_scale = 0.8, cap_scale = 0.8}

[[spec]]
name = "ratio"
figure = "divider.division_ratio_min"
min = 8
max = 8
about = "exactly 8"

[[spec]]
name = "margin"
figure = "regulator.pm_deg"
min = 45
unit = "deg"
about = "phase margin"

[[spec]]
name = "dropout"
figure = "regulator.dropout_mv"
max = 65
unit = "mV"
about = "dropout"

[[bench]]
name = "divider"
deck = "benches/divider.sp"

[[bench]]
name = "regulator"
deck = "benches/regulator.sp"
