# A key of [design] that nothing reads (issue 23)
#@ field = design.gain
#@ reason = unknown key
[design]
gain = 7.2
