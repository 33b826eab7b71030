# Planted fault (brief): the gain switches shrunk to minimum width must fail THD.
#@ design = designs/rf_div.toml
#@ kit = sg13g2
#@ bench = thd
#@ corner = typ
#@ fails = thd
[sg13g2.dev]
"sw.n" = { kind = "nmos", w = 0.15, l = 0.13, nf = 1, m = 1 }
"sw.p" = { kind = "pmos", w = 0.15, l = 0.13, nf = 1, m = 1 }
