kind = "models"
kit = "sky130"

[models]
no_liberty = "a toy configuration for the crossings table's test"

[[corner]]
name = "ss_cold_vmax"
process = "ss"
vdd = 1.98
temp = 0

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.98
temp = 0
res = "low"
cap = "low"

[[spec]]
name = "release_level"
figure = "bias.release_max"
max = 0.95
about = "f0 at VCF_LO over the band's lowest reference, worst band"

[[spec]]
name = "vcg_buffer_margin_heavy"
figure = "bias.pm_300p"
min = 45
unit = "deg"
about = "vcg buffer loop phase margin into 300 pF"

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 120
unit = "uVrms"
about = "output noise 100 Hz to 20 kHz"

[[spec]]
name = "power"
figure = "tune.power_uw"
max = 480
unit = "uW"
about = "supply power"
