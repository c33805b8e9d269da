# Datasheet table case: a row whose limit is text
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "settle_time"
figure = "step.settle_us"
max = "3.0"
unit = "us"
