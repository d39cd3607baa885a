# excerpt of a locked limits file for the results table's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "band_low"
figure = "ring.band_low_mhz"
max = 600
unit = "MHz"

[[spec]]
name = "band_high"
figure = "ring.band_high_mhz"
min = 800
unit = "MHz"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 0.7
max = 1.4
unit = "MHz"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 15
unit = "ps"
corners = ["tt"]

[[spec]]
name = "jitter_stretch"
figure = "noise.jitter_ps"
max = 12
unit = "ps"
stretch = true
corners = ["tt"]

[[spec]]
name = "spur_25m_mismatch"
figure = "spur.spur25_dbc"
max = -35
unit = "dBc"
samples = 4

[[spec]]
name = "band_high_mismatch"
figure = "ring.band_high_mhz"
min = 800
unit = "MHz"
samples = 4

[[spec]]
name = "duty_mismatch"
figure = "buf.duty_pct"
min = 45
max = 55
unit = "%"
samples = 4

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
