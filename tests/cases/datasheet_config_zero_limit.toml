# Datasheet table case: a one-sided row whose limit is 0
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "offset_drift"
figure = "dc.offset_drift_na"
max = 0.0
unit = "nA"
