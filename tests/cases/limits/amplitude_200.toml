[[spec]]
name   = "amplitude"
figure = "monocycle.amplitude_mv"
min    = 200
unit   = "mV"
