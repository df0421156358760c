include = "tests/cases/limits/absent.toml"

[[spec]]
name   = "upper"
figure = "bench.upper_ns"
max    = 1.5
