include = "signoff/pulsegen.limits.toml"

[[bench]]
name = "outstage"
deck = "benches/outstage.sp"

[[fault]]
name  = "first"
patch = "tests/faults/first.patch"
build = "make kits"
fails = "spec:amplitude"

# a comment between tables
[[fault]]
name  = "second"
patch = "tests/faults/second.patch"
build = "make layout"
fails = "lvs"

[[spec]]
name   = "amplitude"
figure = "monocycle.amplitude_mv"
min    = 150
