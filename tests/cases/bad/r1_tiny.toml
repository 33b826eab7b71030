# R1 stated as 5 Ohm: no kit section draws it (issue 23)
#@ field = common.r1_ohm
#@ reason = is not what
[common]
r1_ohm = 5.0
