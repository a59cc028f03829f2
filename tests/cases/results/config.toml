include = "tests/cases/results/limits.toml"

[[spec]]
name   = "clock_duty_min"
figure = "outbuf.duty_min_pct"
min    = 45
max    = 55
unit   = "%"
about  = "shortest duty cycle"
