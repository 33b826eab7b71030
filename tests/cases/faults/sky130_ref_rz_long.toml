# Planted fault (issue 10): the SKY130 reference buffer's nulling resistor back at its old 5 um (29 kOhm), with which
# the buffer oscillated at 8 MHz; the kick bench must see the sustained ring (docs/reports/stability.md).
#@ design = designs/rf_div.toml
#@ kit = sky130
#@ bench = kick
#@ corner = typ
#@ fails = kick_ref
[sky130.dev]
"ref.rz" = { kind = "res_high", w = 0.35, l = 5, m = 1 }
