#@ field = sky130.dev."r1a"
#@ reason = terminals wanted
[sky130.dev]
"r1a" = { kind = "mim", w = 10, l = 10, m = 1 }
