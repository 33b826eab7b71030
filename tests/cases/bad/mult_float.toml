#@ field = sg13g2.dev."sw.p".m
#@ reason = must be an integer
[sg13g2.dev]
"sw.p" = { kind = "pmos", w = 16, l = 0.13, nf = 4, m = 2.5 }
