include = "signoff/toy.limits.toml"

[library]
cells = ["amp"]
schematic = "cells/{cell}.spice"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "tune"
deck = "benches/tune.sp"

[[spec]]
name = "offset"
figure = "ac.offset_mv"
min = -2
max = 2
unit = "mV"
about = "input offset"
