kind = "models"
kit = "sky130"

[models]
no_liberty = "a toy configuration for the results table's test"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 70

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40
unit = "dB"
about = "open-loop gain at 1 kHz"

[[spec]]
name = "lock_time"
figure = "tune.lock_ms"
max = 20
unit = "ms"
about = "lock time | from release"

[[spec]]
name = "settled"
figure = "tune.settled"
min = 1
