kind = "models"

[[spec]]
name   = "range_high"
figure = "tuning.f_high_ghz"
min    = 5.12
unit   = "GHz"
about  = "highest output frequency"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 36
corners = ["tt"]
unit    = "mW"
