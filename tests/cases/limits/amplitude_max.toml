[[spec]]
name   = "amplitude"
figure = "monocycle.amplitude_mv"
max    = 150
unit   = "mV"
