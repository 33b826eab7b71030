# Planted fault (brief): the gain switches shrunk to minimum width must fail THD.
#@ design = designs/rf_div.toml
#@ kit = sky130
#@ bench = thd
#@ corner = typ
#@ fails = thd
[sky130.dev]
"sw.n" = { kind = "nmos_lvt", w = 0.42, l = 0.15, nf = 1, m = 1 }
"sw.p" = { kind = "pmos_lvt", w = 0.42, l = 0.35, nf = 1, m = 1 }
