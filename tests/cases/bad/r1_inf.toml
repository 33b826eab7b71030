#@ field = common.r1_ohm
#@ reason = finite positive
[common]
r1_ohm = inf
