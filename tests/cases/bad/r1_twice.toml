# R1 stated as 20 kOhm while the kit sections draw five ~2 kOhm units: refused, never written as 10 kOhm (issue 23)
#@ field = common.r1_ohm
#@ reason = is not what
[common]
r1_ohm = 20000.0
