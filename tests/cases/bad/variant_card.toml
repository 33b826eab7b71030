# A variant name with a line break is not one of the circuit variants.
#@ field = sg13g2.variant.preamp
#@ reason = is not one of
[sg13g2.variant]
preamp = "cmfb_sinks\n.end"
