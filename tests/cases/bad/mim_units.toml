# 1000 units in one MIM array: above the 400 the MIM generator draws.
#@ field = sky130.dev."top.cout".m
#@ reason = must be an integer 1..=400
[sky130.dev]
"top.cout" = { kind = "mim", w = 30, l = 30, m = 1000 }
