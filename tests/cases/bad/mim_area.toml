# SG13G2 holds one MIM to 5625 um^2 (MIM.g): a 100 x 100 um unit is above it.
#@ field = sg13g2.dev."ota.cc".w
#@ reason = MIM unit area
[sg13g2.dev]
"ota.cc" = { kind = "mim", w = 100, l = 100, m = 1 }
