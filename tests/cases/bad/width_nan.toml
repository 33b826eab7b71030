#@ field = sg13g2.dev."ota.in".w
#@ reason = the most the layout generator draws
[sg13g2.dev]
"ota.in" = { kind = "nmos", w = nan, l = 20, nf = 40, m = 1 }
