#@ field = sg13g2.dev."ota.in"
#@ reason = n-channel place
[sg13g2.dev]
"ota.in" = { kind = "pmos", w = 20, l = 20, nf = 40, m = 1 }
