# Hand-written input of tests/test_model_records.py: the fast corner without its supply.
[[corner]]
name = "tt"
vdd = 3.3

[[corner]]
name = "ss_cold"
vdd = 3.0

[[corner]]
name = "ff_hot"
temp = 85
