# configuration for tests/test_crossing_table.py, including its limits
include = "tests/cases/crossing_limits.toml"

[[spec]]
name = "stretch_err"
figure = "bench.err_pct"
max = 0.5
stretch = true
