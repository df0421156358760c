[[spec]]
name   = "upper"
figure = "bench.upper_ns"
max    = 010
