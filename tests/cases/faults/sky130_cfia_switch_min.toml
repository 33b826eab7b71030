# Planted fault (brief): the gain switches shrunk to minimum width must fail THD. In the CFIA the tap switches
# drive only the feedback pair's gates, so the fault is held at the slow corner (1.1 V, -20 C), where it measured
# 3.29 % against 0.089 % unfaulted (session 2).
#@ design = designs/cfia_div.toml
#@ kit = sky130
#@ bench = thd
#@ corner = slow
#@ fails = thd
[sky130.dev]
"sw.n" = { kind = "nmos_lvt", w = 0.42, l = 0.15, nf = 1, m = 1 }
"sw.p" = { kind = "pmos_lvt", w = 0.42, l = 0.35, nf = 1, m = 1 }
