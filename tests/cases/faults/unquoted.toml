include = "signoff/pulsegen.limits.toml"

[[fault]]
name  = "first"
patch = "tests/faults/first.patch"
fails = "spec:amplitude"
build = make kits
