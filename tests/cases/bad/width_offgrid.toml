#@ field = sky130.dev."ota.tail".w
#@ reason = grid
[sky130.dev]
"ota.tail" = { kind = "nmos_lvt", w = 10.0013, l = 4, nf = 1, m = 8 }
