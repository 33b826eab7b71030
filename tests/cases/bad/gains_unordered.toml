# g1 and g2 given each other's gain: rf_div's SKY130 R2 is one tapped string per side, whose taps rise from the
# summing node, so the order is the cause (not r1_units, not a negative resistance).
#@ field = common.gains
#@ reason = must rise strictly from g0 to g3
[common]
gains = [3.6, 14.4, 7.2, 28.8]
