#@ field = sky130.dev."sw.n".nf
#@ reason = must be an integer
[sky130.dev]
"sw.n" = { kind = "nmos_lvt", w = 10, l = 0.15, nf = 9223372036854775807, m = 1 }
