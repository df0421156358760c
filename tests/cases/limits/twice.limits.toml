[[spec]]
name   = "included"
figure = "bench.included_pct"
max    = 10
unit   = "%"
