# 5000 fingers x 50: above the 10000 fingers (50 cells of 200) the MOS generator draws.
#@ field = sky130.dev."sw.n".nf
#@ reason = fingers, above
[sky130.dev]
"sw.n" = { kind = "nmos_lvt", w = 10, l = 0.15, nf = 5000, m = 50 }
