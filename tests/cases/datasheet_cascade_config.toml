# Cascade table of the datasheet table tests

[[cell]]
name = "biquad"
layout = "build/gds/biquad.gds"
schematic = ["cells/biquad.spice"]
ports = "vdd vss in out nbias pbias"

[[cell]]
name = "section2"
schematic = ["cells/section2.spice"]
ports = "vdd vss in out"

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
name = "ratio"
figure = "cascade_ac.ratio_error_pct"
min = -3.0
max = 3.0
at = {fc2_code = [0, 1]}
unit = "%"

[[spec]]
name = "peaking_mismatch"
figure = "cascade_ac.peaking_db"
max = 1.0
samples = 3
at = {fc2_code = [0, 1]}
unit = "dB"

[[spec]]
name = "startup"
figure = "cascade_startup.iref_pct"
min = 95.0
max = 105.0
unit = "%"

[[spec]]
name = "model_f0"
figure = "mode4_model.f0_error_pct"
min = -3.0
max = 3.0
unit = "%"
