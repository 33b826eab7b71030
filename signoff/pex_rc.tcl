# Magic RC extraction of one GDS cell, flat (measurement of issue 13: does wire resistance change a figure?).
# Env: SIGNOFF_GDS, SIGNOFF_CELL, SIGNOFF_OUT. extresist splits each net into a resistor network where its
# resistance exceeds the tolerance; ext2spice writes devices, R and C (cthresh 0). Prints SIGNOFF-EXTRACT-DONE.
set gds $::env(SIGNOFF_GDS)
set cell $::env(SIGNOFF_CELL)
set out $::env(SIGNOFF_OUT)
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "SIGNOFF-ERROR: cell $cell not found in $gds"
    quit -noprompt
}
load $cell -dereference
flatten -dotoplabels ${cell}__flat
load ${cell}__flat
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $out
set f [open $out r]; set text [read $f]; close $f
set f [open $out w]; puts -nonewline $f [string map [list "${cell}__flat" $cell] $text]; close $f
puts stdout "SIGNOFF-EXTRACT-DONE"
quit -noprompt
