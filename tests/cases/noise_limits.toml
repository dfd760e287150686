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
name = "spike"
figure = "noise.spike_ua"
stretch = true
unit = "uA"
at = {temp = [-40, 27, 125, 150]}

[[spec]]
name = "spike_ratio"
figure = "noise.spike_ratio"
min = 10
at = {temp = [-40, 27, 125, 150]}

[[spec]]
name = "delay"
figure = "noise.delay_ps"
stretch = true
unit = "ps"
at = {temp = [-40, 27, 125, 150]}

[[spec]]
name = "max_rate"
figure = "noise.max_rate_mhz"
stretch = true
unit = "MHz"
at = {temp = [-40, 27, 125, 150]}
