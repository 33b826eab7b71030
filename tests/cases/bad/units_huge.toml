# A billion R1 units per side.
#@ field = sky130.param.r1_units
#@ reason = must be an integer in 1..=1000
[sky130.param]
r1_units = 1000000000
