include = "tests/cases/limits/twice.limits.toml"

[[spec]]
name   = "other"
figure = "bench.other"
max    = 1

[[spec]]
name   = "included"
figure = "bench.included_pct"
max    = 5
unit   = "%"
