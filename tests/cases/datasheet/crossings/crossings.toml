# The crossings of the specification's ranges, run once outside CI by make crossings.
# The channel's own configuration is included whole; these corners are added to it.
include = "signoff/channel.toml"

[[corner]]
name = "ff_lowv"
process = "ff"
vdd = 1.08
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"
