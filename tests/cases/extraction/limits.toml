# ==============================================================================
# limits.toml  rows of the extraction record's test case
# ==============================================================================

[[spec]]
name   = "s21_min"
figure = "sparam.s21_min_db"
min    = 8
unit   = "dB"

[[spec]]
name   = "nf_max"
figure = "noise.nf_max_db"
max    = 5
unit   = "dB"

[[spec]]
name    = "nf_max_stretch"
figure  = "noise.nf_max_db"
max     = 4
unit    = "dB"
stretch = true

[[spec]]
name    = "power"
figure  = "function.power_mw"
max     = 22
unit    = "mW"
corners = ["tt"]

[[spec]]
name   = "vce_max"
figure = "vce.vce_max_v"
max    = 1.5
unit   = "V"
at     = { vdd = 1.89 }
