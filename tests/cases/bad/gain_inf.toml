#@ field = common.gains[2]
#@ reason = is not a gain
[common]
gains = [3.6, 7.2, inf, 28.8]
