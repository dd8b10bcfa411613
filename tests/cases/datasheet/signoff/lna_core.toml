include = "signoff/lna_core.limits.toml"

[library]
cells = ["lna_core"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[spice]
# the pseudo-resistor nodes need many Newton steps to a dc solution
options = "itl1=2000"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

# Planted faults

[[fault]]
name = "c4_top_plates_on_tp"
patch = "tests/faults/c4_top_plates_on_tp.patch"
build = "make gds"
fails = "lvs"
