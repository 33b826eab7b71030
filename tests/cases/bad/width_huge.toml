# 1e15 um: a finger a billion metres wide.
#@ field = sky130.dev."ota.in".w
#@ reason = the most the layout generator draws
[sky130.dev]
"ota.in" = { kind = "nmos_lvt", w = 1e15, l = 3, nf = 1, m = 30 }
