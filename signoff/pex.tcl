# Magic parasitic extraction of one GDS cell, flat. Env: SIGNOFF_GDS, SIGNOFF_CELL, SIGNOFF_OUT (netlist with C),
# SIGNOFF_NETS (device-only netlist of the same extraction: its net names are the C netlist's, for netgen's net map),
# SIGNOFF_PEX_R (non-empty: resistance too, signoff/README.md), SIGNOFF_PEX_R_SKIP (comma list of Magic types whose
# resistance is not extracted: the devices' source/drain diffusion, pex.sh).
# Run in the rundir (the .ext files go there). Prints SIGNOFF-EXTRACT-DONE at the end.
source [file join [file dirname [info script]] load_flat.tcl]
set nets $::env(SIGNOFF_NETS)
# capacitance on: never "extract no all" (it silently drops every capacitor)
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice hierarchy off
# one extraction, two netlists: devices only (netgen's net map), then every capacitor (cthresh 0)
ext2spice cthresh infinite
ext2spice -o $nets
# resistance (SIGNOFF_PEX_R non-empty): extresist splits every net but the ignored ones (SIGNOFF_PEX_R_IGNORE,
# default the supplies, whose networks are most of the resistors and the run time) into resistor networks
if {[info exists ::env(SIGNOFF_PEX_R)] && $::env(SIGNOFF_PEX_R) ne ""} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    set ignore {vdd vss}
    if {[info exists ::env(SIGNOFF_PEX_R_IGNORE)]} { set ignore $::env(SIGNOFF_PEX_R_IGNORE) }
    foreach n $ignore { extresist ignore $n }
    if {[info exists ::env(SIGNOFF_PEX_R_SKIP)] && $::env(SIGNOFF_PEX_R_SKIP) ne ""} { foreach t [split $::env(SIGNOFF_PEX_R_SKIP) ,] { extresist skip $t } }
    puts stdout "SIGNOFF-EXTRESIST-START"
    extresist all
    puts stdout "SIGNOFF-EXTRESIST-DONE"
    ext2spice extresist on
}
ext2spice cthresh 0
ext2spice -o $out
signoff_rename_flat $out $cell
signoff_rename_flat $nets $cell
puts stdout "SIGNOFF-EXTRACT-DONE"
quit -noprompt
