[[spec]]
name   = "band"
figure = "bench.band_mv"
min    = 50
max    = 50
