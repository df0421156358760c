[[spec]]
name   = "amplitude"
figure = "monocycle.amplitude_mv"
min    = 0.15
unit   = "V"
