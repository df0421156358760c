[[spec]]
name   = "upper"
figure = "bench.upper_ns"
max    = 1.5

[[spec]]
name   = "upper"
figure = "bench.upper_ns"
max    = 1.4
