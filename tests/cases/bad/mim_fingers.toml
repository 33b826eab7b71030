# Fingers on a capacitor: only a MOS has them.
#@ field = sky130.dev."top.cout".nf
#@ reason = fingers apply to MOS only
[sky130.dev]
"top.cout" = { kind = "mim", w = 30, l = 30, nf = 4, m = 60 }
