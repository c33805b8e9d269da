# Datasheet table case: a row whose limit is not finite
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "thd_tone"
figure = "tran.thd_db"
max = nan
unit = "dB"
