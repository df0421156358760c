# rows of every kind, with tables around them that hold look-alike keys

include = "tests/cases/limits/rows.limits.toml"
name    = "rows"

[vars]
build = "build"
min   = "3"

# a list of model files, not an include of rows
[spice]
options = "noopiter"
include = ["tests/cases/limits/absent.toml"]

[library]
cells     = ["cell_a", "cell_b",   # first pair
             "cell_c"]
schematic = "$build/netlist/{cell}.spice"

[[bench]]
name = "bench"
deck = "benches/bench.sp"
max  = "not a limit"

[[spec]]
name    = "lower"
figure  = "bench.lower_mv"
min     = 150
unit    = "mV"
about   = "a row with a min only"

[[spec]]
name    = "upper"
figure  = "bench.upper_ns"   # trailing comment
max     = 1.5
unit    = "ns"

[[spec]]
name      = "band"
figure    = "bench.band_mv"
min       = -50
max       = 50
unit      = "mV"
samples   = 10
statistic = "3sigma"
about     = "a row with \"both\" limits"

[[spec]]
name    = "goal"
figure  = "bench.goal"
min     = 0.9
stretch = true
at      = {temp = [-40, 125], vdd = 1.0, cload = ["1p", "4p"]}
corners = ["tt"]
reason  = "the row names one corner"

[[fault]]
name  = "fault"
patch = "tests/faults/fault.patch"
fails = "spec:lower"
