# Magic extraction of one GDS cell. Env: SIGNOFF_GDS, SIGNOFF_CELL, SIGNOFF_OUT (netlist), SIGNOFF_MODE (lvs|pex).
# Run in the rundir: the .ext files go to the current directory. Prints SIGNOFF-EXTRACT-DONE at the end.
set gds $::env(SIGNOFF_GDS)
set cell $::env(SIGNOFF_CELL)
set out $::env(SIGNOFF_OUT)
set mode $::env(SIGNOFF_MODE)
gds read $gds
# load of an unknown name would silently create an empty cell
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "SIGNOFF-ERROR: cell $cell not found in $gds"
    quit -noprompt
}
load $cell -dereference
# flat: a block's wires lie over its subcells, and hierarchical extraction of that overlap takes many minutes and
# invents ports on the subcells; the comparison is flat anyway (netgen flattens the schematic's own subcircuits)
flatten -dotoplabels ${cell}__flat
load ${cell}__flat
select top cell
# ports come only from text on the pin purpose (xx/16 sky130, xx/2 sg13g2); no "port makeall"
extract all
ext2spice lvs
ext2spice subcircuit top on
if {$mode eq "pex"} {
    # flat: hierarchical C extraction gives small negative top-level caps
    ext2spice hierarchy off
    ext2spice cthresh 0
}
ext2spice -o $out
# the flat copy's name back to the cell's
set f [open $out r]; set text [read $f]; close $f
set f [open $out w]; puts -nonewline $f [string map [list "${cell}__flat" $cell] $text]; close $f
puts stdout "SIGNOFF-EXTRACT-DONE"
quit -noprompt
