kind = "analog"
kit = "sky130"

[library]
cells = ["amp"]
layout = "layout/{cell}.gds"
schematic = "cells/{cell}.spice"

[[bench]]
name = "match"
deck = "benches/match.sp"

[[spec]]
name = "match"
figure = "match.error_pct"
min = -3
max = 3
unit = "%"
about = "amp against its copy, extracted"
