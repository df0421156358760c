[[spec]]
name    = "upper"
figure  = "bench.upper_ns"
maximum = 1.5
