# A 50 um wide poly resistor: the head contacts are laid out for 20 um at most.
#@ field = sky130.dev."r1a".w
#@ reason = the most the layout generator draws
[sky130.dev]
"r1a" = { kind = "res_prec", w = 50, l = 7.5, m = 1 }
