[[spec]]
name   = "band"
figure = "bench.band_mv"
min    = 50
max    = 49.99
