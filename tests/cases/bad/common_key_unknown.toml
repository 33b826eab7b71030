# A misspelt key in [common] would be read by nothing and silently ignored (issue 23)
#@ field = common.r1_ohms
#@ reason = unknown key
[common]
r1_ohms = 20000.0
