# A gain that asks for billions of resistor units (R2 = 1e300 x R1) must be refused before any string is built.
#@ field = common.gains[3]
#@ reason = is not a gain
[common]
gains = [3.6, 7.2, 14.4, 1e300]
