[[spec]]
name    = "goal"
figure  = "bench.goal"
min     = 0.9
stretch = "yes"
