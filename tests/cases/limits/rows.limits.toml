kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name    = "included"
figure  = "bench.included_pct"
max     = 1e1
unit    = "%"
stretch = false
