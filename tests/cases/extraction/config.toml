# ==============================================================================
# config.toml  configuration of the extraction record's test case
# ==============================================================================

include = "tests/cases/extraction/limits.toml"

[[spec]]
name   = "startup"
figure = "function.startup_error_pct"
min    = -1
max    = 1
unit   = "%"
about  = "Core current after power-up against the code sweep's"

[[spec]]
name    = "trim_error"
figure  = "trim.current_error_pct"
max     = 5
unit    = "%"
samples = 2
corners = ["tt", "slow_hot"]
about   = "Core current error after trim"
