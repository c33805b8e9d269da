include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "biquad"
layout = "build/gds/biquad.gds"
schematic = ["cells/biquad.spice"]
ports = "vdd vss in out nbias pbias"

[[spec]]
name = "trim_span_up"
figure = "trim.f0_ratio_code0"
min = 1.30
at = {temp = 27, vdd = 3.3}
