[[spec]]
name   = "upper"
max    = 1.5
