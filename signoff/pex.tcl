# Magic parasitic extraction of one GDS cell, flat. Env: SIGNOFF_GDS, SIGNOFF_CELL, SIGNOFF_OUT (netlist with C),
# SIGNOFF_NETS (device-only netlist of the same extraction: its net names are the C netlist's, for netgen's net map),
# SIGNOFF_PEX_R (non-empty: resistance too, signoff/README.md).
# Run in the rundir (the .ext files go there). Prints SIGNOFF-EXTRACT-DONE at the end.
set gds $::env(SIGNOFF_GDS)
set cell $::env(SIGNOFF_CELL)
set out $::env(SIGNOFF_OUT)
set nets $::env(SIGNOFF_NETS)
gds read $gds
# load of an unknown name would silently create an empty cell
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "SIGNOFF-ERROR: cell $cell not found in $gds"
    quit -noprompt
}
load $cell -dereference
# flat, as for LVS (extract.tcl): hierarchical extraction of wires over subcells takes minutes and gives small
# negative top-level capacitances
flatten -dotoplabels ${cell}__flat
load ${cell}__flat
select top cell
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
    extresist all
    ext2spice extresist on
}
ext2spice cthresh 0
ext2spice -o $out
# the flat copy's name back to the cell's
foreach fn [list $out $nets] {
    set f [open $fn r]; set text [read $f]; close $f
    set f [open $fn w]; puts -nonewline $f [string map [list "${cell}__flat" $cell] $text]; close $f
}
puts stdout "SIGNOFF-EXTRACT-DONE"
quit -noprompt
