# A 3 mm MIM unit: SKY130 draws units of at most 30 um a side (kit.capm.max_side); more capacitance is more units.
#@ field = sky130.dev."top.cout".w
#@ reason = MIM unit side
[sky130.dev]
"top.cout" = { kind = "mim", w = 3000, l = 3000, m = 1 }
