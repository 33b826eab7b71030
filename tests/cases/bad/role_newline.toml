# A device role no builder asks for (and whose name breaks the line) is refused, not ignored.
#@ field = sky130.dev."ota.in\n.end"
#@ reason = not used by the circuit
[sky130.dev]
"ota.in\n.end" = { kind = "nmos_lvt", w = 40, l = 3, nf = 1, m = 30 }
