# An n-channel device where the circuit has a PMOS load (body on vdd): the terminal count alone matched.
#@ field = sky130.dev."ota.load"
#@ reason = p-channel place
[sky130.dev]
"ota.load" = { kind = "nmos_lvt", w = 10, l = 10, nf = 1, m = 2 }
