# The gains falling from g0 to g3: the tapped string (SKY130 r2_tapped = 1) cannot be built in that order.
#@ field = common.gains
#@ reason = must rise strictly from g0 to g3
[common]
gains = [28.8, 14.4, 7.2, 3.6]
