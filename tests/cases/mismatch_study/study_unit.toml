include = "tests/cases/mismatch_study/study.limits.toml"

[[spec]]
name    = "duration_mc"
figure  = "mismatch.duration_ns"
max     = 1.5
unit    = "ps"
samples = 10

[[spec]]
name    = "net_area"
figure  = "monocycle.net_area_pct"
max     = 10
unit    = "%"
stretch = true
