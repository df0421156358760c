[[fault]]
name  = "first"
patch = "tests/faults/first.patch"
build = "make kits"
fails = "spec:amplitude"
patch = "tests/faults/second.patch"
