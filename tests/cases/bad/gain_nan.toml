# A NaN gain passed every comparison and became one resistor unit.
#@ field = common.gains[3]
#@ reason = is not a gain
[common]
gains = [3.6, 7.2, 14.4, nan]
