#@ field = design.name
#@ reason = is not a name
[design]
name = ""
