# 300 um gate: above the 200 um the MOS generator lays out.
#@ field = sky130.dev."ota.tail".l
#@ reason = the most the layout generator draws
[sky130.dev]
"ota.tail" = { kind = "nmos_lvt", w = 10, l = 300, nf = 1, m = 8 }
