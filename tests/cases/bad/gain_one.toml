# Unity gain needs no R2 string; the table holds gains above 1.
#@ field = common.gains[0]
#@ reason = is not a gain
[common]
gains = [1.0, 7.2, 14.4, 28.8]
