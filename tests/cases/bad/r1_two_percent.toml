# R1 2 % above what both kits draw (10.03 / 9.95 kOhm): outside the 1 % the file's figure may differ by (issue 23)
#@ field = common.r1_ohm
#@ reason = is not what
[common]
r1_ohm = 10200.0
