# limits for tests/test_crossing_table.py
[[spec]]
name = "err"
figure = "bench.err_pct"
max = 2
unit = "%"

[[spec]]
name = "pm"
figure = "bench.pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "window"
figure = "bench.interval_us"
min = 9.9
max = 10.1
unit = "us"
