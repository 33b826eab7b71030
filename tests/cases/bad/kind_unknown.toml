#@ field = sky130.dev."ota.in".kind
#@ reason = is not a device kind
[sky130.dev]
"ota.in" = { kind = "nmos\n.end", w = 40, l = 3, nf = 1, m = 30 }
