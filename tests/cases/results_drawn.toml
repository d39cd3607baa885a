include = "tests/cases/results_limits.toml"

[library]
cells = ["bias", "vco", "obuf", "dpfd"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "vco"
layout = "build/gds/vco.gds"

[[bench]]
name = "ring"
command = "python3 benches/ring.py"
cell = ["bias", "vco", "obuf"]

[[bench]]
name = "pfd"
command = "python3 benches/pfd.py"
cell = "dpfd"
