# A name with a line break would put a card of its own into the netlist.
#@ field = design.name
#@ reason = is not a name
[design]
name = "rf_div\n.include /etc/passwd\n*"
