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
name = "high"
figure = "cases.high_v"
min = 0.5
unit = "V"

[[spec]]
name = "low"
figure = "cases.low_v"
max = 0.2
unit = "V"

[[spec]]
name = "step"
figure = "cases.step_pct"
min = -5
max = 5
unit = "%"

[[spec]]
name = "error"
figure = "cases.error_pct"
stretch = true
unit = "%"

[[spec]]
name = "spread"
figure = "cases.high_v"
samples = 2
min = 0.05
corners = ["tt"]
unit = "V"

[[spec]]
name = "gate_high"
figure = "gates.high_v"
min = 0.5
unit = "V"

[[spec]]
name = "gate_step"
figure = "gates.step_pct"
min = -5
max = 5
unit = "%"

[[spec]]
name = "gate_error"
figure = "gates.error_pct"
stretch = true
unit = "%"

[[spec]]
name = "gate_spread"
figure = "gates.high_v"
samples = 2
min = 0.05
corners = ["tt"]
unit = "V"
