[[fault]]
name  = "first"
patch = "tests/faults/first.patch"
fails = "spec:amplitude"
