# A name that climbs out of --out.
#@ field = design.name
#@ reason = is not a name
[design]
name = "../../x"
