# stand-in specification for tests/corner_coverage.test
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "level"
figure = "cases.level_v"
min = 0.5
unit = "V"
at = {temp = [-40, 27, 125, 150]}

[[spec]]
name = "spread"
figure = "cases.spread_v"
min = 0.05
unit = "V"
samples = 2
corners = ["tt"]
at = {temp = [-40, 27, 125, 150]}

[[spec]]
name = "late"
figure = "cases.late_pct"
max = 5
unit = "%"
at = {temp = [-40, 27, 125, 150]}

[[spec]]
name = "warm"
figure = "warm.step_pct"
max = 5
unit = "%"
at = {temp = [-40, 27, 85, 125, 150]}

[[spec]]
name = "later"
figure = "unbuilt.kick_mv"
max = 10
unit = "mV"
at = {temp = [-40, 27, 125, 150]}
