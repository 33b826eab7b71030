#@ field = common.gains
#@ reason = four gains
[common]
gains = [3.6, 7.2, 14.4]
