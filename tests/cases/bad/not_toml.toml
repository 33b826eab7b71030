#@ field = -
#@ reason = not valid TOML
[sky130.dev
"ota.in" = {
