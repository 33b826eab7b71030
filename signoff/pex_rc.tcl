# Magic RC extraction of one GDS cell, flat (measurement of issue 13: does wire resistance change a figure?).
# Env: SIGNOFF_GDS, SIGNOFF_CELL, SIGNOFF_OUT. extresist splits each net into a resistor network where its
# resistance exceeds the tolerance; ext2spice writes devices, R and C (cthresh 0). Prints SIGNOFF-EXTRACT-DONE.
source [file join [file dirname [info script]] load_flat.tcl]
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
signoff_rename_flat $out $cell
puts stdout "SIGNOFF-EXTRACT-DONE"
quit -noprompt
