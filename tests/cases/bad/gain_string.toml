#@ field = common.gains
#@ reason = every gain must be a number
[common]
gains = [3.6, "7.2", 14.4, 28.8]
