# A 30 mm resistor: the block draws at most 200 series segments of 100 um.
#@ field = sky130.dev."cmfb.rsense".l
#@ reason = the most the layout generator draws
[sky130.dev]
"cmfb.rsense" = { kind = "res_high", w = 0.35, l = 30000, m = 1 }
