# Datasheet table case: a row whose min is above its max
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "gain_flat"
figure = "ac.gain_flat_db"
min = 0.8
max = -0.8
unit = "dB"
