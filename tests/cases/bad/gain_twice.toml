# Two select lines with one gain: a bench at that gain could not tell which line to raise.
#@ field = common.gains[1]
#@ reason = appears twice
[common]
gains = [3.6, 3.6, 14.4, 28.8]
