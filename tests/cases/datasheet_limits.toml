# Limits of the datasheet table tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.97
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.63
temp = 125

[[spec]]
name = "f0_drift"
figure = "drift.f0_drift_pct"
min = -15.0
max = 15.0
at = {temp = [-40, 125], vdd = [2.97, 3.63]}
unit = "%"

[[spec]]
name = "dc_gain_mismatch"
figure = "ac.dc_gain_db"
min = -0.8
max = 0.8
samples = 3
unit = "dB"

[[spec]]
name = "offset_sigma"
figure = "dc.offset_na"
max = 300.0
samples = 3
statistic = "sigma"
unit = "nA"

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1.0
unit = "dB"

[[spec]]
name = "startup"
figure = "startup.iref_pct"
min = 95.0
max = 105.0
unit = "%"

[[spec]]
name = "model_f0"
figure = "model.f0_error_pct"
min = -3.0
max = 3.0
unit = "%"

[[spec]]
name = "noise"
figure = "noise.out_na"
max = 12.0
corners = ["tt"]
reason = "typical only"
stretch = true
unit = "nA"
