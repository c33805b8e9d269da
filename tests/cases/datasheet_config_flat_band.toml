# Datasheet table case: a row whose min equals its max
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "supply_ratio"
figure = "dc.supply_ratio"
min = 1.0
max = 1.0
