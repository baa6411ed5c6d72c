kind = "models"
kit = "asap7"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "spacing_4g"
figure = "spacing.error_ps"
max = 4
unit = "ps"
at = {fref = 4.0e9}

[[spec]]
name = "whole_lock"
figure = "loop_whole.locked"
min = 1
at = {fref = 4.0e9}
