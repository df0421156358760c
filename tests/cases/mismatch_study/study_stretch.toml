include = "tests/cases/mismatch_study/study.limits.toml"

[[spec]]
name    = "duration_mc"
figure  = "mismatch.duration_ns"
max     = 1.3
unit    = "ns"
samples = 10
stretch = true

[[spec]]
name    = "net_area"
figure  = "monocycle.net_area_pct"
max     = 10
unit    = "%"
