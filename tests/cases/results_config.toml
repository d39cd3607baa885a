include = "tests/cases/results_limits.toml"

[[spec]]
name = "trim_margin"
figure = "ring.trim_margin"
min = 1

[[spec]]
name = "detector_gain_cold"
figure = "pfd.detector_gain"
min = 1.6
max = 2.4
at = {temp = -40}
