[[spec]]
name   = "upper"
figure = "bench.upper_ns"
unit   = "ns"
