# Rows of two benches for tests/test_crossed.py
[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
about = "Phase margin"

[[spec]]
name = "stress"
figure = "sec.stress_v"
max = 2.08
unit = "V"
about = "Worst stress"
