# ==============================================================================
# limits.toml  rows of the extraction record's test case
# ==============================================================================

[[spec]]
name   = "s21_min"
figure = "sparam.s21_min_db"
min    = 8
unit   = "dB"
about  = "S21, least value from 3.1 to 10.6 GHz"

[[spec]]
name   = "nf_max"
figure = "noise.nf_max_db"
max    = 5
unit   = "dB"
about  = "Noise figure, greatest value from 3.1 to 10.6 GHz"

[[spec]]
name    = "nf_max_stretch"
figure  = "noise.nf_max_db"
max     = 4
unit    = "dB"
stretch = true
about   = "Noise figure, stretch goal"

[[spec]]
name    = "power"
figure  = "function.power_mw"
max     = 22
unit    = "mW"
corners = ["tt"]
about   = "Supply power at code 8"

[[spec]]
name   = "vce_max"
figure = "vce.vce_max_v"
max    = 1.5
unit   = "V"
at     = { vdd = 1.89 }
about  = "Largest |VCE| of any npn13G2 at 1.89 V"
