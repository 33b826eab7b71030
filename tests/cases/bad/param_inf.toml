#@ field = sky130.param.rout_units
#@ reason = not a finite number
[sky130.param]
rout_units = inf
