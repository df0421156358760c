# rows of the study that every case configuration shares

[[spec]]
name    = "amplitude_mc"
figure  = "mismatch.amplitude_mv"
min     = 150
unit    = "mV"
samples = 10

[[spec]]
name    = "tuning_ratio_mc"
figure  = "mismatch.tuning_ratio"
min     = 1.5
samples = 10

[[spec]]
name    = "return_spacing_mc"
figure  = "mismatch.return_spacing_ps"
min     = 50
unit    = "ps"
samples = 10

[[spec]]
name    = "vtune_error_mc"
figure  = "mismatch.vtune_error_mv"
max     = 10
unit    = "mV"
samples = 10

[[spec]]
name      = "idle_error_mc"
figure    = "mismatch.idle_error_mv"
min       = -50
max       = 50
unit      = "mV"
samples   = 10
statistic = "3sigma"

[[spec]]
name    = "op_excursion_mc"
figure  = "mismatch.op_excursion_v"
max     = 0.1
unit    = "V"
samples = 10

[[spec]]
name    = "supply_current"
figure  = "monocycle.supply_ma"
max     = 5
unit    = "mA"

[[spec]]
name    = "ringing"
figure  = "monocycle.ringing_pct"
max     = 10
unit    = "%"

[[spec]]
name    = "correlation"
figure  = "monocycle.correlation"
min     = 0.9
stretch = true
